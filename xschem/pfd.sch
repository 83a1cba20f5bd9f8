v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=pref lab=ref}
C {ipin.sym} -400 -360 0 0 {name=pdiv lab=div}
C {ipin.sym} -400 -320 0 0 {name=prst lab=rst}
C {opin.sym} -400 -280 0 0 {name=pup lab=up}
C {opin.sym} -400 -240 0 0 {name=pupb lab=upb}
C {opin.sym} -400 -200 0 0 {name=pdn lab=dn}
C {opin.sym} -400 -160 0 0 {name=pdnb lab=dnb}
C {iopin.sym} -400 -120 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=pvss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l5 lab=rstb}
C {lab_pin.sym} 180 -180 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 220 -150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -180 0 0 {name=l8 lab=vss}
T {rst inverter, drives both channels} 180 -380 0 0 0.2 0.2 {}
T {ref flip-flop, D tied high (up)} -200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l9 lab=uc}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=uc}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
T {clock inverter, equal in both channels} 180 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=us1}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l21 lab=us2}
C {lab_pin.sym} 580 220 0 0 {name=l22 lab=slowb}
C {lab_pin.sym} 620 250 0 0 {name=l23 lab=us1}
C {lab_pin.sym} 620 220 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l25 lab=ua}
C {lab_pin.sym} 580 140 0 0 {name=l26 lab=uc}
C {lab_pin.sym} 620 170 0 0 {name=l27 lab=us2}
C {lab_pin.sym} 620 140 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l29 lab=ua}
C {lab_pin.sym} 700 0 0 0 {name=l30 lab=slowb}
C {lab_pin.sym} 740 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l33 lab=ua}
C {lab_pin.sym} 820 0 0 0 {name=l34 lab=rstb}
C {lab_pin.sym} 860 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l37 lab=ua}
C {lab_pin.sym} 940 300 0 0 {name=l38 lab=uq}
C {lab_pin.sym} 980 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l40 lab=vss}
T {weak keeper holds a low while q is high} 940 380 0 0 0.2 0.2 {}
T {a is low when armed and set by reset. It floats high for at most half a clock period} 580 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l41 lab=us3}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=uc}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 110 0 0 {name=l45 lab=uq}
C {lab_pin.sym} 980 80 0 0 {name=l46 lab=ua}
C {lab_pin.sym} 1020 50 0 0 {name=l47 lab=us3}
C {lab_pin.sym} 1020 80 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l49 lab=uq}
C {lab_pin.sym} 980 240 0 0 {name=l50 lab=uc}
C {lab_pin.sym} 1020 270 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 240 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 240 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 210 0 0 {name=l53 lab=uq}
C {lab_pin.sym} 1100 240 0 0 {name=l54 lab=ua}
C {lab_pin.sym} 1140 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1140 240 0 0 {name=l56 lab=vss}
T {q rises on the clock edge and falls on reset. The 3 um pmos stack lets q settle high before the chain reads it} 980 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l57 lab=ur1}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=uq}
C {lab_pin.sym} 1420 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l61 lab=ur1}
C {lab_pin.sym} 1380 120 0 0 {name=l62 lab=uq}
C {lab_pin.sym} 1420 150 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 120 0 0 {name=l64 lab=vss}
T {reset tap, skewed for speed toward reset and sized for the drawn wiring. It keeps the detector's Miller load off q} 1380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l65 lab=ur2}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=ur1}
C {lab_pin.sym} 1820 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l69 lab=ur2}
C {lab_pin.sym} 1780 120 0 0 {name=l70 lab=ur1}
C {lab_pin.sym} 1820 150 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 120 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l73 lab=un1}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=uq}
C {lab_pin.sym} 2220 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l77 lab=un1}
C {lab_pin.sym} 2180 120 0 0 {name=l78 lab=uq}
C {lab_pin.sym} 2220 150 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2220 120 0 0 {name=l80 lab=vss}
T {output chain, every node settled within the shortest pulse. The first stage stays small to keep q light} 2180 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l81 lab=un2}
C {lab_pin.sym} 2580 0 0 0 {name=l82 lab=un1}
C {lab_pin.sym} 2620 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=l85 lab=un2}
C {lab_pin.sym} 2580 120 0 0 {name=l86 lab=un1}
C {lab_pin.sym} 2620 150 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2620 120 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l89 lab=ui}
C {lab_pin.sym} 2980 0 0 0 {name=l90 lab=un2}
C {lab_pin.sym} 3020 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 90 0 0 {name=l93 lab=ui}
C {lab_pin.sym} 2980 120 0 0 {name=l94 lab=un2}
C {lab_pin.sym} 3020 150 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3020 120 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=M25 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l97 lab=ux}
C {lab_pin.sym} 3380 0 0 0 {name=l98 lab=ui}
C {lab_pin.sym} 3420 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3420 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 120 0 0 {name=M26 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 90 0 0 {name=l101 lab=ux}
C {lab_pin.sym} 3380 120 0 0 {name=l102 lab=ui}
C {lab_pin.sym} 3420 150 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3420 120 0 0 {name=l104 lab=vss}
T {inverting path} 3380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M27 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 30 0 0 {name=l105 lab=upb}
C {lab_pin.sym} 3780 0 0 0 {name=l106 lab=ux}
C {lab_pin.sym} 3820 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 120 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 90 0 0 {name=l109 lab=upb}
C {lab_pin.sym} 3780 120 0 0 {name=l110 lab=ux}
C {lab_pin.sym} 3820 150 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3820 120 0 0 {name=l112 lab=vss}
T {output driver} 3780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l113 lab=uy}
C {lab_pin.sym} 4180 0 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 4220 30 0 0 {name=l115 lab=ui}
C {lab_pin.sym} 4220 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 120 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 150 0 0 {name=l117 lab=uy}
C {lab_pin.sym} 4180 120 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 4220 90 0 0 {name=l119 lab=ui}
C {lab_pin.sym} 4220 120 0 0 {name=l120 lab=vdd}
T {pass gate matches the inverter path, both sized to settle before the next edge} 4180 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=M31 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 30 0 0 {name=l121 lab=up}
C {lab_pin.sym} 4580 0 0 0 {name=l122 lab=uy}
C {lab_pin.sym} 4620 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 4620 0 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 120 0 0 {name=M32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 90 0 0 {name=l125 lab=up}
C {lab_pin.sym} 4580 120 0 0 {name=l126 lab=uy}
C {lab_pin.sym} 4620 150 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 4620 120 0 0 {name=l128 lab=vss}
T {output driver} 4580 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 30 0 0 {name=l129 lab=uy}
C {lab_pin.sym} 4980 0 0 0 {name=l130 lab=ux}
C {lab_pin.sym} 5020 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 5020 0 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 120 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 90 0 0 {name=l133 lab=uy}
C {lab_pin.sym} 4980 120 0 0 {name=l134 lab=ux}
C {lab_pin.sym} 5020 150 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 5020 120 0 0 {name=l136 lab=vss}
T {weak cross-coupling aligns edges} 4980 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 0 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 30 0 0 {name=l137 lab=ux}
C {lab_pin.sym} 5380 0 0 0 {name=l138 lab=uy}
C {lab_pin.sym} 5420 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 5420 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 120 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 90 0 0 {name=l141 lab=ux}
C {lab_pin.sym} 5380 120 0 0 {name=l142 lab=uy}
C {lab_pin.sym} 5420 150 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 5420 120 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 30 0 0 {name=l145 lab=up}
C {lab_pin.sym} 5780 0 0 0 {name=l146 lab=upb}
C {lab_pin.sym} 5820 -30 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 5820 0 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 120 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 90 0 0 {name=l149 lab=up}
C {lab_pin.sym} 5780 120 0 0 {name=l150 lab=upb}
C {lab_pin.sym} 5820 150 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 5820 120 0 0 {name=l152 lab=vss}
T {weak cross-coupling at the outputs, skew under 3 ps} 5780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 0 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 30 0 0 {name=l153 lab=upb}
C {lab_pin.sym} 6180 0 0 0 {name=l154 lab=up}
C {lab_pin.sym} 6220 -30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 6220 0 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 120 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 90 0 0 {name=l157 lab=upb}
C {lab_pin.sym} 6180 120 0 0 {name=l158 lab=up}
C {lab_pin.sym} 6220 150 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 6220 120 0 0 {name=l160 lab=vss}
T {div flip-flop, D tied high (dn)} -200 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l185 lab=dc}
C {lab_pin.sym} 180 1400 0 0 {name=l186 lab=div}
C {lab_pin.sym} 220 1370 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1520 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l189 lab=dc}
C {lab_pin.sym} 180 1520 0 0 {name=l190 lab=div}
C {lab_pin.sym} 220 1550 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 220 1520 0 0 {name=l192 lab=vss}
T {clock inverter, equal in both channels} 180 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l193 lab=ds1}
C {lab_pin.sym} 580 1700 0 0 {name=l194 lab=rstb}
C {lab_pin.sym} 620 1730 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1590 0 0 {name=l197 lab=ds2}
C {lab_pin.sym} 580 1620 0 0 {name=l198 lab=slowb}
C {lab_pin.sym} 620 1650 0 0 {name=l199 lab=ds1}
C {lab_pin.sym} 620 1620 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 0 {name=l201 lab=da}
C {lab_pin.sym} 580 1540 0 0 {name=l202 lab=dc}
C {lab_pin.sym} 620 1570 0 0 {name=l203 lab=ds2}
C {lab_pin.sym} 620 1540 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=M46 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 0 {name=l205 lab=da}
C {lab_pin.sym} 700 1400 0 0 {name=l206 lab=slowb}
C {lab_pin.sym} 740 1370 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 740 1400 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l209 lab=da}
C {lab_pin.sym} 820 1400 0 0 {name=l210 lab=rstb}
C {lab_pin.sym} 860 1370 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 860 1400 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1700 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1670 0 0 {name=l213 lab=da}
C {lab_pin.sym} 940 1700 0 0 {name=l214 lab=dq}
C {lab_pin.sym} 980 1730 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 980 1700 0 0 {name=l216 lab=vss}
T {weak keeper holds a low while q is high} 940 1780 0 0 0.2 0.2 {}
T {a is low when armed and set by reset. It floats high for at most half a clock period} 580 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M49 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 0 {name=l217 lab=ds3}
C {lab_pin.sym} 980 1400 0 0 {name=l218 lab=dc}
C {lab_pin.sym} 1020 1370 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1020 1400 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1480 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 0 {name=l221 lab=dq}
C {lab_pin.sym} 980 1480 0 0 {name=l222 lab=da}
C {lab_pin.sym} 1020 1450 0 0 {name=l223 lab=ds3}
C {lab_pin.sym} 1020 1480 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1640 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 0 {name=l225 lab=dq}
C {lab_pin.sym} 980 1640 0 0 {name=l226 lab=dc}
C {lab_pin.sym} 1020 1670 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1020 1640 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1640 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1610 0 0 {name=l229 lab=dq}
C {lab_pin.sym} 1100 1640 0 0 {name=l230 lab=da}
C {lab_pin.sym} 1140 1670 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1140 1640 0 0 {name=l232 lab=vss}
T {q rises on the clock edge and falls on reset. The 3 um pmos stack lets q settle high before the chain reads it} 980 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l233 lab=dr1}
C {lab_pin.sym} 1380 1400 0 0 {name=l234 lab=dq}
C {lab_pin.sym} 1420 1370 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1520 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1490 0 0 {name=l237 lab=dr1}
C {lab_pin.sym} 1380 1520 0 0 {name=l238 lab=dq}
C {lab_pin.sym} 1420 1550 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1420 1520 0 0 {name=l240 lab=vss}
T {reset tap, skewed for speed toward reset and sized for the drawn wiring. It keeps the detector's Miller load off q} 1380 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M55 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l241 lab=dr2}
C {lab_pin.sym} 1780 1400 0 0 {name=l242 lab=dr1}
C {lab_pin.sym} 1820 1370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1520 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1490 0 0 {name=l245 lab=dr2}
C {lab_pin.sym} 1780 1520 0 0 {name=l246 lab=dr1}
C {lab_pin.sym} 1820 1550 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1820 1520 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=M57 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 0 {name=l249 lab=dn1}
C {lab_pin.sym} 2180 1400 0 0 {name=l250 lab=dq}
C {lab_pin.sym} 2220 1370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2220 1400 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1520 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1490 0 0 {name=l253 lab=dn1}
C {lab_pin.sym} 2180 1520 0 0 {name=l254 lab=dq}
C {lab_pin.sym} 2220 1550 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2220 1520 0 0 {name=l256 lab=vss}
T {output chain, every node settled within the shortest pulse. The first stage stays small to keep q light} 2180 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1430 0 0 {name=l257 lab=dn2}
C {lab_pin.sym} 2580 1400 0 0 {name=l258 lab=dn1}
C {lab_pin.sym} 2620 1370 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2620 1400 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1520 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1490 0 0 {name=l261 lab=dn2}
C {lab_pin.sym} 2580 1520 0 0 {name=l262 lab=dn1}
C {lab_pin.sym} 2620 1550 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2620 1520 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1400 0 0 {name=M61 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 0 {name=l265 lab=di}
C {lab_pin.sym} 2980 1400 0 0 {name=l266 lab=dn2}
C {lab_pin.sym} 3020 1370 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 3020 1400 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1520 0 0 {name=M62 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1490 0 0 {name=l269 lab=di}
C {lab_pin.sym} 2980 1520 0 0 {name=l270 lab=dn2}
C {lab_pin.sym} 3020 1550 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3020 1520 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1400 0 0 {name=M63 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1430 0 0 {name=l273 lab=dx}
C {lab_pin.sym} 3380 1400 0 0 {name=l274 lab=di}
C {lab_pin.sym} 3420 1370 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 3420 1400 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1520 0 0 {name=M64 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1490 0 0 {name=l277 lab=dx}
C {lab_pin.sym} 3380 1520 0 0 {name=l278 lab=di}
C {lab_pin.sym} 3420 1550 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3420 1520 0 0 {name=l280 lab=vss}
T {inverting path} 3380 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1400 0 0 {name=M65 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1430 0 0 {name=l281 lab=dnb}
C {lab_pin.sym} 3780 1400 0 0 {name=l282 lab=dx}
C {lab_pin.sym} 3820 1370 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 3820 1400 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1520 0 0 {name=M66 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1490 0 0 {name=l285 lab=dnb}
C {lab_pin.sym} 3780 1520 0 0 {name=l286 lab=dx}
C {lab_pin.sym} 3820 1550 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 3820 1520 0 0 {name=l288 lab=vss}
T {output driver} 3780 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1400 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1370 0 0 {name=l289 lab=dy}
C {lab_pin.sym} 4180 1400 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 4220 1430 0 0 {name=l291 lab=di}
C {lab_pin.sym} 4220 1400 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1520 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1550 0 0 {name=l293 lab=dy}
C {lab_pin.sym} 4180 1520 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 4220 1490 0 0 {name=l295 lab=di}
C {lab_pin.sym} 4220 1520 0 0 {name=l296 lab=vdd}
T {pass gate matches the inverter path, both sized to settle before the next edge} 4180 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1400 0 0 {name=M69 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 1430 0 0 {name=l297 lab=dn}
C {lab_pin.sym} 4580 1400 0 0 {name=l298 lab=dy}
C {lab_pin.sym} 4620 1370 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 4620 1400 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1520 0 0 {name=M70 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 1490 0 0 {name=l301 lab=dn}
C {lab_pin.sym} 4580 1520 0 0 {name=l302 lab=dy}
C {lab_pin.sym} 4620 1550 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 4620 1520 0 0 {name=l304 lab=vss}
T {output driver} 4580 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1400 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1430 0 0 {name=l305 lab=dy}
C {lab_pin.sym} 4980 1400 0 0 {name=l306 lab=dx}
C {lab_pin.sym} 5020 1370 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 5020 1400 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1520 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 1490 0 0 {name=l309 lab=dy}
C {lab_pin.sym} 4980 1520 0 0 {name=l310 lab=dx}
C {lab_pin.sym} 5020 1550 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 5020 1520 0 0 {name=l312 lab=vss}
T {weak cross-coupling aligns edges} 4980 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1400 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1430 0 0 {name=l313 lab=dx}
C {lab_pin.sym} 5380 1400 0 0 {name=l314 lab=dy}
C {lab_pin.sym} 5420 1370 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 5420 1400 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1520 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1490 0 0 {name=l317 lab=dx}
C {lab_pin.sym} 5380 1520 0 0 {name=l318 lab=dy}
C {lab_pin.sym} 5420 1550 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 5420 1520 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 1400 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 1430 0 0 {name=l321 lab=dn}
C {lab_pin.sym} 5780 1400 0 0 {name=l322 lab=dnb}
C {lab_pin.sym} 5820 1370 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 5820 1400 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1520 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 1490 0 0 {name=l325 lab=dn}
C {lab_pin.sym} 5780 1520 0 0 {name=l326 lab=dnb}
C {lab_pin.sym} 5820 1550 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 5820 1520 0 0 {name=l328 lab=vss}
T {weak cross-coupling at the outputs, skew under 3 ps} 5780 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 1400 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 1430 0 0 {name=l329 lab=dnb}
C {lab_pin.sym} 6180 1400 0 0 {name=l330 lab=dn}
C {lab_pin.sym} 6220 1370 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 6220 1400 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 1520 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1490 0 0 {name=l333 lab=dnb}
C {lab_pin.sym} 6180 1520 0 0 {name=l334 lab=dn}
C {lab_pin.sym} 6220 1550 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 6220 1520 0 0 {name=l336 lab=vss}
T {reset path} -200 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l361 lab=bothb}
C {lab_pin.sym} 180 2800 0 0 {name=l362 lab=ur2}
C {lab_pin.sym} 220 2770 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 220 2800 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2800 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 0 {name=l365 lab=bothb}
C {lab_pin.sym} 300 2800 0 0 {name=l366 lab=dr2}
C {lab_pin.sym} 340 2770 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 340 2800 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2920 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l369 lab=bothb}
C {lab_pin.sym} 180 2920 0 0 {name=l370 lab=ur2}
C {lab_pin.sym} 220 2950 0 0 {name=l371 lab=both_s1}
C {lab_pin.sym} 220 2920 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=M82 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l373 lab=both_s1}
C {lab_pin.sym} 180 3000 0 0 {name=l374 lab=dr2}
C {lab_pin.sym} 220 3030 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 220 3000 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2920 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2890 0 0 {name=l377 lab=bothb}
C {lab_pin.sym} 300 2920 0 0 {name=l378 lab=dr2}
C {lab_pin.sym} 340 2950 0 0 {name=l379 lab=both_s2}
C {lab_pin.sym} 340 2920 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3000 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2970 0 0 {name=l381 lab=both_s2}
C {lab_pin.sym} 300 3000 0 0 {name=l382 lab=ur2}
C {lab_pin.sym} 340 3030 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 340 3000 0 0 {name=l384 lab=vss}
T {stacks mirrored so that both taps see equal loads} 180 3100 0 0 0.2 0.2 {}
T {bothb falls once both flip-flops have fired} 180 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 2840 0 0 {name=R1 w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2810 0 0 {name=l385 lab=bothb}
C {lab_pin.sym} 600 2870 0 0 {name=l386 lab=slowb}
C {sg13g2_pr/cap_cmim.sym} 700 2900 0 0 {name=C0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 2870 0 0 {name=l387 lab=slowb}
C {lab_pin.sym} 700 2930 0 0 {name=l388 lab=vss}
T {R1 about 0.4 k and C0 about 6 fF add a part of the reset delay that spreads less than gate delay over corners. Both are small because the drawn wiring and the faster output chain carry the rest} 580 2720 0 0 0.2 0.2 {}
T {Minimum up and dn pulse 150 to 300 ps at every corner, up to upb and dn to dnb skew under 10 ps} -200 3700 0 0 0.3 0.3 {}
