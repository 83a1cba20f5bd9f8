v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=pvcp lab=vcp}
C {iopin.sym} -200 -160 0 0 {name=pvz lab=vz}
C {opin.sym} -200 -120 0 0 {name=pvctrl lab=vctrl}
C {ipin.sym} -200 -80 0 0 {name=pc2on lab=c2_on}
C {iopin.sym} -200 -40 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -200 0 0 0 {name=pvss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=42.37e-6 l=42.37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=vss}
T {C1 2.7 pF, one 42.37 um square} 20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=27.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=vcp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vz}
T {R2 14.3 k, w=0.5u, the same width as R_unit in bias} 220 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=69.87e-6 l=69.87e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=c2t}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=vss}
T {C2 110 pF, 15 units of 69.87 um square (MIM.g allows 5625 um2 a unit)} 420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=0.5e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vctrl}
T {R3 4.0 k, w=0.5u, from vcp so that the R2 zero reaches vctrl; sized against the vco input's 5.1 pF behind 10 k for 52 deg at slow and loop gain 1.22} 620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l15 lab=vz}
C {lab_pin.sym} 1180 500 0 0 {name=l16 lab=c2_on}
C {lab_pin.sym} 1220 530 0 1 {name=l17 lab=c2t}
C {lab_pin.sym} 1220 500 0 1 {name=l18 lab=vss}
T {C2 switch n, 4u only: its gate at vdd leaks about 40 pA per um into vz at 0.35 V (ff, 125 C), on top of the pump's 0.73 nA} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPC2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l19 lab=c2t}
C {lab_pin.sym} 1480 500 0 0 {name=l20 lab=c2_off}
C {lab_pin.sym} 1520 530 0 1 {name=l21 lab=vz}
C {lab_pin.sym} 1520 500 0 1 {name=l22 lab=nw}
T {C2 switch p, one 24u device: carries vz above about 0.45 V, 674 ohm or less with the n at slow (4.7 % of R2); a back-to-back pair needs four times the gate area, and its gates at 0 V leak out of vz} 1540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPWC l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l35 lab=nw}
C {lab_pin.sym} 1780 500 0 0 {name=l36 lab=c2_off}
C {lab_pin.sym} 1820 530 0 1 {name=l37 lab=vz}
C {lab_pin.sym} 1820 500 0 1 {name=l38 lab=nw}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MPWD l=16u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l41 lab=nw}
C {lab_pin.sym} 2080 500 0 0 {name=l42 lab=c2_on}
C {lab_pin.sym} 2120 530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2120 500 0 1 {name=l44 lab=vdd}
T {well tie: the MPC2 well sits on vz through MPWC while the switch is closed and on vdd through MPWD while it is open, so it never floats and no junction is forward biased. A well always on vdd would leak 2.5 to 5 nA into vz through the closed switch at ff, 1.26 V, 125 C. MPWD is 0.3u by 16u because its off current reaches vz in standby (0.05 nA in bench leak); MPWC is 0.3u by 2u and carries only the well's own current} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l39 lab=nw}
C {lab_pin.sym} 1600 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l23 lab=c2_off}
C {lab_pin.sym} 1180 700 0 0 {name=l24 lab=c2_on}
C {lab_pin.sym} 1220 730 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MPINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l27 lab=c2_off}
C {lab_pin.sym} 1480 700 0 0 {name=l28 lab=c2_on}
C {lab_pin.sym} 1520 670 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 700 0 1 {name=l30 lab=vdd}
T {inverter for the p gate, minimum size: it switches only between refresh steps} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=c2t}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l33 lab=c2_off}
C {lab_pin.sym} 1400 330 0 0 {name=l34 lab=vss}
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
