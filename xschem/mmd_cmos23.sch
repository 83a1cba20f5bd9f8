v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 140 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 180 0 0 {name=p2 lab=p}
C {ipin.sym} -200 220 0 0 {name=p3 lab=modin}
C {ipin.sym} -200 260 0 0 {name=p4 lab=rst}
C {opin.sym} -200 300 0 0 {name=p5 lab=out}
C {opin.sym} -200 340 0 0 {name=p6 lab=modout}
C {iopin.sym} -200 380 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 420 0 0 {name=p8 lab=vss}
T {clock} 140 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPCK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {L1 and L3 open while clk is low} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 100 0 0 {name=CWckb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 100 0 0 {name=CWclk model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 130 0 0 {name=l12 sig_type=std_logic lab=vss}
T {prescaler} 140 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPAD1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=l13 sig_type=std_logic lab=xD1p}
C {lab_pin.sym} 180 320 0 0 {name=l14 sig_type=std_logic lab=q2}
C {lab_pin.sym} 220 290 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {d1 = not(q2 or s and p)} 140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MPBD1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 320 0 0 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 290 0 0 {name=l19 sig_type=std_logic lab=xD1p}
C {lab_pin.sym} 480 320 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=MPCD1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 320 0 0 {name=l22 sig_type=std_logic lab=p}
C {lab_pin.sym} 740 290 0 0 {name=l23 sig_type=std_logic lab=xD1p}
C {lab_pin.sym} 740 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MNAD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 320 0 0 {name=l26 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1000 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 320 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 320 0 0 {name=MNBD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l29 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 320 0 0 {name=l30 sig_type=std_logic lab=s}
C {lab_pin.sym} 1260 350 0 0 {name=l31 sig_type=std_logic lab=xD1n}
C {lab_pin.sym} 1260 320 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MNCD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l33 sig_type=std_logic lab=xD1n}
C {lab_pin.sym} 1480 320 0 0 {name=l34 sig_type=std_logic lab=p}
C {lab_pin.sym} 1520 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 320 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=MPAL1i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 350 0 0 {name=l37 sig_type=std_logic lab=xL1ip}
C {lab_pin.sym} 1740 320 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 290 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 320 0 0 {name=MPBL1i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 350 0 0 {name=l41 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 2000 320 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2040 290 0 0 {name=l43 sig_type=std_logic lab=xL1ip}
C {lab_pin.sym} 2040 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MNBL1i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l45 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 180 540 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=xL1in}
C {lab_pin.sym} 220 540 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MNAL1i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l49 sig_type=std_logic lab=xL1in}
C {lab_pin.sym} 440 540 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 570 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MPAL1o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l53 sig_type=std_logic lab=xL1op}
C {lab_pin.sym} 700 540 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 510 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 540 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=MPBL1o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l57 sig_type=std_logic lab=q1}
C {lab_pin.sym} 960 540 0 0 {name=l58 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 1000 510 0 0 {name=l59 sig_type=std_logic lab=xL1op}
C {lab_pin.sym} 1000 540 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=MNAL1o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 0 {name=l61 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1220 540 0 0 {name=l62 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 1260 570 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 540 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNBL1o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l65 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1480 540 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 570 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 540 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 540 0 0 {name=MPAL1f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l69 sig_type=std_logic lab=xL1fp}
C {lab_pin.sym} 1740 540 0 0 {name=l70 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1780 510 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 540 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 540 0 0 {name=MPBL1f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l73 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 2000 540 0 0 {name=l74 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2040 510 0 0 {name=l75 sig_type=std_logic lab=xL1fp}
C {lab_pin.sym} 2040 540 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MNBL1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l77 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 180 760 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 790 0 0 {name=l79 sig_type=std_logic lab=xL1fn}
C {lab_pin.sym} 220 760 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MNAL1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l81 sig_type=std_logic lab=xL1fn}
C {lab_pin.sym} 440 760 0 0 {name=l82 sig_type=std_logic lab=q1}
C {lab_pin.sym} 480 790 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 760 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 760 0 0 {name=CWL1b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l85 sig_type=std_logic lab=L1b}
C {lab_pin.sym} 720 790 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 760 0 0 {name=CWL1q model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 730 0 0 {name=l87 sig_type=std_logic lab=q1}
C {lab_pin.sym} 980 790 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=MPAL2i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 0 {name=l89 sig_type=std_logic lab=xL2ip}
C {lab_pin.sym} 1220 760 0 0 {name=l90 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1260 730 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 760 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=MPBL2i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 0 {name=l93 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 1480 760 0 0 {name=l94 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 730 0 0 {name=l95 sig_type=std_logic lab=xL2ip}
C {lab_pin.sym} 1520 760 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 760 0 0 {name=MNBL2i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 730 0 0 {name=l97 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 1740 760 0 0 {name=l98 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1780 790 0 0 {name=l99 sig_type=std_logic lab=xL2in}
C {lab_pin.sym} 1780 760 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 760 0 0 {name=MNAL2i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l101 sig_type=std_logic lab=xL2in}
C {lab_pin.sym} 2000 760 0 0 {name=l102 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2040 790 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 760 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 980 0 0 {name=MPAL2o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l105 sig_type=std_logic lab=xL2op}
C {lab_pin.sym} 180 980 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 950 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 980 0 0 {name=MPBL2o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1010 0 0 {name=l109 sig_type=std_logic lab=q2}
C {lab_pin.sym} 440 980 0 0 {name=l110 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 480 950 0 0 {name=l111 sig_type=std_logic lab=xL2op}
C {lab_pin.sym} 480 980 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=MNAL2o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l113 sig_type=std_logic lab=q2}
C {lab_pin.sym} 700 980 0 0 {name=l114 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 740 1010 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 980 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=MNBL2o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 0 {name=l117 sig_type=std_logic lab=q2}
C {lab_pin.sym} 960 980 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1000 1010 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 980 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 980 0 0 {name=MPAL2f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l121 sig_type=std_logic lab=xL2fp}
C {lab_pin.sym} 1220 980 0 0 {name=l122 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1260 950 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 980 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=MPBL2f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l125 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 1480 980 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 950 0 0 {name=l127 sig_type=std_logic lab=xL2fp}
C {lab_pin.sym} 1520 980 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 980 0 0 {name=MNBL2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 950 0 0 {name=l129 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 1740 980 0 0 {name=l130 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1780 1010 0 0 {name=l131 sig_type=std_logic lab=xL2fn}
C {lab_pin.sym} 1780 980 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 980 0 0 {name=MNAL2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 950 0 0 {name=l133 sig_type=std_logic lab=xL2fn}
C {lab_pin.sym} 2000 980 0 0 {name=l134 sig_type=std_logic lab=q2}
C {lab_pin.sym} 2040 1010 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 980 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CWL2b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l137 sig_type=std_logic lab=L2b}
C {lab_pin.sym} 200 1230 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1200 0 0 {name=CWL2q model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l139 sig_type=std_logic lab=q2}
C {lab_pin.sym} 460 1230 0 0 {name=l140 sig_type=std_logic lab=vss}
T {end of cycle} 140 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MPQ2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l141 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 180 1420 0 0 {name=l142 sig_type=std_logic lab=q2}
C {lab_pin.sym} 220 1390 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1420 0 0 {name=MNQ2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1390 0 0 {name=l145 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 440 1420 0 0 {name=l146 sig_type=std_logic lab=q2}
C {lab_pin.sym} 480 1450 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1420 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1420 0 0 {name=MPAD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1450 0 0 {name=l149 sig_type=std_logic lab=xD3p}
C {lab_pin.sym} 700 1420 0 0 {name=l150 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 740 1390 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1420 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {modin is active low} 660 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1420 0 0 {name=MPBD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1450 0 0 {name=l153 sig_type=std_logic lab=d3}
C {lab_pin.sym} 960 1420 0 0 {name=l154 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1000 1390 0 0 {name=l155 sig_type=std_logic lab=xD3p}
C {lab_pin.sym} 1000 1420 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1420 0 0 {name=MNAD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 0 {name=l157 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 1420 0 0 {name=l158 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1260 1450 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1420 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=MNBD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 0 {name=l161 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1480 1420 0 0 {name=l162 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 1520 1450 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1420 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1420 0 0 {name=MPAL3i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1450 0 0 {name=l165 sig_type=std_logic lab=xL3ip}
C {lab_pin.sym} 1740 1420 0 0 {name=l166 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1780 1390 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1420 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1420 0 0 {name=MPBL3i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1450 0 0 {name=l169 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 2000 1420 0 0 {name=l170 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2040 1390 0 0 {name=l171 sig_type=std_logic lab=xL3ip}
C {lab_pin.sym} 2040 1420 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=MNBL3i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1610 0 0 {name=l173 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 180 1640 0 0 {name=l174 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 1670 0 0 {name=l175 sig_type=std_logic lab=xL3in}
C {lab_pin.sym} 220 1640 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1640 0 0 {name=MNAL3i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1610 0 0 {name=l177 sig_type=std_logic lab=xL3in}
C {lab_pin.sym} 440 1640 0 0 {name=l178 sig_type=std_logic lab=d3}
C {lab_pin.sym} 480 1670 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1640 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1640 0 0 {name=MPAL3o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1670 0 0 {name=l181 sig_type=std_logic lab=xL3op}
C {lab_pin.sym} 700 1640 0 0 {name=l182 sig_type=std_logic lab=rst}
C {lab_pin.sym} 740 1610 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1640 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1640 0 0 {name=MPBL3o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 0 {name=l185 sig_type=std_logic lab=m}
C {lab_pin.sym} 960 1640 0 0 {name=l186 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 1000 1610 0 0 {name=l187 sig_type=std_logic lab=xL3op}
C {lab_pin.sym} 1000 1640 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1640 0 0 {name=MNAL3o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1610 0 0 {name=l189 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 1640 0 0 {name=l190 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 1260 1670 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1640 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1640 0 0 {name=MNBL3o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1610 0 0 {name=l193 sig_type=std_logic lab=m}
C {lab_pin.sym} 1480 1640 0 0 {name=l194 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 1670 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1640 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1640 0 0 {name=MPAL3f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1670 0 0 {name=l197 sig_type=std_logic lab=xL3fp}
C {lab_pin.sym} 1740 1640 0 0 {name=l198 sig_type=std_logic lab=m}
C {lab_pin.sym} 1780 1610 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1640 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1640 0 0 {name=MPBL3f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1670 0 0 {name=l201 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 2000 1640 0 0 {name=l202 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2040 1610 0 0 {name=l203 sig_type=std_logic lab=xL3fp}
C {lab_pin.sym} 2040 1640 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1860 0 0 {name=MNBL3f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l205 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 180 1860 0 0 {name=l206 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 1890 0 0 {name=l207 sig_type=std_logic lab=xL3fn}
C {lab_pin.sym} 220 1860 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1860 0 0 {name=MNAL3f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l209 sig_type=std_logic lab=xL3fn}
C {lab_pin.sym} 440 1860 0 0 {name=l210 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 1890 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1860 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1860 0 0 {name=CWL3b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 1830 0 0 {name=l213 sig_type=std_logic lab=L3b}
C {lab_pin.sym} 720 1890 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1860 0 0 {name=CWL3q model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 1830 0 0 {name=l215 sig_type=std_logic lab=m}
C {lab_pin.sym} 980 1890 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1860 0 0 {name=MPAL4i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1890 0 0 {name=l217 sig_type=std_logic lab=xL4ip}
C {lab_pin.sym} 1220 1860 0 0 {name=l218 sig_type=std_logic lab=m}
C {lab_pin.sym} 1260 1830 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1860 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1860 0 0 {name=MPBL4i l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 0 {name=l221 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 1480 1860 0 0 {name=l222 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 1830 0 0 {name=l223 sig_type=std_logic lab=xL4ip}
C {lab_pin.sym} 1520 1860 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1860 0 0 {name=MNBL4i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 0 {name=l225 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 1740 1860 0 0 {name=l226 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1780 1890 0 0 {name=l227 sig_type=std_logic lab=xL4in}
C {lab_pin.sym} 1780 1860 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1860 0 0 {name=MNAL4i l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1830 0 0 {name=l229 sig_type=std_logic lab=xL4in}
C {lab_pin.sym} 2000 1860 0 0 {name=l230 sig_type=std_logic lab=m}
C {lab_pin.sym} 2040 1890 0 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1860 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2080 0 0 {name=MPAL4o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l233 sig_type=std_logic lab=xL4op}
C {lab_pin.sym} 180 2080 0 0 {name=l234 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 2050 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2080 0 0 {name=MPBL4o l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2110 0 0 {name=l237 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 2080 0 0 {name=l238 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 480 2050 0 0 {name=l239 sig_type=std_logic lab=xL4op}
C {lab_pin.sym} 480 2080 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=MNAL4o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l241 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 2080 0 0 {name=l242 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 740 2110 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2080 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2080 0 0 {name=MNBL4o l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2050 0 0 {name=l245 sig_type=std_logic lab=s}
C {lab_pin.sym} 960 2080 0 0 {name=l246 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1000 2110 0 0 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2080 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2080 0 0 {name=MPAL4f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2110 0 0 {name=l249 sig_type=std_logic lab=xL4fp}
C {lab_pin.sym} 1220 2080 0 0 {name=l250 sig_type=std_logic lab=s}
C {lab_pin.sym} 1260 2050 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2080 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2080 0 0 {name=MPBL4f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2110 0 0 {name=l253 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 1480 2080 0 0 {name=l254 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 2050 0 0 {name=l255 sig_type=std_logic lab=xL4fp}
C {lab_pin.sym} 1520 2080 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2080 0 0 {name=MNBL4f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2050 0 0 {name=l257 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 1740 2080 0 0 {name=l258 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1780 2110 0 0 {name=l259 sig_type=std_logic lab=xL4fn}
C {lab_pin.sym} 1780 2080 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2080 0 0 {name=MNAL4f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 2050 0 0 {name=l261 sig_type=std_logic lab=xL4fn}
C {lab_pin.sym} 2000 2080 0 0 {name=l262 sig_type=std_logic lab=s}
C {lab_pin.sym} 2040 2110 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 2080 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2300 0 0 {name=CWL4b model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 2270 0 0 {name=l265 sig_type=std_logic lab=L4b}
C {lab_pin.sym} 200 2330 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 2300 0 0 {name=CWL4q model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 2270 0 0 {name=l267 sig_type=std_logic lab=s}
C {lab_pin.sym} 460 2330 0 0 {name=l268 sig_type=std_logic lab=vss}
T {outputs} 140 2460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2520 0 0 {name=MPMO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2550 0 0 {name=l269 sig_type=std_logic lab=modout}
C {lab_pin.sym} 180 2520 0 0 {name=l270 sig_type=std_logic lab=m}
C {lab_pin.sym} 220 2490 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2520 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {modout active low} 140 2565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2520 0 0 {name=MNMO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2490 0 0 {name=l273 sig_type=std_logic lab=modout}
C {lab_pin.sym} 440 2520 0 0 {name=l274 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 2550 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2520 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2520 0 0 {name=MPOUT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2550 0 0 {name=l277 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 2520 0 0 {name=l278 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 740 2490 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2520 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2520 0 0 {name=MNOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2490 0 0 {name=l281 sig_type=std_logic lab=out}
C {lab_pin.sym} 960 2520 0 0 {name=l282 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 1000 2550 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2520 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2520 0 0 {name=CWout model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 2490 0 0 {name=l285 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 2550 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2520 0 0 {name=CWmo model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 2490 0 0 {name=l287 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1500 2550 0 0 {name=l288 sig_type=std_logic lab=vss}
