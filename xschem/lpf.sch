v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=pvcp lab=vcp}
C {iopin.sym} -200 -160 0 0 {name=pvz lab=vz}
C {opin.sym} -200 -120 0 0 {name=pvctrl lab=vctrl}
C {iopin.sym} -200 -80 0 0 {name=pvss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=42.37e-6 l=42.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=vss}
T {C1 2.7 pF, one 42.37 um square} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=27.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vcp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vz}
T {R2 14.3 k, w=0.5u, the same width as R_unit in bias} 220 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=69.87e-6 l=69.87e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=vz}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=vss}
T {C2 110 pF, 15 units of 69.87 um square (MIM.g allows 5625 um2 a unit)} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=15.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vctrl}
T {R3 8 k, w=0.5u, from vcp so that the R2 zero reaches vctrl} 620 -40 0 0 0.2 0.2 {}
T {C3 is left out because the vco control input presents 3.1 pF or more at 1 MHz} 820 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l11 lab=vz}
C {lab_pin.sym} 400 330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 800 330 0 0 {name=l14 lab=vss}
T {wire loads, estimated} 20 360 0 0 0.2 0.2 {}
T {Total cmim area 75,022 um2 (C1 1,795, C2 73,227)} -200 460 0 0 0.3 0.3 {}
T {rppd bodies tie to vss, the substrate} -200 500 0 0 0.3 0.3 {}
