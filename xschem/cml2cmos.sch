v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 180 0 0 {name=p3 lab=en}
C {opin.sym} -200 220 0 0 {name=p4 lab=out}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=a0}
T {coupling: 150 fF, 4x the stage input} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 100 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=a1}
C {lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=a0}
T {self-bias: 21 kOhm, corner near 0.2 GHz} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=a0}
C {lab_pin.sym} 740 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {stage 1: 2x stage 2 for gain at 2 GHz} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} 960 100 0 0 {name=l10 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1000 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 70 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1240 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 130 0 0 {name=l16 sig_type=std_logic lab=b0}
T {coupling: 150 fF, 4x the stage input} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1760 130 0 0 {name=l18 sig_type=std_logic lab=b0}
T {self-bias: 21 kOhm, corner near 0.2 GHz} 1700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 130 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2000 100 0 0 {name=l20 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2040 70 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 100 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {stage 1: 2x stage 2 for gain at 2 GHz} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 320 0 0 {name=l24 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 320 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 460 350 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l29 sig_type=std_logic lab=a2}
C {lab_pin.sym} 700 320 0 0 {name=l30 sig_type=std_logic lab=a1}
C {lab_pin.sym} 740 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {stage 2: same ratio as stage 1} 660 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l33 sig_type=std_logic lab=a2}
C {lab_pin.sym} 960 320 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1000 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 320 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1240 350 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 0 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1480 320 0 0 {name=l40 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1520 290 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {stage 2: same ratio as stage 1} 1440 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 320 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1740 320 0 0 {name=l44 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1780 350 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 320 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 sig_type=std_logic lab=a3}
C {lab_pin.sym} 180 540 0 0 {name=l50 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 510 0 0 {name=l51 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 540 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {stage 3: stacked, parks when off} 140 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l53 sig_type=std_logic lab=ap}
C {lab_pin.sym} 440 540 0 0 {name=l54 sig_type=std_logic lab=force}
C {lab_pin.sym} 480 510 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 540 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l57 sig_type=std_logic lab=a3}
C {lab_pin.sym} 700 540 0 0 {name=l58 sig_type=std_logic lab=a2}
C {lab_pin.sym} 740 570 0 0 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 740 540 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l61 sig_type=std_logic lab=an}
C {lab_pin.sym} 960 540 0 0 {name=l62 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 1000 570 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 540 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 540 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 510 0 0 {name=l65 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1240 570 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l67 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1480 540 0 0 {name=l68 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1520 510 0 0 {name=l69 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1520 540 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {stage 3: stacked, parks when off} 1440 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 540 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l71 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1740 540 0 0 {name=l72 sig_type=std_logic lab=force}
C {lab_pin.sym} 1780 510 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 540 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 540 0 0 {name=M15 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 510 0 0 {name=l75 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2000 540 0 0 {name=l76 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2040 570 0 0 {name=l77 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2040 540 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=M16 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l79 sig_type=std_logic lab=bn}
C {lab_pin.sym} 180 760 0 0 {name=l80 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 220 790 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 760 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 760 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 730 0 0 {name=l83 sig_type=std_logic lab=b3}
C {lab_pin.sym} 460 790 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l85 sig_type=std_logic lab=b3}
C {lab_pin.sym} 700 760 0 0 {name=l86 sig_type=std_logic lab=force}
C {lab_pin.sym} 740 790 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 760 0 0 {name=l88 sig_type=std_logic lab=vss}
T {park x low} 660 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 0 {name=l89 sig_type=std_logic lab=a3}
C {lab_pin.sym} 960 760 0 0 {name=l90 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 1000 730 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 760 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {park xb high} 920 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 0 {name=l93 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 760 0 0 {name=l94 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 730 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 760 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {weak latch: 1/3 of stage 3, evens the duty cycle} 1180 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l97 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1480 760 0 0 {name=l98 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1520 790 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 760 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 760 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 790 0 0 {name=l101 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1740 760 0 0 {name=l102 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1780 730 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 760 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 760 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l105 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2000 760 0 0 {name=l106 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2040 790 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 760 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l109 sig_type=std_logic lab=y}
C {lab_pin.sym} 180 980 0 0 {name=l110 sig_type=std_logic lab=b3}
C {lab_pin.sym} 220 950 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {gate: NAND of x and ens} 140 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 980 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l113 sig_type=std_logic lab=y}
C {lab_pin.sym} 440 980 0 0 {name=l114 sig_type=std_logic lab=ens}
C {lab_pin.sym} 480 950 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 980 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l117 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 980 0 0 {name=l118 sig_type=std_logic lab=b3}
C {lab_pin.sym} 740 1010 0 0 {name=l119 sig_type=std_logic lab=yn}
C {lab_pin.sym} 740 980 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 0 {name=l121 sig_type=std_logic lab=yn}
C {lab_pin.sym} 960 980 0 0 {name=l122 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1000 1010 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 980 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 980 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 950 0 0 {name=l125 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 1010 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=M27 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l127 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 980 0 0 {name=l128 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 950 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 980 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {driver: 70 fF spine input in 40 ps} 1440 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 980 0 0 {name=M28 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 950 0 0 {name=l131 sig_type=std_logic lab=out}
C {lab_pin.sym} 1740 980 0 0 {name=l132 sig_type=std_logic lab=y}
C {lab_pin.sym} 1780 1010 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 980 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 980 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 950 0 0 {name=l135 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 1010 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l137 sig_type=std_logic lab=yd}
C {lab_pin.sym} 180 1200 0 0 {name=l138 sig_type=std_logic lab=a3}
C {lab_pin.sym} 220 1170 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {dummy: balances x and xb} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l141 sig_type=std_logic lab=yd}
C {lab_pin.sym} 440 1200 0 0 {name=l142 sig_type=std_logic lab=a3}
C {lab_pin.sym} 480 1230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l145 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 1200 0 0 {name=l146 sig_type=std_logic lab=b3}
C {lab_pin.sym} 740 1230 0 0 {name=l147 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {master: open while x high} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 0 {name=l149 sig_type=std_logic lab=m1}
C {lab_pin.sym} 960 1200 0 0 {name=l150 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1000 1170 0 0 {name=l151 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 0 {name=l153 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1220 1200 0 0 {name=l154 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1260 1170 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l157 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1480 1200 0 0 {name=l158 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 1230 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1200 0 0 {name=M35 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 0 {name=l161 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 1740 1200 0 0 {name=l162 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1780 1170 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {keeper} 1700 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=M36 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l165 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 2000 1200 0 0 {name=l166 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2040 1230 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1200 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l169 sig_type=std_logic lab=m1}
C {lab_pin.sym} 180 1420 0 0 {name=l170 sig_type=std_logic lab=a3}
C {lab_pin.sym} 220 1450 0 0 {name=l171 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 220 1420 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1420 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1450 0 0 {name=l173 sig_type=std_logic lab=m1}
C {lab_pin.sym} 440 1420 0 0 {name=l174 sig_type=std_logic lab=b3}
C {lab_pin.sym} 480 1390 0 0 {name=l175 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 480 1420 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1420 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l177 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 1420 0 0 {name=l178 sig_type=std_logic lab=a3}
C {lab_pin.sym} 740 1450 0 0 {name=l179 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 740 1420 0 0 {name=l180 sig_type=std_logic lab=vss}
T {slave: open while x low} 660 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1420 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1450 0 0 {name=l181 sig_type=std_logic lab=s1}
C {lab_pin.sym} 960 1420 0 0 {name=l182 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1000 1390 0 0 {name=l183 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1000 1420 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1420 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1450 0 0 {name=l185 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1220 1420 0 0 {name=l186 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1260 1390 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1420 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 0 {name=l189 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1480 1420 0 0 {name=l190 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1520 1450 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1420 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1420 0 0 {name=M43 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1450 0 0 {name=l193 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 1740 1420 0 0 {name=l194 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1780 1390 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1420 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {keeper} 1700 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1420 0 0 {name=M44 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1390 0 0 {name=l197 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 2000 1420 0 0 {name=l198 sig_type=std_logic lab=ens}
C {lab_pin.sym} 2040 1450 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1420 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l201 sig_type=std_logic lab=s1}
C {lab_pin.sym} 180 1640 0 0 {name=l202 sig_type=std_logic lab=b3}
C {lab_pin.sym} 220 1670 0 0 {name=l203 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 220 1640 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1640 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1670 0 0 {name=l205 sig_type=std_logic lab=s1}
C {lab_pin.sym} 440 1640 0 0 {name=l206 sig_type=std_logic lab=a3}
C {lab_pin.sym} 480 1610 0 0 {name=l207 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 480 1640 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1640 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1670 0 0 {name=l209 sig_type=std_logic lab=fp}
C {lab_pin.sym} 700 1640 0 0 {name=l210 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1610 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1640 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {NOR of en and ens} 660 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1640 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l213 sig_type=std_logic lab=force}
C {lab_pin.sym} 960 1640 0 0 {name=l214 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1000 1610 0 0 {name=l215 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1000 1640 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1640 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l217 sig_type=std_logic lab=force}
C {lab_pin.sym} 1220 1640 0 0 {name=l218 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1670 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1640 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1640 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 0 {name=l221 sig_type=std_logic lab=force}
C {lab_pin.sym} 1480 1640 0 0 {name=l222 sig_type=std_logic lab=ens}
C {lab_pin.sym} 1520 1670 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1640 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1640 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1670 0 0 {name=l225 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 1740 1640 0 0 {name=l226 sig_type=std_logic lab=force}
C {lab_pin.sym} 1780 1610 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1640 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1640 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1610 0 0 {name=l229 sig_type=std_logic lab=forceb}
C {lab_pin.sym} 2000 1640 0 0 {name=l230 sig_type=std_logic lab=force}
C {lab_pin.sym} 2040 1670 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1640 0 0 {name=l232 sig_type=std_logic lab=vss}
T {ens follows en only on a falling edge of x, so the gate never cuts a pulse.} -200 400 0 0 0.2 0.2 {}
T {en must fall while the input runs. With a stopped input ens keeps its last state.} -200 430 0 0 0.2 0.2 {}
T {Stage 1 stays biased at its trip point while parked, so it draws current in standby.} -200 460 0 0 0.2 0.2 {}
