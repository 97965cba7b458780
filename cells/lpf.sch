v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -800 -960 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=R1 w=1e-6 l=53.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=zero}
T {13.9k, zero 0.29 MHz} -180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=zero}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1b model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=zero}
C {devices/lab_pin.sym} 120 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1c model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=zero}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1d model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l9 lab=zero}
C {devices/lab_pin.sym} 360 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1e model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l11 lab=zero}
C {devices/lab_pin.sym} 480 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1f model=cap_cmim w=66.6e-6 l=66.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=zero}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {C1 40p, six 66.6u squares} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=33.6e-6 l=33.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=vctrl}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=vss}
T {C2 1.7p} 40 180 0 0 0.2 0.2 {}
