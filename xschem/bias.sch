v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier, bandgap, V/R replicas and ladders} -400 -160 0 0 0.6 0.6 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sel_lo}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel_hi}
C {iopin.sym} -400 120 0 0 {name=p4 lab=iunit}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cml}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_vco}
C {opin.sym} -400 240 0 0 {name=p7 lab=vpre}
C {opin.sym} -400 280 0 0 {name=p8 lab=vlo}
C {opin.sym} -400 320 0 0 {name=p9 lab=vhi}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MNSLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=sel_lo_b}
C {lab_pin.sym} 580 60 0 0 {name=l10 lab=sel_lo}
C {lab_pin.sym} 620 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=MPSLB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l13 lab=sel_lo_b}
C {lab_pin.sym} 880 60 0 0 {name=l14 lab=sel_lo}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNSHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=sel_hi_b}
C {lab_pin.sym} 1180 60 0 0 {name=l18 lab=sel_hi}
C {lab_pin.sym} 1220 90 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MPSHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l21 lab=sel_hi_b}
C {lab_pin.sym} 1480 60 0 0 {name=l22 lab=sel_hi}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MNLOSELA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=s_lo}
C {lab_pin.sym} 1780 60 0 0 {name=l26 lab=sel_lo_b}
C {lab_pin.sym} 1820 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MNLOSELB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=s_lo}
C {lab_pin.sym} 2080 60 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 2120 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2120 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 60 0 0 {name=MPLOSELA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l33 lab=x_losel}
C {lab_pin.sym} 2380 60 0 0 {name=l34 lab=sel_lo_b}
C {lab_pin.sym} 2420 30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 60 0 0 {name=MPLOSELB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 90 0 1 {name=l37 lab=s_lo}
C {lab_pin.sym} 2680 60 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 2720 30 0 1 {name=l39 lab=x_losel}
C {lab_pin.sym} 2720 60 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNSLOB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=s_lo_b}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=s_lo}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MPSLOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l45 lab=s_lo_b}
C {lab_pin.sym} 280 320 0 0 {name=l46 lab=s_lo}
C {lab_pin.sym} 320 290 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 320 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MNMIDSELA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l49 lab=s_mid}
C {lab_pin.sym} 580 320 0 0 {name=l50 lab=sel_lo}
C {lab_pin.sym} 620 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 320 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MNMIDSELB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l53 lab=s_mid}
C {lab_pin.sym} 880 320 0 0 {name=l54 lab=sel_hi}
C {lab_pin.sym} 920 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MNMIDSELC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l57 lab=s_mid}
C {lab_pin.sym} 1180 320 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 1220 350 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MPMIDSELA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 350 0 1 {name=l61 lab=x_midsel1}
C {lab_pin.sym} 1480 320 0 0 {name=l62 lab=sel_lo}
C {lab_pin.sym} 1520 290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 320 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 320 0 0 {name=MPMIDSELB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 350 0 1 {name=l65 lab=x_midsel2}
C {lab_pin.sym} 1780 320 0 0 {name=l66 lab=sel_hi}
C {lab_pin.sym} 1820 290 0 1 {name=l67 lab=x_midsel1}
C {lab_pin.sym} 1820 320 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=MPMIDSELC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l69 lab=s_mid}
C {lab_pin.sym} 2080 320 0 0 {name=l70 lab=en_b}
C {lab_pin.sym} 2120 290 0 1 {name=l71 lab=x_midsel2}
C {lab_pin.sym} 2120 320 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MNSMB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 1 {name=l73 lab=s_mid_b}
C {lab_pin.sym} 2380 320 0 0 {name=l74 lab=s_mid}
C {lab_pin.sym} 2420 350 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2420 320 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 320 0 0 {name=MPSMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 350 0 1 {name=l77 lab=s_mid_b}
C {lab_pin.sym} 2680 320 0 0 {name=l78 lab=s_mid}
C {lab_pin.sym} 2720 290 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2720 320 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MNHISELA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l81 lab=s_hi}
C {lab_pin.sym} -20 580 0 0 {name=l82 lab=sel_lo}
C {lab_pin.sym} 20 610 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 0 {name=MNHISELB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l85 lab=s_hi}
C {lab_pin.sym} 280 580 0 0 {name=l86 lab=sel_hi_b}
C {lab_pin.sym} 320 610 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 580 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 580 0 0 {name=MNHISELC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 1 {name=l89 lab=s_hi}
C {lab_pin.sym} 580 580 0 0 {name=l90 lab=en_b}
C {lab_pin.sym} 620 610 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 580 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=MPHISELA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l93 lab=x_hisel1}
C {lab_pin.sym} 880 580 0 0 {name=l94 lab=sel_lo}
C {lab_pin.sym} 920 550 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 920 580 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MPHISELB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l97 lab=x_hisel2}
C {lab_pin.sym} 1180 580 0 0 {name=l98 lab=sel_hi_b}
C {lab_pin.sym} 1220 550 0 1 {name=l99 lab=x_hisel1}
C {lab_pin.sym} 1220 580 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=MPHISELC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l101 lab=s_hi}
C {lab_pin.sym} 1480 580 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 1520 550 0 1 {name=l103 lab=x_hisel2}
C {lab_pin.sym} 1520 580 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 580 0 0 {name=MNSHIB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 550 0 1 {name=l105 lab=s_hi_b}
C {lab_pin.sym} 1780 580 0 0 {name=l106 lab=s_hi}
C {lab_pin.sym} 1820 610 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1820 580 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=MPSHIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l109 lab=s_hi_b}
C {lab_pin.sym} 2080 580 0 0 {name=l110 lab=s_hi}
C {lab_pin.sym} 2120 550 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 580 0 1 {name=l112 lab=vdd}
T {supply ladder, CML tail only} 0 720 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPL l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l113 lab=ltop}
C {lab_pin.sym} -20 840 0 0 {name=l114 lab=en_b}
C {lab_pin.sym} 20 810 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l116 lab=vdd}
T {ladder switch, 0.1 % of the ladder} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 840 0 0 {name=RL6 w=0.5e-6 l=176.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 810 0 0 {name=l117 lab=ltop}
C {lab_pin.sym} 300 870 0 0 {name=l118 lab=lv5}
T {225 of 600 units, less the switch} 340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=RL5 w=0.5e-6 l=68.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l119 lab=lv5}
C {lab_pin.sym} 600 870 0 0 {name=l120 lab=lv4}
T {87 units} 640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 840 0 0 {name=RL4 w=0.5e-6 l=69.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 810 0 0 {name=l121 lab=lv4}
C {lab_pin.sym} 900 870 0 0 {name=l122 lab=lv3}
T {88 units} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 840 0 0 {name=RL3 w=0.5e-6 l=78.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 810 0 0 {name=l123 lab=lv3}
C {lab_pin.sym} 1200 870 0 0 {name=l124 lab=v6}
T {100 units} 1240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 840 0 0 {name=RL2 w=0.5e-6 l=39.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 810 0 0 {name=l125 lab=v6}
C {lab_pin.sym} 1500 870 0 0 {name=l126 lab=v12}
T {50 units} 1540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=RL1 w=0.5e-6 l=39.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 0 {name=l127 lab=v12}
C {lab_pin.sym} 1800 870 0 0 {name=l128 lab=vss}
T {50 units, 400 Ohm each, 5 uA in all} 1840 880 0 0 0.2 0.2 {}
T {vpre select} 0 980 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l129 lab=vlo}
C {lab_pin.sym} -20 1100 0 0 {name=l130 lab=s_lo}
C {lab_pin.sym} 20 1130 0 1 {name=l131 lab=vpre}
C {lab_pin.sym} 20 1100 0 1 {name=l132 lab=vss}
T {all three open with en low, so vpre floats} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MPLO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l133 lab=vlo}
C {lab_pin.sym} 280 1100 0 0 {name=l134 lab=s_lo_b}
C {lab_pin.sym} 320 1070 0 1 {name=l135 lab=vpre}
C {lab_pin.sym} 320 1100 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MNMID l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l137 lab=vmid}
C {lab_pin.sym} 580 1100 0 0 {name=l138 lab=s_mid}
C {lab_pin.sym} 620 1130 0 1 {name=l139 lab=vpre}
C {lab_pin.sym} 620 1100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=MPMID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=l141 lab=vmid}
C {lab_pin.sym} 880 1100 0 0 {name=l142 lab=s_mid_b}
C {lab_pin.sym} 920 1070 0 1 {name=l143 lab=vpre}
C {lab_pin.sym} 920 1100 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNHI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l145 lab=vhi}
C {lab_pin.sym} 1180 1100 0 0 {name=l146 lab=s_hi}
C {lab_pin.sym} 1220 1130 0 1 {name=l147 lab=vpre}
C {lab_pin.sym} 1220 1100 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MPHI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l149 lab=vhi}
C {lab_pin.sym} 1480 1100 0 0 {name=l150 lab=s_hi_b}
C {lab_pin.sym} 1520 1070 0 1 {name=l151 lab=vpre}
C {lab_pin.sym} 1520 1100 0 1 {name=l152 lab=vdd}
T {beta multiplier} 0 1240 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=MNB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l153 lab=bn}
C {lab_pin.sym} -20 1360 0 0 {name=l154 lab=bn}
C {lab_pin.sym} 20 1390 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1360 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1360 0 0 {name=MNB2 l=2u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l157 lab=bp}
C {lab_pin.sym} 280 1360 0 0 {name=l158 lab=bn}
C {lab_pin.sym} 320 1390 0 1 {name=l159 lab=bs}
C {lab_pin.sym} 320 1360 0 1 {name=l160 lab=vss}
T {8x, weak inversion} 340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1360 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1330 0 0 {name=l161 lab=bs}
C {lab_pin.sym} 600 1390 0 0 {name=l162 lab=vss}
T {30 kOhm, about 4 uA} 640 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1360 0 0 {name=MPB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1390 0 1 {name=l163 lab=bn}
C {lab_pin.sym} 880 1360 0 0 {name=l164 lab=bp}
C {lab_pin.sym} 920 1330 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 920 1360 0 1 {name=l166 lab=vdd}
T {1:1 mirror, long L against supply pull} 940 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=MPB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1390 0 1 {name=l167 lab=bp}
C {lab_pin.sym} 1180 1360 0 0 {name=l168 lab=bp}
C {lab_pin.sym} 1220 1330 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1220 1360 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1360 0 0 {name=MPBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 1 {name=l171 lab=bp}
C {lab_pin.sym} 1480 1360 0 0 {name=l172 lab=en}
C {lab_pin.sym} 1520 1330 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1520 1360 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1360 0 0 {name=MNBOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l175 lab=bn}
C {lab_pin.sym} 1780 1360 0 0 {name=l176 lab=en_b}
C {lab_pin.sym} 1820 1390 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1820 1360 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1360 0 0 {name=MPSU1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1390 0 1 {name=l179 lab=su}
C {lab_pin.sym} 2080 1360 0 0 {name=l180 lab=en_b}
C {lab_pin.sym} 2120 1330 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2120 1360 0 1 {name=l182 lab=vdd}
T {weak start-up pull-up} 2140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1360 0 0 {name=MNSU2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1330 0 1 {name=l183 lab=su}
C {lab_pin.sym} 2380 1360 0 0 {name=l184 lab=bn}
C {lab_pin.sym} 2420 1390 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2420 1360 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1360 0 0 {name=MNSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1330 0 1 {name=l187 lab=bp}
C {lab_pin.sym} 2680 1360 0 0 {name=l188 lab=su}
C {lab_pin.sym} 2720 1390 0 1 {name=l189 lab=bn}
C {lab_pin.sym} 2720 1360 0 1 {name=l190 lab=vss}
T {injects until bn rises} 2740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MNSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l191 lab=su}
C {lab_pin.sym} -20 1620 0 0 {name=l192 lab=en_b}
C {lab_pin.sym} 20 1650 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l194 lab=vss}
T {Iunit replica} 0 1760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=MPUT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l195 lab=U_t}
C {lab_pin.sym} -20 1880 0 0 {name=l196 lab=bp}
C {lab_pin.sym} 20 1850 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 1880 0 1 {name=l198 lab=vdd}
T {tail 2x beta current} 40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1880 0 0 {name=MPU1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1910 0 1 {name=l199 lab=U_d1}
C {lab_pin.sym} 280 1880 0 0 {name=l200 lab=xu}
C {lab_pin.sym} 320 1850 0 1 {name=l201 lab=U_t}
C {lab_pin.sym} 320 1880 0 1 {name=l202 lab=U_t}
T {p pair in own well, works down to 0.1 V in} 340 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1880 0 0 {name=MPU2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1910 0 1 {name=l203 lab=U_o1}
C {lab_pin.sym} 580 1880 0 0 {name=l204 lab=v01}
C {lab_pin.sym} 620 1850 0 1 {name=l205 lab=U_t}
C {lab_pin.sym} 620 1880 0 1 {name=l206 lab=U_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1880 0 0 {name=MNU1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1850 0 1 {name=l207 lab=U_d1}
C {lab_pin.sym} 880 1880 0 0 {name=l208 lab=U_d1}
C {lab_pin.sym} 920 1910 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 920 1880 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1880 0 0 {name=MNU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 1 {name=l211 lab=U_o1}
C {lab_pin.sym} 1180 1880 0 0 {name=l212 lab=U_d1}
C {lab_pin.sym} 1220 1910 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1220 1880 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1880 0 0 {name=MNU3 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1850 0 1 {name=l215 lab=gu}
C {lab_pin.sym} 1480 1880 0 0 {name=l216 lab=U_o1}
C {lab_pin.sym} 1520 1910 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1520 1880 0 1 {name=l218 lab=vss}
T {second stage, same density as the load} 1540 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1880 0 0 {name=MPU3 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1910 0 1 {name=l219 lab=gu}
C {lab_pin.sym} 1780 1880 0 0 {name=l220 lab=bp}
C {lab_pin.sym} 1820 1850 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1820 1880 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 1880 0 0 {name=CCU model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1850 0 0 {name=l223 lab=gu}
C {lab_pin.sym} 2100 1910 0 0 {name=l224 lab=U_z}
C {sg13g2_pr/rppd.sym} 2400 1880 0 0 {name=RZU w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1850 0 0 {name=l225 lab=U_z}
C {lab_pin.sym} 2400 1910 0 0 {name=l226 lab=U_o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1880 0 0 {name=MNUOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1850 0 1 {name=l227 lab=gu}
C {lab_pin.sym} 2680 1880 0 0 {name=l228 lab=en_b}
C {lab_pin.sym} 2720 1910 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2720 1880 0 1 {name=l230 lab=vss}
T {off with en low} 2740 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MNFU l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l231 lab=iunit}
C {lab_pin.sym} -20 2140 0 0 {name=l232 lab=gu}
C {lab_pin.sym} 20 2170 0 1 {name=l233 lab=xu}
C {lab_pin.sym} 20 2140 0 1 {name=l234 lab=vss}
T {follower, sinks Iunit} 40 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2140 0 0 {name=RU w=0.5e-6 l=61.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2110 0 0 {name=l235 lab=xu}
C {lab_pin.sym} 300 2170 0 0 {name=l236 lab=vss}
T {R_unit, w like R2: 0.1 V of Vr gives 3.2 uA} 340 2180 0 0 0.2 0.2 {}
T {20 uA replica} 0 2280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPWT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l237 lab=W_t}
C {lab_pin.sym} -20 2400 0 0 {name=l238 lab=bp}
C {lab_pin.sym} 20 2370 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l240 lab=vdd}
T {tail 2x beta current} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MPW1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 1 {name=l241 lab=W_d1}
C {lab_pin.sym} 280 2400 0 0 {name=l242 lab=xc}
C {lab_pin.sym} 320 2370 0 1 {name=l243 lab=W_t}
C {lab_pin.sym} 320 2400 0 1 {name=l244 lab=W_t}
T {p pair in own well, works down to 0.1 V in} 340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPW2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l245 lab=W_o1}
C {lab_pin.sym} 580 2400 0 0 {name=l246 lab=v6}
C {lab_pin.sym} 620 2370 0 1 {name=l247 lab=W_t}
C {lab_pin.sym} 620 2400 0 1 {name=l248 lab=W_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MNW1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l249 lab=W_d1}
C {lab_pin.sym} 880 2400 0 0 {name=l250 lab=W_d1}
C {lab_pin.sym} 920 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNW2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l253 lab=W_o1}
C {lab_pin.sym} 1180 2400 0 0 {name=l254 lab=W_d1}
C {lab_pin.sym} 1220 2430 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MNW3 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l257 lab=gc}
C {lab_pin.sym} 1480 2400 0 0 {name=l258 lab=W_o1}
C {lab_pin.sym} 1520 2430 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l260 lab=vss}
T {second stage, same density as the load} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MPW3 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 1 {name=l261 lab=gc}
C {lab_pin.sym} 1780 2400 0 0 {name=l262 lab=bp}
C {lab_pin.sym} 1820 2370 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CCW model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l265 lab=gc}
C {lab_pin.sym} 2100 2430 0 0 {name=l266 lab=W_z}
C {sg13g2_pr/rppd.sym} 2400 2400 0 0 {name=RZW w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l267 lab=W_z}
C {lab_pin.sym} 2400 2430 0 0 {name=l268 lab=W_o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=MNWOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 1 {name=l269 lab=gc}
C {lab_pin.sym} 2680 2400 0 0 {name=l270 lab=en_b}
C {lab_pin.sym} 2720 2430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2720 2400 0 1 {name=l272 lab=vss}
T {off with en low} 2740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2660 0 0 {name=MNFC l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l273 lab=p20}
C {lab_pin.sym} -20 2660 0 0 {name=l274 lab=gc}
C {lab_pin.sym} 20 2690 0 1 {name=l275 lab=xc}
C {lab_pin.sym} 20 2660 0 1 {name=l276 lab=vss}
T {follower, 20 uA} 40 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2660 0 0 {name=RC w=0.5e-6 l=19.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2630 0 0 {name=l277 lab=xc}
C {lab_pin.sym} 300 2690 0 0 {name=l278 lab=vss}
T {VDD/6 on 10 kOhm, as before the bandgap, so ib_cml holds its value} 340 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2660 0 0 {name=MPM0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2690 0 1 {name=l279 lab=p20}
C {lab_pin.sym} 580 2660 0 0 {name=l280 lab=p20}
C {lab_pin.sym} 620 2630 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 620 2660 0 1 {name=l282 lab=vdd}
T {mirror diode, long L for 1 % copies} 640 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2660 0 0 {name=MPM1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2690 0 1 {name=l283 lab=ib_cml}
C {lab_pin.sym} 880 2660 0 0 {name=l284 lab=p20}
C {lab_pin.sym} 920 2630 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 920 2660 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2660 0 0 {name=MPM2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2690 0 1 {name=l287 lab=ib_vco}
C {lab_pin.sym} 1180 2660 0 0 {name=l288 lab=p20v}
C {lab_pin.sym} 1220 2630 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1220 2660 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2660 0 0 {name=MPCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2690 0 1 {name=l291 lab=p20}
C {lab_pin.sym} 1480 2660 0 0 {name=l292 lab=en}
C {lab_pin.sym} 1520 2630 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 1520 2660 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2660 0 0 {name=MNCML l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2630 0 1 {name=l295 lab=ib_cml}
C {lab_pin.sym} 1780 2660 0 0 {name=l296 lab=ib_cml}
C {lab_pin.sym} 1820 2690 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1820 2660 0 1 {name=l298 lab=vss}
T {unit device of the contract} 1840 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2660 0 0 {name=MNVCO l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2630 0 1 {name=l299 lab=ib_vco}
C {lab_pin.sym} 2080 2660 0 0 {name=l300 lab=ib_vco}
C {lab_pin.sym} 2120 2690 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 2120 2660 0 1 {name=l302 lab=vss}
T {one oscillator tail unit, 4u by 1u: the tail and the detector sinks share its geometry, so no length ratio spreads their copies over the corners} 2140 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2660 0 0 {name=MNCOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2630 0 1 {name=l303 lab=ib_cml}
C {lab_pin.sym} 2380 2660 0 0 {name=l304 lab=en_b}
C {lab_pin.sym} 2420 2690 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 2420 2660 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2660 0 0 {name=MPIOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2690 0 1 {name=l307 lab=iunit}
C {lab_pin.sym} 2680 2660 0 0 {name=l308 lab=en}
C {lab_pin.sym} 2720 2630 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2720 2660 0 1 {name=l310 lab=vdd}
T {holds the pump mirrors off with en low} 2740 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=MNVOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l311 lab=ib_vco}
C {lab_pin.sym} -20 2920 0 0 {name=l312 lab=en_b}
C {lab_pin.sym} 20 2950 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 20 2920 0 1 {name=l314 lab=vss}
T {wire loads} 0 3060 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 3180 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3150 0 0 {name=l315 lab=iunit}
C {lab_pin.sym} 0 3210 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3180 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 3150 0 0 {name=l317 lab=ib_cml}
C {lab_pin.sym} 300 3210 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3180 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 3150 0 0 {name=l319 lab=ib_vco}
C {lab_pin.sym} 600 3210 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3180 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 3150 0 0 {name=l321 lab=vpre}
C {lab_pin.sym} 900 3210 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3180 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3150 0 0 {name=l323 lab=vlo}
C {lab_pin.sym} 1200 3210 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3180 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 3150 0 0 {name=l325 lab=vhi}
C {lab_pin.sym} 1500 3210 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 3180 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 3150 0 0 {name=l327 lab=vmid}
C {lab_pin.sym} 1800 3210 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 3180 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 3150 0 0 {name=l329 lab=v12}
C {lab_pin.sym} 2100 3210 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 3180 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 3150 0 0 {name=l331 lab=v6}
C {lab_pin.sym} 2400 3210 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 3180 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 3150 0 0 {name=l333 lab=bn}
C {lab_pin.sym} 2700 3210 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3440 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3410 0 0 {name=l335 lab=bp}
C {lab_pin.sym} 0 3470 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3440 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 3410 0 0 {name=l337 lab=gu}
C {lab_pin.sym} 300 3470 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3440 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 3410 0 0 {name=l339 lab=gc}
C {lab_pin.sym} 600 3470 0 0 {name=l340 lab=vss}
T {bandgap core} 0 3580 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MPGA l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} -20 3700 0 0 {name=l342 lab=pbg}
C {lab_pin.sym} 20 3730 0 1 {name=l343 lab=na}
C {lab_pin.sym} 20 3700 0 1 {name=l344 lab=vdd}
T {4u/4u: about 2.2 uA a leg, long L against VDS mismatch} 40 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3700 0 0 {name=MPGB l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3670 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 280 3700 0 0 {name=l346 lab=pbg}
C {lab_pin.sym} 320 3730 0 1 {name=l347 lab=nb}
C {lab_pin.sym} 320 3700 0 1 {name=l348 lab=vdd}
T {same leg} 340 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MPGD l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3670 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 580 3700 0 0 {name=l350 lab=pbg}
C {lab_pin.sym} 620 3730 0 1 {name=l351 lab=pbg}
C {lab_pin.sym} 620 3700 0 1 {name=l352 lab=vdd}
T {diode of the legs, fed by MNGC} 640 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 900 3700 0 0 {name=QA model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=1}
C {lab_pin.sym} 920 3670 0 1 {name=l353 lab=na}
C {lab_pin.sym} 880 3700 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 920 3730 0 1 {name=l355 lab=vss}
T {4 um2 unit} 940 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1200 3700 0 0 {name=QB model=pnpMPA spiceprefix=X w=2e-6 l=2e-6 m=8}
C {lab_pin.sym} 1220 3670 0 1 {name=l356 lab=ne}
C {lab_pin.sym} 1180 3700 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1220 3730 0 1 {name=l358 lab=vss}
T {8 units: dVbe 54 mV at 27 C} 1240 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 3700 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3670 0 0 {name=l359 lab=nb}
C {lab_pin.sym} 1500 3730 0 0 {name=l360 lab=ne}
T {52 kOhm: dVbe/R1 about 1 uA} 1540 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 3700 0 0 {name=RA1 w=0.5e-6 l=410e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3670 0 0 {name=l361 lab=na}
C {lab_pin.sym} 1800 3730 0 0 {name=l362 lab=ta}
T {R2 in two halves, 213 kOhm each: sized for zero TC} 1840 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3700 0 0 {name=RA2 w=0.5e-6 l=410e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3670 0 0 {name=l363 lab=ta}
C {lab_pin.sym} 2100 3730 0 0 {name=l364 lab=vss}
T {tap at Vbe/2 keeps the p pair in range} 2140 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 3700 0 0 {name=RB1 w=0.5e-6 l=410e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 3670 0 0 {name=l365 lab=nb}
C {lab_pin.sym} 2400 3730 0 0 {name=l366 lab=tb}
T {matches RA1} 2440 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 3700 0 0 {name=RB2 w=0.5e-6 l=410e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 3670 0 0 {name=l367 lab=tb}
C {lab_pin.sym} 2700 3730 0 0 {name=l368 lab=vss}
T {matches RA2} 2740 3740 0 0 0.2 0.2 {}
T {bandgap amplifier} 0 4100 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4220 0 0 {name=MPGT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} -20 4220 0 0 {name=l370 lab=bp}
C {lab_pin.sym} 20 4250 0 1 {name=l371 lab=G_t}
C {lab_pin.sym} 20 4220 0 1 {name=l372 lab=vdd}
T {about 1 uA tail: sets the loop near 3 MHz} 40 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4220 0 0 {name=MPG1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4190 0 1 {name=l373 lab=G_t}
C {lab_pin.sym} 280 4220 0 0 {name=l374 lab=ta}
C {lab_pin.sym} 320 4250 0 1 {name=l375 lab=G_d1}
C {lab_pin.sym} 320 4220 0 1 {name=l376 lab=G_t}
T {p pair in own well; 4u keeps the tap pole above 20 MHz} 340 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4220 0 0 {name=MPG2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4190 0 1 {name=l377 lab=G_t}
C {lab_pin.sym} 580 4220 0 0 {name=l378 lab=tb}
C {lab_pin.sym} 620 4250 0 1 {name=l379 lab=gout}
C {lab_pin.sym} 620 4220 0 1 {name=l380 lab=G_t}
T {same} 640 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4220 0 0 {name=MNG1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4190 0 1 {name=l381 lab=G_d1}
C {lab_pin.sym} 880 4220 0 0 {name=l382 lab=G_d1}
C {lab_pin.sym} 920 4250 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 920 4220 0 1 {name=l384 lab=vss}
T {l=4u for gain} 940 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4220 0 0 {name=MNG2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4190 0 1 {name=l385 lab=gout}
C {lab_pin.sym} 1180 4220 0 0 {name=l386 lab=G_d1}
C {lab_pin.sym} 1220 4250 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 1220 4220 0 1 {name=l388 lab=vss}
T {same} 1240 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4220 0 0 {name=MNGC l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4190 0 1 {name=l389 lab=pbg}
C {lab_pin.sym} 1480 4220 0 0 {name=l390 lab=gout}
C {lab_pin.sym} 1520 4250 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 1520 4220 0 1 {name=l392 lab=vss}
T {4 load units: gout sits at G_d1, so no systematic offset} 1540 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 4220 0 0 {name=CG model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 4190 0 0 {name=l393 lab=gout}
C {lab_pin.sym} 1800 4250 0 0 {name=l394 lab=vss}
T {0.15 pF dominant pole} 1840 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4220 0 0 {name=MPGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4190 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 2080 4220 0 0 {name=l396 lab=en}
C {lab_pin.sym} 2120 4250 0 1 {name=l397 lab=pbg}
C {lab_pin.sym} 2120 4220 0 1 {name=l398 lab=vdd}
T {off with en low} 2140 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4220 0 0 {name=MNGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 4190 0 1 {name=l399 lab=gout}
C {lab_pin.sym} 2380 4220 0 0 {name=l400 lab=en_b}
C {lab_pin.sym} 2420 4250 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 2420 4220 0 1 {name=l402 lab=vss}
T {off with en low} 2440 4260 0 0 0.2 0.2 {}
T {bandgap start-up} 0 4620 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4740 0 0 {name=MPGI l=12u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4710 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} -20 4740 0 0 {name=l404 lab=bp}
C {lab_pin.sym} 20 4770 0 1 {name=l405 lab=na}
C {lab_pin.sym} 20 4740 0 1 {name=l406 lab=vdd}
T {65 nA into na alone removes the state with both pnp off} 40 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4740 0 0 {name=MPGS l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4710 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 280 4740 0 0 {name=l408 lab=pbg}
C {lab_pin.sym} 320 4770 0 1 {name=l409 lab=gs}
C {lab_pin.sym} 320 4740 0 1 {name=l410 lab=vdd}
T {half a leg senses the core current} 340 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4740 0 0 {name=MNGS l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4710 0 1 {name=l411 lab=gs}
C {lab_pin.sym} 580 4740 0 0 {name=l412 lab=bn}
C {lab_pin.sym} 620 4770 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 620 4740 0 1 {name=l414 lab=vss}
T {threshold near half the running current} 640 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4740 0 0 {name=MPGK l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4710 0 1 {name=l415 lab=pbg}
C {lab_pin.sym} 880 4740 0 0 {name=l416 lab=gs}
C {lab_pin.sym} 920 4770 0 1 {name=l417 lab=vss}
C {lab_pin.sym} 920 4740 0 1 {name=l418 lab=vdd}
T {pulls pbg down until the legs carry that current} 940 4780 0 0 0.2 0.2 {}
T {Vr ladder} 0 5140 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5260 0 0 {name=MPGO l=4u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} -20 5260 0 0 {name=l420 lab=pbg}
C {lab_pin.sym} 20 5290 0 1 {name=l421 lab=vhi}
C {lab_pin.sym} 20 5260 0 1 {name=l422 lab=vdd}
T {one leg: Vr = vhi = 0.75 V} 40 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 5260 0 0 {name=RO4 w=0.5e-6 l=121.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 5230 0 0 {name=l423 lab=vhi}
C {lab_pin.sym} 300 5290 0 0 {name=l424 lab=vmid}
T {7 of 30 units} 340 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 5260 0 0 {name=RO3 w=0.5e-6 l=121.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 5230 0 0 {name=l425 lab=vmid}
C {lab_pin.sym} 600 5290 0 0 {name=l426 lab=vlo}
T {7 units: vmid 0.575 V} 640 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 5260 0 0 {name=RO2 w=0.5e-6 l=139.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 5230 0 0 {name=l427 lab=vlo}
C {lab_pin.sym} 900 5290 0 0 {name=l428 lab=v02}
T {8 units: vlo 0.40 V} 940 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 5260 0 0 {name=RO1 w=0.5e-6 l=69.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5230 0 0 {name=l429 lab=v02}
C {lab_pin.sym} 1200 5290 0 0 {name=l430 lab=v01}
T {4 units: v02 0.2 V for ib_vco} 1240 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 5260 0 0 {name=RO0 w=0.5e-6 l=69.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 5230 0 0 {name=l431 lab=v01}
C {lab_pin.sym} 1500 5290 0 0 {name=l432 lab=vss}
T {4 units: v01 0.1 V for Iunit} 1540 5300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 5260 0 0 {name=CO model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 5230 0 0 {name=l433 lab=vhi}
C {lab_pin.sym} 1800 5290 0 0 {name=l434 lab=vss}
T {0.15 pF holds the taps against comparator kick} 1840 5300 0 0 0.2 0.2 {}
T {ib_vco replica} 0 5660 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5780 0 0 {name=MPVT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5750 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} -20 5780 0 0 {name=l436 lab=bp}
C {lab_pin.sym} 20 5810 0 1 {name=l437 lab=V_t}
C {lab_pin.sym} 20 5780 0 1 {name=l438 lab=vdd}
T {tail 2x beta current} 40 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5780 0 0 {name=MPV1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5750 0 1 {name=l439 lab=V_t}
C {lab_pin.sym} 280 5780 0 0 {name=l440 lab=xv}
C {lab_pin.sym} 320 5810 0 1 {name=l441 lab=V_d1}
C {lab_pin.sym} 320 5780 0 1 {name=l442 lab=V_t}
T {p pair in own well, as the CML replica} 340 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5780 0 0 {name=MPV2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5750 0 1 {name=l443 lab=V_t}
C {lab_pin.sym} 580 5780 0 0 {name=l444 lab=v02}
C {lab_pin.sym} 620 5810 0 1 {name=l445 lab=V_o1}
C {lab_pin.sym} 620 5780 0 1 {name=l446 lab=V_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5780 0 0 {name=MNV1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5750 0 1 {name=l447 lab=V_d1}
C {lab_pin.sym} 880 5780 0 0 {name=l448 lab=V_d1}
C {lab_pin.sym} 920 5810 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 920 5780 0 1 {name=l450 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5780 0 0 {name=MNV2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5750 0 1 {name=l451 lab=V_o1}
C {lab_pin.sym} 1180 5780 0 0 {name=l452 lab=V_d1}
C {lab_pin.sym} 1220 5810 0 1 {name=l453 lab=vss}
C {lab_pin.sym} 1220 5780 0 1 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5780 0 0 {name=MNV3 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5750 0 1 {name=l455 lab=gv}
C {lab_pin.sym} 1480 5780 0 0 {name=l456 lab=V_o1}
C {lab_pin.sym} 1520 5810 0 1 {name=l457 lab=vss}
C {lab_pin.sym} 1520 5780 0 1 {name=l458 lab=vss}
T {second stage, same density as the load} 1540 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5780 0 0 {name=MPV3 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5750 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 1780 5780 0 0 {name=l460 lab=bp}
C {lab_pin.sym} 1820 5810 0 1 {name=l461 lab=gv}
C {lab_pin.sym} 1820 5780 0 1 {name=l462 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 5780 0 0 {name=CCV model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 5750 0 0 {name=l463 lab=gv}
C {lab_pin.sym} 2100 5810 0 0 {name=l464 lab=V_z}
C {sg13g2_pr/rppd.sym} 2400 5780 0 0 {name=RZV w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 5750 0 0 {name=l465 lab=V_z}
C {lab_pin.sym} 2400 5810 0 0 {name=l466 lab=V_o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 5780 0 0 {name=MNVGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 5750 0 1 {name=l467 lab=gv}
C {lab_pin.sym} 2680 5780 0 0 {name=l468 lab=en_b}
C {lab_pin.sym} 2720 5810 0 1 {name=l469 lab=vss}
C {lab_pin.sym} 2720 5780 0 1 {name=l470 lab=vss}
T {off with en low} 2740 5820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6040 0 0 {name=MNFV l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6010 0 1 {name=l471 lab=p20v}
C {lab_pin.sym} -20 6040 0 0 {name=l472 lab=gv}
C {lab_pin.sym} 20 6070 0 1 {name=l473 lab=xv}
C {lab_pin.sym} 20 6040 0 1 {name=l474 lab=vss}
T {follower, 20 uA} 40 6080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 6040 0 0 {name=RCV w=0.5e-6 l=19.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 6010 0 0 {name=l475 lab=xv}
C {lab_pin.sym} 300 6070 0 0 {name=l476 lab=vss}
T {0.2 V of Vr on 10 kOhm, matched to RC} 340 6080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6040 0 0 {name=MPMV l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 6010 0 1 {name=l477 lab=vdd}
C {lab_pin.sym} 580 6040 0 0 {name=l478 lab=p20v}
C {lab_pin.sym} 620 6070 0 1 {name=l479 lab=p20v}
C {lab_pin.sym} 620 6040 0 1 {name=l480 lab=vdd}
T {mirror diode, long L for 1 % copies} 640 6080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 6040 0 0 {name=MPVOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 6010 0 1 {name=l481 lab=vdd}
C {lab_pin.sym} 880 6040 0 0 {name=l482 lab=en}
C {lab_pin.sym} 920 6070 0 1 {name=l483 lab=p20v}
C {lab_pin.sym} 920 6040 0 1 {name=l484 lab=vdd}
T {bandgap wire loads} 0 6440 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 6560 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 6530 0 0 {name=l485 lab=v01}
C {lab_pin.sym} 0 6590 0 0 {name=l486 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 6560 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 6530 0 0 {name=l487 lab=v02}
C {lab_pin.sym} 300 6590 0 0 {name=l488 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 6560 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 6530 0 0 {name=l489 lab=na}
C {lab_pin.sym} 600 6590 0 0 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 6560 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 6530 0 0 {name=l491 lab=nb}
C {lab_pin.sym} 900 6590 0 0 {name=l492 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 6560 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 6530 0 0 {name=l493 lab=pbg}
C {lab_pin.sym} 1200 6590 0 0 {name=l494 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 6560 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 6530 0 0 {name=l495 lab=gout}
C {lab_pin.sym} 1500 6590 0 0 {name=l496 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 6560 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 6530 0 0 {name=l497 lab=gv}
C {lab_pin.sym} 1800 6590 0 0 {name=l498 lab=vss}
