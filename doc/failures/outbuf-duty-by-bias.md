# Output buffer: duty depends on the pre-driver bias

With the first sizes, benches/outbuf_tb.sp at typical gave 54.4 % duty at the pad (rate 0). The starved pull-up of the NOR charged the NMOS driver gate more slowly than the starved pull-down of the NAND discharged the PMOS driver gate, so the falling pad edge came late.

After the NOR stack was widened, rate 0 was at 49.9 % but rates 1 and 2 were at 51.6 % and 51.2 %. At high bias the switch devices in the NOR stack set the current, while at medium and low bias the starving PMOS does. That device took its gate from a 1.2 um diode, so it carried too little current for the NMOS driver gate at the lower bias settings.

We halved the PMOS bias diode to 0.6 um (and its mirror to 0.3 um, to keep the NMOS bias branch at the same current), which gives the starving PMOS devices twice the current at every setting. The NOR stack was then narrowed to 10 um and 8.5 um to bring rate 0 back. The pad duty is now between 49.5 % and 50.3 % at every rate and corner.
