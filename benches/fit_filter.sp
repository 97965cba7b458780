Ambrate loop filter: vctrl and the inner node under a constant current
* The filter with its own wiring and the pump's, and the oscillator's varactor branch,
* starts at vstart, and a constant current charges it. The bench fits R, C1 and C2 to the
* two waves, so C2 holds the varactors near vstart.
.include "corner.spice"

* DEFAULTS
.param current=2u
.param stop=200n           $ of the charge
.param delay=5n            $ the varactors' charge state settles within 1 ns of the start
.param vstart=0.6          $ vctrl and the inner node at the start
.param vbq=1.0             $ the varactors' filtered bias, as the running oscillator holds it
.param vtank=1.2           $ mean of the tank nodes
.param gate_swing=0.45     $ amplitude of the tank's swing on the varactor gates
.include "settings.spice"

.include "spice/ambrate_analog.spice"
.include "spice/varactors.spice"

* FILTER AND WIRING
xlpf vctrl 0 lpf
xwlpf 0 vctrl wires_lpf
xwcp 0 vctrl wires_cp
icharge 0 vctrl pwl(0 0 {delay} 0 {delay+1p} {current})

* OSCILLATOR'S VARACTORS
* The drawn oscillator's varactors on vctrl with their coupling capacitors and gate
* resistors (spice/varactors.spice). The tank nodes sit at their running mean, vbq at
* vb's and the gates carry the tank's swing, so vctrl sees the capacitance averaged over
* a cycle. The tank's ripple on vctrl, the swing's change with vctrl and the cell's own
* wiring are left out.
vvbq vbq 0 {vbq}
vtank tank 0 {vtank}
xvaractors vctrl vbq tank tank 0 varactors swing={gate_swing}

.options method=trap
.ic v(vctrl)={vstart} v(xlpf.zero)={vstart}
.tran 0.1n {delay+stop} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata filter.txt v(vctrl) v(xlpf.zero)
quit
.endc
.end
