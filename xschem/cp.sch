v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: current-steering charge pump} -400 -160 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pre_en}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vpre}
C {iopin.sym} -400 440 0 0 {name=p12 lab=iunit}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vcp}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vz}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p16 lab=vss}
T {control logic} 0 -60 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MPENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNPREB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=pre_b}
C {lab_pin.sym} 580 60 0 0 {name=l10 lab=pre_en}
C {lab_pin.sym} 620 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MPPREB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l13 lab=pre_b}
C {lab_pin.sym} 880 60 0 0 {name=l14 lab=pre_en}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNTB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=tb0}
C {lab_pin.sym} 1180 60 0 0 {name=l18 lab=trim0}
C {lab_pin.sym} 1220 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MPTB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l21 lab=tb0}
C {lab_pin.sym} 1480 60 0 0 {name=l22 lab=trim0}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNTB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=tb1}
C {lab_pin.sym} 1780 60 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 1820 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=MPTB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l29 lab=tb1}
C {lab_pin.sym} 2080 60 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=MNTB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l33 lab=tb2}
C {lab_pin.sym} 2380 60 0 0 {name=l34 lab=trim2}
C {lab_pin.sym} 2420 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2420 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=MPTB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l37 lab=tb2}
C {lab_pin.sym} 2680 60 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} 2720 30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2720 60 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNTB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=tb3}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=trim3}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MPTB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l45 lab=tb3}
C {lab_pin.sym} 280 320 0 0 {name=l46 lab=trim3}
C {lab_pin.sym} 320 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l48 lab=vdd}
T {unit reference} 0 460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MP0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=iunit}
C {lab_pin.sym} -20 580 0 0 {name=l50 lab=iunit}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=su}
C {lab_pin.sym} 20 580 0 1 {name=l52 lab=vdd}
T {unit pmos, takes Iunit} 40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l53 lab=su}
C {lab_pin.sym} 280 580 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 320 580 0 1 {name=l56 lab=vdd}
T {copy of one unit of source switch, keeps the ratio} 340 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 580 0 0 {name=CBP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 550 0 0 {name=l57 lab=iunit}
C {lab_pin.sym} 600 610 0 0 {name=l58 lab=vdd}
T {0.6 pF, holds the mirror gate against switching kicks} 640 620 0 0 0.2 0.2 {}
T {up source, steered} 0 720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPUF l=3u w=6u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l59 lab=pu}
C {lab_pin.sym} -20 840 0 0 {name=l60 lab=iunit}
C {lab_pin.sym} 20 810 0 1 {name=l61 lab=suf}
C {lab_pin.sym} 20 840 0 1 {name=l62 lab=vdd}
T {12 units, 6u/3u each, 0.2 % sigma against the replica} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 840 0 0 {name=MPSF l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l63 lab=suf}
C {lab_pin.sym} 280 840 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 320 810 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 320 840 0 1 {name=l66 lab=vdd}
T {copy of the trim switches, 1u per unit} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 840 0 0 {name=MPU0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l67 lab=pu}
C {lab_pin.sym} 580 840 0 0 {name=l68 lab=iunit}
C {lab_pin.sym} 620 810 0 1 {name=l69 lab=su0}
C {lab_pin.sym} 620 840 0 1 {name=l70 lab=vdd}
T {trim bit 0, 1 unit} 640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 840 0 0 {name=MPS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l71 lab=su0}
C {lab_pin.sym} 880 840 0 0 {name=l72 lab=tb0}
C {lab_pin.sym} 920 810 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 920 840 0 1 {name=l74 lab=vdd}
T {1u per unit, same drop as the fixed group} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=MPU1 l=3u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=pu}
C {lab_pin.sym} 1180 840 0 0 {name=l76 lab=iunit}
C {lab_pin.sym} 1220 810 0 1 {name=l77 lab=su1}
C {lab_pin.sym} 1220 840 0 1 {name=l78 lab=vdd}
T {trim bit 1, 2 units} 1240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=MPS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l79 lab=su1}
C {lab_pin.sym} 1480 840 0 0 {name=l80 lab=tb1}
C {lab_pin.sym} 1520 810 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 840 0 1 {name=l82 lab=vdd}
T {1u per unit, same drop as the fixed group} 1540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=MPU2 l=3u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l83 lab=pu}
C {lab_pin.sym} 1780 840 0 0 {name=l84 lab=iunit}
C {lab_pin.sym} 1820 810 0 1 {name=l85 lab=su2}
C {lab_pin.sym} 1820 840 0 1 {name=l86 lab=vdd}
T {trim bit 2, 4 units} 1840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=MPS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l87 lab=su2}
C {lab_pin.sym} 2080 840 0 0 {name=l88 lab=tb2}
C {lab_pin.sym} 2120 810 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2120 840 0 1 {name=l90 lab=vdd}
T {1u per unit, same drop as the fixed group} 2140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=MPU3 l=3u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l91 lab=pu}
C {lab_pin.sym} 2380 840 0 0 {name=l92 lab=iunit}
C {lab_pin.sym} 2420 810 0 1 {name=l93 lab=su3}
C {lab_pin.sym} 2420 840 0 1 {name=l94 lab=vdd}
T {trim bit 3, 8 units} 2440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 840 0 0 {name=MPS3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 1 {name=l95 lab=su3}
C {lab_pin.sym} 2680 840 0 0 {name=l96 lab=tb3}
C {lab_pin.sym} 2720 810 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2720 840 0 1 {name=l98 lab=vdd}
T {1u per unit, same drop as the fixed group} 2740 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPUP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l99 lab=sw}
C {lab_pin.sym} -20 1100 0 0 {name=l100 lab=upb}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=pu}
C {lab_pin.sym} 20 1100 0 1 {name=l102 lab=vdd}
T {up switch, 25 mV at 86 uA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MPE l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l103 lab=vcp}
C {lab_pin.sym} 280 1100 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 320 1070 0 1 {name=l105 lab=sw}
C {lab_pin.sym} 320 1100 0 1 {name=l106 lab=sw}
T {one enable for both switches, 4x the old 4u to keep sw near vcp; well on sw, no junction bias on vcp} 340 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l107 lab=sw}
C {lab_pin.sym} 580 1100 0 0 {name=l108 lab=en_b}
C {lab_pin.sym} 620 1130 0 1 {name=l109 lab=vbuf}
C {lab_pin.sym} 620 1100 0 1 {name=l110 lab=vss}
T {parks sw on vbuf while disabled} 640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MPSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l111 lab=sw}
C {lab_pin.sym} 880 1100 0 0 {name=l112 lab=en}
C {lab_pin.sym} 920 1070 0 1 {name=l113 lab=vbuf}
C {lab_pin.sym} 920 1100 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPUO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l115 lab=vbuf}
C {lab_pin.sym} 1180 1100 0 0 {name=l116 lab=up}
C {lab_pin.sym} 1220 1070 0 1 {name=l117 lab=pu}
C {lab_pin.sym} 1220 1100 0 1 {name=l118 lab=vdd}
T {off branch to buffer, same as the up switch} 1240 1140 0 0 0.2 0.2 {}
T {down sink, steered} 0 1240 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MNDF l=6u w=3u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=pd}
C {lab_pin.sym} -20 1360 0 0 {name=l120 lab=vn}
C {lab_pin.sym} 20 1390 0 1 {name=l121 lab=sdf}
C {lab_pin.sym} 20 1360 0 1 {name=l122 lab=vss}
T {12 units, 3u/6u each, 0.4 % sigma against the replica} 40 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1360 0 0 {name=MNSF l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l123 lab=sdf}
C {lab_pin.sym} 280 1360 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 320 1390 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 320 1360 0 1 {name=l126 lab=vss}
T {copy of the trim switches, 0.5u per unit} 340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=MND0 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l127 lab=pd}
C {lab_pin.sym} 580 1360 0 0 {name=l128 lab=vn}
C {lab_pin.sym} 620 1390 0 1 {name=l129 lab=sd0}
C {lab_pin.sym} 620 1360 0 1 {name=l130 lab=vss}
T {trim bit 0, 1 unit} 640 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1360 0 0 {name=MNS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l131 lab=sd0}
C {lab_pin.sym} 880 1360 0 0 {name=l132 lab=trim0}
C {lab_pin.sym} 920 1390 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 920 1360 0 1 {name=l134 lab=vss}
T {0.5u per unit} 940 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=MND1 l=6u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l135 lab=pd}
C {lab_pin.sym} 1180 1360 0 0 {name=l136 lab=vn}
C {lab_pin.sym} 1220 1390 0 1 {name=l137 lab=sd1}
C {lab_pin.sym} 1220 1360 0 1 {name=l138 lab=vss}
T {trim bit 1, 2 units} 1240 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1360 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 1 {name=l139 lab=sd1}
C {lab_pin.sym} 1480 1360 0 0 {name=l140 lab=trim1}
C {lab_pin.sym} 1520 1390 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1520 1360 0 1 {name=l142 lab=vss}
T {0.5u per unit} 1540 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=MND2 l=6u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l143 lab=pd}
C {lab_pin.sym} 1780 1360 0 0 {name=l144 lab=vn}
C {lab_pin.sym} 1820 1390 0 1 {name=l145 lab=sd2}
C {lab_pin.sym} 1820 1360 0 1 {name=l146 lab=vss}
T {trim bit 2, 4 units} 1840 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 1 {name=l147 lab=sd2}
C {lab_pin.sym} 2080 1360 0 0 {name=l148 lab=trim2}
C {lab_pin.sym} 2120 1390 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2120 1360 0 1 {name=l150 lab=vss}
T {0.5u per unit} 2140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1360 0 0 {name=MND3 l=6u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=l151 lab=pd}
C {lab_pin.sym} 2380 1360 0 0 {name=l152 lab=vn}
C {lab_pin.sym} 2420 1390 0 1 {name=l153 lab=sd3}
C {lab_pin.sym} 2420 1360 0 1 {name=l154 lab=vss}
T {trim bit 3, 8 units} 2440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1360 0 0 {name=MNS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1330 0 1 {name=l155 lab=sd3}
C {lab_pin.sym} 2680 1360 0 0 {name=l156 lab=trim3}
C {lab_pin.sym} 2720 1390 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2720 1360 0 1 {name=l158 lab=vss}
T {0.5u per unit} 2740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MNDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l159 lab=sw}
C {lab_pin.sym} -20 1620 0 0 {name=l160 lab=dn}
C {lab_pin.sym} 20 1650 0 1 {name=l161 lab=pd}
C {lab_pin.sym} 20 1620 0 1 {name=l162 lab=vss}
T {down switch, half the up width for equal on-resistance} 40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1620 0 0 {name=MNE l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l163 lab=sw}
C {lab_pin.sym} 280 1620 0 0 {name=l164 lab=en}
C {lab_pin.sym} 320 1650 0 1 {name=l165 lab=vcp}
C {lab_pin.sym} 320 1620 0 1 {name=l166 lab=vss}
T {nmos half of the enable, 4x the old 2u; vcp on the inner diffusions for less junction leakage} 340 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1620 0 0 {name=MNDO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l175 lab=vbuf}
C {lab_pin.sym} 1180 1620 0 0 {name=l176 lab=dnb}
C {lab_pin.sym} 1220 1650 0 1 {name=l177 lab=pd}
C {lab_pin.sym} 1220 1620 0 1 {name=l178 lab=vss}
T {off branch to buffer, same as the down switch} 1240 1660 0 0 0.2 0.2 {}
T {replica branch} 0 1760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MPRF l=3u w=6u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l179 lab=rp}
C {lab_pin.sym} -20 1880 0 0 {name=l180 lab=iunit}
C {lab_pin.sym} 20 1850 0 1 {name=l181 lab=srf}
C {lab_pin.sym} 20 1880 0 1 {name=l182 lab=vdd}
T {copy of the up source, runs always} 40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1880 0 0 {name=MPRSF l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l183 lab=srf}
C {lab_pin.sym} 280 1880 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 320 1850 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 320 1880 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1880 0 0 {name=MPR0 l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 1 {name=l187 lab=rp}
C {lab_pin.sym} 580 1880 0 0 {name=l188 lab=iunit}
C {lab_pin.sym} 620 1850 0 1 {name=l189 lab=sr0}
C {lab_pin.sym} 620 1880 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1880 0 0 {name=MPRS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1910 0 1 {name=l191 lab=sr0}
C {lab_pin.sym} 880 1880 0 0 {name=l192 lab=tb0}
C {lab_pin.sym} 920 1850 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 920 1880 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1880 0 0 {name=MPR1 l=3u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 1 {name=l195 lab=rp}
C {lab_pin.sym} 1180 1880 0 0 {name=l196 lab=iunit}
C {lab_pin.sym} 1220 1850 0 1 {name=l197 lab=sr1}
C {lab_pin.sym} 1220 1880 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1880 0 0 {name=MPRS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1910 0 1 {name=l199 lab=sr1}
C {lab_pin.sym} 1480 1880 0 0 {name=l200 lab=tb1}
C {lab_pin.sym} 1520 1850 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1520 1880 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1880 0 0 {name=MPR2 l=3u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1910 0 1 {name=l203 lab=rp}
C {lab_pin.sym} 1780 1880 0 0 {name=l204 lab=iunit}
C {lab_pin.sym} 1820 1850 0 1 {name=l205 lab=sr2}
C {lab_pin.sym} 1820 1880 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1880 0 0 {name=MPRS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1910 0 1 {name=l207 lab=sr2}
C {lab_pin.sym} 2080 1880 0 0 {name=l208 lab=tb2}
C {lab_pin.sym} 2120 1850 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2120 1880 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1880 0 0 {name=MPR3 l=3u w=6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1910 0 1 {name=l211 lab=rp}
C {lab_pin.sym} 2380 1880 0 0 {name=l212 lab=iunit}
C {lab_pin.sym} 2420 1850 0 1 {name=l213 lab=sr3}
C {lab_pin.sym} 2420 1880 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1880 0 0 {name=MPRS3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1910 0 1 {name=l215 lab=sr3}
C {lab_pin.sym} 2680 1880 0 0 {name=l216 lab=tb3}
C {lab_pin.sym} 2720 1850 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2720 1880 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MPRW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l219 lab=rep}
C {lab_pin.sym} -20 2140 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 20 2110 0 1 {name=l221 lab=rp}
C {lab_pin.sym} 20 2140 0 1 {name=l222 lab=vdd}
T {copy of the up switch, on} 40 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2140 0 0 {name=MNRW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2110 0 1 {name=l231 lab=rep}
C {lab_pin.sym} 880 2140 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 920 2170 0 1 {name=l233 lab=rn}
C {lab_pin.sym} 920 2140 0 1 {name=l234 lab=vss}
T {copy of the down switch, on} 940 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2140 0 0 {name=MNRF l=6u w=3u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 1 {name=l235 lab=rn}
C {lab_pin.sym} 1180 2140 0 0 {name=l236 lab=vn}
C {lab_pin.sym} 1220 2170 0 1 {name=l237 lab=rsf}
C {lab_pin.sym} 1220 2140 0 1 {name=l238 lab=vss}
T {copy of the down sink, gate set by the amplifier} 1240 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2140 0 0 {name=MNRSF l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2110 0 1 {name=l239 lab=rsf}
C {lab_pin.sym} 1480 2140 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1520 2170 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1520 2140 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2140 0 0 {name=MNR0 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 1 {name=l243 lab=rn}
C {lab_pin.sym} 1780 2140 0 0 {name=l244 lab=vn}
C {lab_pin.sym} 1820 2170 0 1 {name=l245 lab=rs0}
C {lab_pin.sym} 1820 2140 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2140 0 0 {name=MNRS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 1 {name=l247 lab=rs0}
C {lab_pin.sym} 2080 2140 0 0 {name=l248 lab=trim0}
C {lab_pin.sym} 2120 2170 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2120 2140 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2140 0 0 {name=MNR1 l=6u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2110 0 1 {name=l251 lab=rn}
C {lab_pin.sym} 2380 2140 0 0 {name=l252 lab=vn}
C {lab_pin.sym} 2420 2170 0 1 {name=l253 lab=rs1}
C {lab_pin.sym} 2420 2140 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2140 0 0 {name=MNRS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2110 0 1 {name=l255 lab=rs1}
C {lab_pin.sym} 2680 2140 0 0 {name=l256 lab=trim1}
C {lab_pin.sym} 2720 2170 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2720 2140 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNR2 l=6u w=3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l259 lab=rn}
C {lab_pin.sym} -20 2400 0 0 {name=l260 lab=vn}
C {lab_pin.sym} 20 2430 0 1 {name=l261 lab=rs2}
C {lab_pin.sym} 20 2400 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNRS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l263 lab=rs2}
C {lab_pin.sym} 280 2400 0 0 {name=l264 lab=trim2}
C {lab_pin.sym} 320 2430 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MNR3 l=6u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l267 lab=rn}
C {lab_pin.sym} 580 2400 0 0 {name=l268 lab=vn}
C {lab_pin.sym} 620 2430 0 1 {name=l269 lab=rs3}
C {lab_pin.sym} 620 2400 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MNRS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l271 lab=rs3}
C {lab_pin.sym} 880 2400 0 0 {name=l272 lab=trim3}
C {lab_pin.sym} 920 2430 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l274 lab=vss}
T {replica amplifier} 0 2540 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=MPAT l=3u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l275 lab=A_tp}
C {lab_pin.sym} -20 2660 0 0 {name=l276 lab=iunit}
C {lab_pin.sym} 20 2630 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 20 2660 0 1 {name=l278 lab=vdd}
T {tail 2 units, sets loop bandwidth} 40 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2660 0 0 {name=MPABN l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2690 0 1 {name=l279 lab=A_bn}
C {lab_pin.sym} 280 2660 0 0 {name=l280 lab=iunit}
C {lab_pin.sym} 320 2630 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 320 2660 0 1 {name=l282 lab=vdd}
T {n tail reference} 340 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2660 0 0 {name=MNABN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2630 0 1 {name=l283 lab=A_bn}
C {lab_pin.sym} 580 2660 0 0 {name=l284 lab=A_bn}
C {lab_pin.sym} 620 2690 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 620 2660 0 1 {name=l286 lab=vss}
T {n tail diode} 640 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2660 0 0 {name=MNAT l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 1 {name=l287 lab=A_tn}
C {lab_pin.sym} 880 2660 0 0 {name=l288 lab=A_bn}
C {lab_pin.sym} 920 2690 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 920 2660 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2660 0 0 {name=MNA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 1 {name=l291 lab=A_a1}
C {lab_pin.sym} 1180 2660 0 0 {name=l292 lab=rep}
C {lab_pin.sym} 1220 2690 0 1 {name=l293 lab=A_tn}
C {lab_pin.sym} 1220 2660 0 1 {name=l294 lab=vss}
T {n pair, wide for low Vgs} 1240 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2660 0 0 {name=MNA2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 1 {name=l295 lab=A_a2}
C {lab_pin.sym} 1480 2660 0 0 {name=l296 lab=vcp}
C {lab_pin.sym} 1520 2690 0 1 {name=l297 lab=A_tn}
C {lab_pin.sym} 1520 2660 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2660 0 0 {name=MPAD1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2690 0 1 {name=l299 lab=A_a1}
C {lab_pin.sym} 1780 2660 0 0 {name=l300 lab=A_a1}
C {lab_pin.sym} 1820 2630 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1820 2660 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2660 0 0 {name=MPAD2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2690 0 1 {name=l303 lab=A_a2}
C {lab_pin.sym} 2080 2660 0 0 {name=l304 lab=A_a2}
C {lab_pin.sym} 2120 2630 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2120 2660 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2660 0 0 {name=MPAO1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2690 0 1 {name=l307 lab=vn}
C {lab_pin.sym} 2380 2660 0 0 {name=l308 lab=A_a1}
C {lab_pin.sym} 2420 2630 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2420 2660 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2660 0 0 {name=MPAO2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2690 0 1 {name=l311 lab=A_b2}
C {lab_pin.sym} 2680 2660 0 0 {name=l312 lab=A_a2}
C {lab_pin.sym} 2720 2630 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2720 2660 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=MNAD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l315 lab=A_b2}
C {lab_pin.sym} -20 2920 0 0 {name=l316 lab=A_b2}
C {lab_pin.sym} 20 2950 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 20 2920 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2920 0 0 {name=MNAO2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2890 0 1 {name=l319 lab=vn}
C {lab_pin.sym} 280 2920 0 0 {name=l320 lab=A_b2}
C {lab_pin.sym} 320 2950 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 320 2920 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2920 0 0 {name=MPA1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2950 0 1 {name=l323 lab=A_c1}
C {lab_pin.sym} 580 2920 0 0 {name=l324 lab=rep}
C {lab_pin.sym} 620 2890 0 1 {name=l325 lab=A_tp}
C {lab_pin.sym} 620 2920 0 1 {name=l326 lab=vdd}
T {p pair, wide for low Vsg} 640 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2920 0 0 {name=MPA2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2950 0 1 {name=l327 lab=A_c2}
C {lab_pin.sym} 880 2920 0 0 {name=l328 lab=vcp}
C {lab_pin.sym} 920 2890 0 1 {name=l329 lab=A_tp}
C {lab_pin.sym} 920 2920 0 1 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2920 0 0 {name=MNAD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 1 {name=l331 lab=A_c1}
C {lab_pin.sym} 1180 2920 0 0 {name=l332 lab=A_c1}
C {lab_pin.sym} 1220 2950 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1220 2920 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2920 0 0 {name=MNAD3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2890 0 1 {name=l335 lab=A_c2}
C {lab_pin.sym} 1480 2920 0 0 {name=l336 lab=A_c2}
C {lab_pin.sym} 1520 2950 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 1520 2920 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2920 0 0 {name=MNAO1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2890 0 1 {name=l339 lab=vn}
C {lab_pin.sym} 1780 2920 0 0 {name=l340 lab=A_c1}
C {lab_pin.sym} 1820 2950 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 1820 2920 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2920 0 0 {name=MNAO3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2890 0 1 {name=l343 lab=A_d3}
C {lab_pin.sym} 2080 2920 0 0 {name=l344 lab=A_c2}
C {lab_pin.sym} 2120 2950 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 2120 2920 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2920 0 0 {name=MPAD3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2950 0 1 {name=l347 lab=A_d3}
C {lab_pin.sym} 2380 2920 0 0 {name=l348 lab=A_d3}
C {lab_pin.sym} 2420 2890 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 2420 2920 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2920 0 0 {name=MPAO3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2950 0 1 {name=l351 lab=vn}
C {lab_pin.sym} 2680 2920 0 0 {name=l352 lab=A_d3}
C {lab_pin.sym} 2720 2890 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 2720 2920 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3180 0 0 {name=CCR model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3150 0 0 {name=l355 lab=vn}
C {lab_pin.sym} 0 3210 0 0 {name=l356 lab=ccz}
T {2.4 pF Miller capacitor across the replica sink} 40 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 3180 0 0 {name=RZR w=0.5e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 3150 0 0 {name=l357 lab=ccz}
C {lab_pin.sym} 300 3210 0 0 {name=l358 lab=rep}
T {2.7 kOhm, moves the right-half-plane zero} 340 3220 0 0 0.2 0.2 {}
T {off-branch buffer} 0 3320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3440 0 0 {name=MPBT l=3u w=6u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l359 lab=B_tp}
C {lab_pin.sym} -20 3440 0 0 {name=l360 lab=iunit}
C {lab_pin.sym} 20 3410 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 20 3440 0 1 {name=l362 lab=vdd}
T {tail 24 units, 300 uA output at 4x for the preset} 40 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3440 0 0 {name=MPBBN l=3u w=6u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3470 0 1 {name=l363 lab=B_bn}
C {lab_pin.sym} 280 3440 0 0 {name=l364 lab=iunit}
C {lab_pin.sym} 320 3410 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 320 3440 0 1 {name=l366 lab=vdd}
T {n tail reference} 340 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3440 0 0 {name=MNBBN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3410 0 1 {name=l367 lab=B_bn}
C {lab_pin.sym} 580 3440 0 0 {name=l368 lab=B_bn}
C {lab_pin.sym} 620 3470 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 620 3440 0 1 {name=l370 lab=vss}
T {n tail diode} 640 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3440 0 0 {name=MNBT l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3410 0 1 {name=l371 lab=B_tn}
C {lab_pin.sym} 880 3440 0 0 {name=l372 lab=B_bn}
C {lab_pin.sym} 920 3470 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 920 3440 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3440 0 0 {name=MNB1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3410 0 1 {name=l375 lab=B_a1}
C {lab_pin.sym} 1180 3440 0 0 {name=l376 lab=bin}
C {lab_pin.sym} 1220 3470 0 1 {name=l377 lab=B_tn}
C {lab_pin.sym} 1220 3440 0 1 {name=l378 lab=vss}
T {n pair, wide for low Vgs} 1240 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3440 0 0 {name=MNB2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3410 0 1 {name=l379 lab=B_a2}
C {lab_pin.sym} 1480 3440 0 0 {name=l380 lab=vbuf}
C {lab_pin.sym} 1520 3470 0 1 {name=l381 lab=B_tn}
C {lab_pin.sym} 1520 3440 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3440 0 0 {name=MPBD1 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3470 0 1 {name=l383 lab=B_a1}
C {lab_pin.sym} 1780 3440 0 0 {name=l384 lab=B_a1}
C {lab_pin.sym} 1820 3410 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1820 3440 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3440 0 0 {name=MPBD2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 1 {name=l387 lab=B_a2}
C {lab_pin.sym} 2080 3440 0 0 {name=l388 lab=B_a2}
C {lab_pin.sym} 2120 3410 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 2120 3440 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3440 0 0 {name=MPBO1 l=1u w=32u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3470 0 1 {name=l391 lab=vbuf}
C {lab_pin.sym} 2380 3440 0 0 {name=l392 lab=B_a1}
C {lab_pin.sym} 2420 3410 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 2420 3440 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3440 0 0 {name=MPBO2 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3470 0 1 {name=l395 lab=B_b2}
C {lab_pin.sym} 2680 3440 0 0 {name=l396 lab=B_a2}
C {lab_pin.sym} 2720 3410 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 2720 3440 0 1 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MNBD2 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l399 lab=B_b2}
C {lab_pin.sym} -20 3700 0 0 {name=l400 lab=B_b2}
C {lab_pin.sym} 20 3730 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 20 3700 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3700 0 0 {name=MNBO2 l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3670 0 1 {name=l403 lab=vbuf}
C {lab_pin.sym} 280 3700 0 0 {name=l404 lab=B_b2}
C {lab_pin.sym} 320 3730 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 320 3700 0 1 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MPB1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3730 0 1 {name=l407 lab=B_c1}
C {lab_pin.sym} 580 3700 0 0 {name=l408 lab=bin}
C {lab_pin.sym} 620 3670 0 1 {name=l409 lab=B_tp}
C {lab_pin.sym} 620 3700 0 1 {name=l410 lab=vdd}
T {p pair, wide for low Vsg} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3700 0 0 {name=MPB2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3730 0 1 {name=l411 lab=B_c2}
C {lab_pin.sym} 880 3700 0 0 {name=l412 lab=vbuf}
C {lab_pin.sym} 920 3670 0 1 {name=l413 lab=B_tp}
C {lab_pin.sym} 920 3700 0 1 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=MNBD1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3670 0 1 {name=l415 lab=B_c1}
C {lab_pin.sym} 1180 3700 0 0 {name=l416 lab=B_c1}
C {lab_pin.sym} 1220 3730 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 1220 3700 0 1 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3700 0 0 {name=MNBD3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3670 0 1 {name=l419 lab=B_c2}
C {lab_pin.sym} 1480 3700 0 0 {name=l420 lab=B_c2}
C {lab_pin.sym} 1520 3730 0 1 {name=l421 lab=vss}
C {lab_pin.sym} 1520 3700 0 1 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3700 0 0 {name=MNBO1 l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3670 0 1 {name=l423 lab=vbuf}
C {lab_pin.sym} 1780 3700 0 0 {name=l424 lab=B_c1}
C {lab_pin.sym} 1820 3730 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 1820 3700 0 1 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3700 0 0 {name=MNBO3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3670 0 1 {name=l427 lab=B_d3}
C {lab_pin.sym} 2080 3700 0 0 {name=l428 lab=B_c2}
C {lab_pin.sym} 2120 3730 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 2120 3700 0 1 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3700 0 0 {name=MPBD3 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3730 0 1 {name=l431 lab=B_d3}
C {lab_pin.sym} 2380 3700 0 0 {name=l432 lab=B_d3}
C {lab_pin.sym} 2420 3670 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 2420 3700 0 1 {name=l434 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3700 0 0 {name=MPBO3 l=1u w=32u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3730 0 1 {name=l435 lab=vbuf}
C {lab_pin.sym} 2680 3700 0 0 {name=l436 lab=B_d3}
C {lab_pin.sym} 2720 3670 0 1 {name=l437 lab=vdd}
C {lab_pin.sym} 2720 3700 0 1 {name=l438 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3960 0 0 {name=CBUF model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3930 0 0 {name=l439 lab=vbuf}
C {lab_pin.sym} 0 3990 0 0 {name=l440 lab=vss}
T {5 pF, takes 86 uA x 0.64 ns with 11 mV} 40 4000 0 0 0.2 0.2 {}
T {preset} 0 4100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=MNINC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l441 lab=vcp}
C {lab_pin.sym} -20 4220 0 0 {name=l442 lab=pre_b}
C {lab_pin.sym} 20 4250 0 1 {name=l443 lab=bin}
C {lab_pin.sym} 20 4220 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4220 0 0 {name=MPINC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4250 0 1 {name=l445 lab=vcp}
C {lab_pin.sym} 280 4220 0 0 {name=l446 lab=pre_en}
C {lab_pin.sym} 320 4190 0 1 {name=l447 lab=bin}
C {lab_pin.sym} 320 4220 0 1 {name=l448 lab=vbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4220 0 0 {name=MNINP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4190 0 1 {name=l449 lab=vpre}
C {lab_pin.sym} 580 4220 0 0 {name=l450 lab=pre_en}
C {lab_pin.sym} 620 4250 0 1 {name=l451 lab=bin}
C {lab_pin.sym} 620 4220 0 1 {name=l452 lab=vss}
T {long L against leakage from vpre into vcp} 640 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4220 0 0 {name=MPINP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4250 0 1 {name=l453 lab=vpre}
C {lab_pin.sym} 880 4220 0 0 {name=l454 lab=pre_b}
C {lab_pin.sym} 920 4190 0 1 {name=l455 lab=bin}
C {lab_pin.sym} 920 4220 0 1 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4220 0 0 {name=MNOUT l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4190 0 1 {name=l457 lab=vbuf}
C {lab_pin.sym} 1180 4220 0 0 {name=l458 lab=pre_en}
C {lab_pin.sym} 1220 4250 0 1 {name=l459 lab=vcp}
C {lab_pin.sym} 1220 4220 0 1 {name=l460 lab=vss}
T {preset drive, well on vbuf so vcp sees no junction bias} 1240 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4220 0 0 {name=MPOUT l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4250 0 1 {name=l461 lab=vbuf}
C {lab_pin.sym} 1480 4220 0 0 {name=l462 lab=pre_b}
C {lab_pin.sym} 1520 4190 0 1 {name=l463 lab=vcp}
C {lab_pin.sym} 1520 4220 0 1 {name=l464 lab=vbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4220 0 0 {name=MNZ l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4190 0 1 {name=l465 lab=vz}
C {lab_pin.sym} 1780 4220 0 0 {name=l466 lab=pre_en}
C {lab_pin.sym} 1820 4250 0 1 {name=l467 lab=vcp}
C {lab_pin.sym} 1820 4220 0 1 {name=l468 lab=vss}
T {ties C2 to vcp, 250 Ohm at the top of the range} 1840 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4220 0 0 {name=MPZ l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4250 0 1 {name=l469 lab=vz}
C {lab_pin.sym} 2080 4220 0 0 {name=l470 lab=pre_b}
C {lab_pin.sym} 2120 4190 0 1 {name=l471 lab=vcp}
C {lab_pin.sym} 2120 4220 0 1 {name=l472 lab=vbuf}
