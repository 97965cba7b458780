Ambrate TSPC stage noise: short-circuit noise current of one node, the stage held at a crossing
.include "corner.spice"

* DEFAULTS
* The stage's dynamic nodes have no DC operating point at mid-swing, so every node is held
* at the value it has in the edge deck's transient at the crossing, and the clock is held
* where it stands then.
.param v_clk={vdd}
.param v_x=0 s_x=0 v_y=0 s_y=0 v_qb=0 s_qb=0 v_qi=0 s_qi=0 v_q=0 s_q=0
.param tie=1
.param fstart=10k fstop=20g
.include "settings.spice"

.include "spice/ambrate_analog.spice"

* SUPPLY AND CLOCK
vdd vdd 0 dc {vdd} ac 1  $ the input that .noise needs, never read
vclk clk 0 {v_clk}

* STAGE
xstage vdd 0 clk q tspc_div2

* HELD NODES
* Each node is held at its value at the crossing through a noiseless tie. The bench sets
* s_NAME to 1 (or -1 for a pair's other side) on the crossing node, and read sums the
* selected ties' voltages, which is the short-circuit noise current through 1 Ohm.
vh_x h_x 0 {v_x}
rh_x h_x xstage.x {tie} noisy=0
vh_y h_y 0 {v_y}
rh_y h_y xstage.y {tie} noisy=0
vh_qb h_qb 0 {v_qb}
rh_qb h_qb xstage.qb {tie} noisy=0
vh_qi h_qi 0 {v_qi}
rh_qi h_qi xstage.qi {tie} noisy=0
vh_q h_q 0 {v_q}
rh_q h_q q {tie} noisy=0

* READ
es_x sum_x 0 h_x xstage.x {s_x}
es_y sum_y sum_x h_y xstage.y {s_y}
es_qb sum_qb sum_y h_qb xstage.qb {s_qb}
es_qi sum_qi sum_qb h_qi xstage.qi {s_qi}
es_q read sum_qi h_q q {s_q}

* The shunts (1 TOhm from every node) let the operating point converge without gmin stepping.
.options sparse rshunt=1e12
.csparam f_start={fstart}
.csparam f_stop={fstop}

.control
set wr_singlescale
set wr_vecnames
op
wrdata held.txt v(read)
noise v(read) vdd dec 10 $&f_start $&f_stop
setplot previous
wrdata spectrum.txt onoise_spectrum
quit
.endc

.end
