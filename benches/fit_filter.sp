Ambrate loop filter: vctrl and the inner node under a constant current
* The filter with its own wiring and the pump's starts empty, and a constant current
* charges it. The bench fits R, C1 and C2 to the two waves.
.include "corner.spice"

* DEFAULTS
.param current=10u
.param stop=200n
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* FILTER AND WIRING
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf
xwcp 0 vctrl wires_cp
icharge 0 vctrl pwl(0 0 1p {current})

.options method=trap
.ic v(vctrl)=0 v(xlpf.zero)=0
.tran 0.1n {stop} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata filter.txt v(vctrl) v(xlpf.zero)
quit
.endc
.end
