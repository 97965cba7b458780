# Filter fit with the varactors on vctrl

## Seen
With the oscillator's varactor branch on vctrl, the filter fit at slow (extraction of the running loop bench's netlist, vctrl from 0.335 V, 2 uA) failed its own check: the waves left 6.6 % rms of their span against R in series with C1, C2 across. vctrl fell 17 mV within the first 10 ps of the run, while the inner node held, and came back within about 1 ns. The same branch on a bare 3 pF capacitor, started from a consistent operating point without `.ic`, dipped by 5 mV and came back in the same way.

## Cause
The varactors are sg13_lv_nmos with rfmode=1, which selects the kit's non-quasi-static PSP model. Its internal charge state is not taken from the operating point, so the channel charge settles in the first ns of every transient and draws its charge from vctrl.

## Fix
The fit deck waits 5 ns before the charging current starts, and the fit reads from there. At 0.335 V the fit then held (1.7 % rms), and C2 rose from 1.89 pF without the branch to 2.90 pF, against 2.76 pF at 0.603 V. An AC run of the branch alone at 5 MHz gave 1.01 pF and 0.86 pF at those voltages, with a gate swing of 0.45 V. The settling run needs no wait, because the dip moves about 1 fC through R before it is gone, which is under 0.1 mV on C1, and the first reference edge comes 1.6 ns into the run.
