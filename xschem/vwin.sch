v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vlo}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vhi}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {opin.sym} -400 160 0 0 {name=p5 lab=below}
C {opin.sym} -400 200 0 0 {name=p6 lab=above}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {vwin: vctrl window comparators with hysteresis} -400 -160 0 0 0.6 0.6 {}
T {enable and bias} 0 -60 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {en_b for the switches} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 60 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 90 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 380 60 0 1 {name=l8 lab=vdd}
T {en_b for the switches} 400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MPRS l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 60 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 740 90 0 1 {name=l11 lab=rs}
C {lab_pin.sym} 740 60 0 1 {name=l12 lab=vdd}
T {reference switch, long against off leakage} 760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 60 0 0 {name=RREF w=0.5e-6 l=276e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 30 0 0 {name=l13 lab=rs}
C {lab_pin.sym} 1080 90 0 0 {name=l14 lab=nb}
T {750 kOhm, 1 uA at tt} 1120 100 0 0 0.2 0.2 {}
T {rhigh keeps it 276 um long} 1120 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=MNREF l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 1420 60 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1460 90 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1460 60 0 1 {name=l18 lab=vss}
T {8 units of 0.125 uA, long for mirror accuracy} 1480 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNNOFF l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1780 60 0 0 {name=l20 lab=en_b}
C {lab_pin.sym} 1820 90 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l22 lab=vss}
T {holds nb low while off} 1840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 60 0 0 {name=MNPB l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 2140 60 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 2180 90 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2180 60 0 1 {name=l26 lab=vss}
T {0.5 uA into the pmos reference} 2200 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=MPPB l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2500 60 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 2540 90 0 1 {name=l29 lab=pb}
C {lab_pin.sym} 2540 60 0 1 {name=l30 lab=vdd}
T {pmos unit 0.125 uA} 2560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPPOFF l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l32 lab=en}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=pb}
C {lab_pin.sym} 20 320 0 1 {name=l34 lab=vdd}
T {holds pb high while off} 40 360 0 0 0.2 0.2 {}
T {above: nmos pair against vhi} 0 680 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNTA l=4u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l35 lab=ta}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l38 lab=vss}
T {tail 1 uA} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MNA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l39 lab=oa}
C {lab_pin.sym} 340 800 0 0 {name=l40 lab=vctrl}
C {lab_pin.sym} 380 830 0 1 {name=l41 lab=ta}
C {lab_pin.sym} 380 800 0 1 {name=l42 lab=vss}
T {thin oxide for headroom at 0.71 V} 400 840 0 0 0.2 0.2 {}
T {4 um2, 2.8 mV sigma pair offset} 400 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l43 lab=da}
C {lab_pin.sym} 700 800 0 0 {name=l44 lab=vhi}
C {lab_pin.sym} 740 830 0 1 {name=l45 lab=ta}
C {lab_pin.sym} 740 800 0 1 {name=l46 lab=vss}
T {matches MNA1} 760 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MPA1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 800 0 0 {name=l48 lab=da}
C {lab_pin.sym} 1100 830 0 1 {name=l49 lab=da}
C {lab_pin.sym} 1100 800 0 1 {name=l50 lab=vdd}
T {mirror load} 1120 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPA2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l52 lab=da}
C {lab_pin.sym} 1460 830 0 1 {name=l53 lab=oa}
C {lab_pin.sym} 1460 800 0 1 {name=l54 lab=vdd}
T {mirror load} 1480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNAH l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l55 lab=oa}
C {lab_pin.sym} 1780 800 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 1820 830 0 1 {name=l57 lab=ha}
C {lab_pin.sym} 1820 800 0 1 {name=l58 lab=vss}
T {hysteresis, 1/8 of the tail, about 9 mV} 1840 840 0 0 0.2 0.2 {}
T {shields oa from the switch's charge} 1840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 800 0 0 {name=MNAHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 770 0 1 {name=l59 lab=ha}
C {lab_pin.sym} 2140 800 0 0 {name=l60 lab=above}
C {lab_pin.sym} 2180 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l62 lab=vss}
T {switched from the output, so the trip stays at vhi} 2200 840 0 0 0.2 0.2 {}
T {off with ha near ground, so it barely leaks} 2200 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=MPA3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2500 800 0 0 {name=l64 lab=oa}
C {lab_pin.sym} 2540 830 0 1 {name=l65 lab=xa}
C {lab_pin.sym} 2540 800 0 1 {name=l66 lab=vdd}
T {same as MPA1, so that xa trips at the balance of oa} 2560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MNA3 l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=xa}
C {lab_pin.sym} -20 1060 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 20 1090 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l70 lab=vss}
T {0.5 uA, half the tail} 40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1060 0 0 {name=MPAD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 340 1060 0 0 {name=l72 lab=en}
C {lab_pin.sym} 380 1090 0 1 {name=l73 lab=da}
C {lab_pin.sym} 380 1060 0 1 {name=l74 lab=vdd}
T {parks da high while off} 400 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1060 0 0 {name=MPAO l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 700 1060 0 0 {name=l76 lab=en}
C {lab_pin.sym} 740 1090 0 1 {name=l77 lab=oa}
C {lab_pin.sym} 740 1060 0 1 {name=l78 lab=vdd}
T {parks oa high while off, the released state} 760 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1060 0 0 {name=MNAX l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1030 0 1 {name=l79 lab=xa}
C {lab_pin.sym} 1060 1060 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 1100 1090 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1100 1060 0 1 {name=l82 lab=vss}
T {holds xa low while off} 1120 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1060 0 0 {name=MNAI1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1030 0 1 {name=l83 lab=xa1}
C {lab_pin.sym} 1420 1060 0 0 {name=l84 lab=xa}
C {lab_pin.sym} 1460 1090 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1460 1060 0 1 {name=l86 lab=vss}
T {long against crowbar current on the slow xa} 1480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1060 0 0 {name=MPAI1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 1060 0 0 {name=l88 lab=xa}
C {lab_pin.sym} 1820 1090 0 1 {name=l89 lab=xa1}
C {lab_pin.sym} 1820 1060 0 1 {name=l90 lab=vdd}
T {long against crowbar current on the slow xa} 1840 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1060 0 0 {name=MNAI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1030 0 1 {name=l91 lab=above}
C {lab_pin.sym} 2140 1060 0 0 {name=l92 lab=xa1}
C {lab_pin.sym} 2180 1090 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2180 1060 0 1 {name=l94 lab=vss}
T {drives one cell input and wire} 2200 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1060 0 0 {name=MPAI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1030 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2500 1060 0 0 {name=l96 lab=xa1}
C {lab_pin.sym} 2540 1090 0 1 {name=l97 lab=above}
C {lab_pin.sym} 2540 1060 0 1 {name=l98 lab=vdd}
T {drives one cell input and wire} 2560 1100 0 0 0.2 0.2 {}
T {below: pmos pair against vlo} 0 1420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPTB l=2u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l100 lab=pb}
C {lab_pin.sym} 20 1570 0 1 {name=l101 lab=tb}
C {lab_pin.sym} 20 1540 0 1 {name=l102 lab=vdd}
T {tail 1 uA} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1540 0 0 {name=MPB1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l103 lab=tb}
C {lab_pin.sym} 340 1540 0 0 {name=l104 lab=vctrl}
C {lab_pin.sym} 380 1570 0 1 {name=l105 lab=ob}
C {lab_pin.sym} 380 1540 0 1 {name=l106 lab=tb}
T {thick oxide, so no gate leakage on vctrl} 400 1580 0 0 0.2 0.2 {}
T {12 um2, 1.8 mV sigma pair offset} 400 1600 0 0 0.2 0.2 {}
T {well on the tail} 400 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1540 0 0 {name=MPB2 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l107 lab=tb}
C {lab_pin.sym} 700 1540 0 0 {name=l108 lab=vlo}
C {lab_pin.sym} 740 1570 0 1 {name=l109 lab=db}
C {lab_pin.sym} 740 1540 0 1 {name=l110 lab=tb}
T {matches MPB1} 760 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1540 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 1 {name=l111 lab=db}
C {lab_pin.sym} 1060 1540 0 0 {name=l112 lab=db}
C {lab_pin.sym} 1100 1570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1100 1540 0 1 {name=l114 lab=vss}
T {mirror load} 1120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1540 0 0 {name=MNB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 1 {name=l115 lab=ob}
C {lab_pin.sym} 1420 1540 0 0 {name=l116 lab=db}
C {lab_pin.sym} 1460 1570 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1460 1540 0 1 {name=l118 lab=vss}
T {mirror load} 1480 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=MPBH l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l119 lab=hb}
C {lab_pin.sym} 1780 1540 0 0 {name=l120 lab=pb}
C {lab_pin.sym} 1820 1570 0 1 {name=l121 lab=ob}
C {lab_pin.sym} 1820 1540 0 1 {name=l122 lab=vdd}
T {hysteresis, half a unit, 1/16 of the tail, about 8 mV} 1840 1580 0 0 0.2 0.2 {}
T {shields ob from the switch's charge} 1840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1540 0 0 {name=MPBHS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1510 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2140 1540 0 0 {name=l124 lab=xb2}
C {lab_pin.sym} 2180 1570 0 1 {name=l125 lab=hb}
C {lab_pin.sym} 2180 1540 0 1 {name=l126 lab=vdd}
T {switched from a sharp node, so the trip stays at vlo} 2200 1580 0 0 0.2 0.2 {}
T {off with hb near vdd, so it barely leaks} 2200 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1540 0 0 {name=MNB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 1 {name=l127 lab=xb}
C {lab_pin.sym} 2500 1540 0 0 {name=l128 lab=ob}
C {lab_pin.sym} 2540 1570 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2540 1540 0 1 {name=l130 lab=vss}
T {same as MNB1, so that xb trips at the balance of ob} 2560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPB3 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l132 lab=pb}
C {lab_pin.sym} 20 1830 0 1 {name=l133 lab=xb}
C {lab_pin.sym} 20 1800 0 1 {name=l134 lab=vdd}
T {0.5 uA, half the tail} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MNBT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l135 lab=tb}
C {lab_pin.sym} 340 1800 0 0 {name=l136 lab=en_b}
C {lab_pin.sym} 380 1830 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 380 1800 0 1 {name=l138 lab=vss}
T {parks the tail and well low while off} 400 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MNBD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l139 lab=db}
C {lab_pin.sym} 700 1800 0 0 {name=l140 lab=en_b}
C {lab_pin.sym} 740 1830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 740 1800 0 1 {name=l142 lab=vss}
T {parks db low while off} 760 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MNBO l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l143 lab=ob}
C {lab_pin.sym} 1060 1800 0 0 {name=l144 lab=en_b}
C {lab_pin.sym} 1100 1830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1100 1800 0 1 {name=l146 lab=vss}
T {parks ob low while off, the released state} 1120 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=MPBX l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1420 1800 0 0 {name=l148 lab=en}
C {lab_pin.sym} 1460 1830 0 1 {name=l149 lab=xb}
C {lab_pin.sym} 1460 1800 0 1 {name=l150 lab=vdd}
T {holds xb high while off} 1480 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNBI1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l151 lab=xb1}
C {lab_pin.sym} 1780 1800 0 0 {name=l152 lab=xb}
C {lab_pin.sym} 1820 1830 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l154 lab=vss}
T {long against crowbar current on the slow xb} 1840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1800 0 0 {name=MPBI1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2140 1800 0 0 {name=l156 lab=xb}
C {lab_pin.sym} 2180 1830 0 1 {name=l157 lab=xb1}
C {lab_pin.sym} 2180 1800 0 1 {name=l158 lab=vdd}
T {long against crowbar current on the slow xb} 2200 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1800 0 0 {name=MNBI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1770 0 1 {name=l159 lab=xb2}
C {lab_pin.sym} 2500 1800 0 0 {name=l160 lab=xb1}
C {lab_pin.sym} 2540 1830 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2540 1800 0 1 {name=l162 lab=vss}
T {sharp feedback for MPBHS} 2560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MPBI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -20 2060 0 0 {name=l164 lab=xb1}
C {lab_pin.sym} 20 2090 0 1 {name=l165 lab=xb2}
C {lab_pin.sym} 20 2060 0 1 {name=l166 lab=vdd}
T {sharp feedback for MPBHS} 40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2060 0 0 {name=MNBI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2030 0 1 {name=l167 lab=below}
C {lab_pin.sym} 340 2060 0 0 {name=l168 lab=xb2}
C {lab_pin.sym} 380 2090 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 380 2060 0 1 {name=l170 lab=vss}
T {drives one cell input and wire} 400 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2060 0 0 {name=MPBI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 700 2060 0 0 {name=l172 lab=xb2}
C {lab_pin.sym} 740 2090 0 1 {name=l173 lab=below}
C {lab_pin.sym} 740 2060 0 1 {name=l174 lab=vdd}
T {drives one cell input and wire} 760 2100 0 0 0.2 0.2 {}
T {wire loads, estimated} 0 2420 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 2540 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2510 0 0 {name=l175 lab=vctrl}
C {lab_pin.sym} 0 2570 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2540 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2510 0 0 {name=l177 lab=vlo}
C {lab_pin.sym} 300 2570 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2540 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2510 0 0 {name=l179 lab=vhi}
C {lab_pin.sym} 600 2570 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2540 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2510 0 0 {name=l181 lab=nb}
C {lab_pin.sym} 900 2570 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2540 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2510 0 0 {name=l183 lab=pb}
C {lab_pin.sym} 1200 2570 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2540 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 2510 0 0 {name=l185 lab=en_b}
C {lab_pin.sym} 1500 2570 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2540 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2510 0 0 {name=l187 lab=ta}
C {lab_pin.sym} 1800 2570 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2540 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2510 0 0 {name=l189 lab=da}
C {lab_pin.sym} 2100 2570 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2540 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2510 0 0 {name=l191 lab=oa}
C {lab_pin.sym} 2400 2570 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l193 lab=xa}
C {lab_pin.sym} 0 2730 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2700 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2670 0 0 {name=l195 lab=xa1}
C {lab_pin.sym} 300 2730 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l197 lab=ha}
C {lab_pin.sym} 600 2730 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2700 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2670 0 0 {name=l199 lab=tb}
C {lab_pin.sym} 900 2730 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l201 lab=db}
C {lab_pin.sym} 1200 2730 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2700 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l203 lab=ob}
C {lab_pin.sym} 1500 2730 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2700 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 2670 0 0 {name=l205 lab=xb}
C {lab_pin.sym} 1800 2730 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2700 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 0 {name=l207 lab=xb1}
C {lab_pin.sym} 2100 2730 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2700 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 2670 0 0 {name=l209 lab=xb2}
C {lab_pin.sym} 2400 2730 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l211 lab=hb}
C {lab_pin.sym} 0 2890 0 0 {name=l212 lab=vss}
