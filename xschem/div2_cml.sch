v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {opin.sym} -200 180 0 0 {name=p3 lab=ip}
C {opin.sym} -200 220 0 0 {name=p4 lab=in}
C {opin.sym} -200 260 0 0 {name=p5 lab=qp}
C {opin.sym} -200 300 0 0 {name=p6 lab=qn}
C {ipin.sym} -200 340 0 0 {name=p7 lab=ibias}
C {ipin.sym} -200 380 0 0 {name=p8 lab=en}
C {iopin.sym} -200 420 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 460 0 0 {name=p10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=ckp}
T {coupling: 290 fF, 8x the clock gates} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 720 130 0 0 {name=l6 sig_type=std_logic lab=vbc}
T {clock bias: 10 kOhm, corner 50 MHz} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 100 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 70 0 0 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 980 130 0 0 {name=l8 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R3 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 130 0 0 {name=l10 sig_type=std_logic lab=vbc}
T {divider: vbc = 0.67 VDD keeps the tail saturated} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R4 w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l11 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1500 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 100 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1760 130 0 0 {name=l14 sig_type=std_logic lab=vss}
T {decoupling} 1700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 100 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l15 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2020 130 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 200 350 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 320 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 290 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {enable inverter} 400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 320 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 350 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 320 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 350 0 0 {name=l29 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1000 320 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pass ibias while en is high} 920 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 320 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l31 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1220 320 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 350 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 320 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tails off while en is low} 1180 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 320 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l35 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1500 350 0 0 {name=l36 sig_type=std_logic lab=vss}
T {holds tg against tail Cgd kicks} 1440 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 320 0 0 {name=M5 l=0.5u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l37 sig_type=std_logic lab=tm}
C {lab_pin.sym} 1740 320 0 0 {name=l38 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1780 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {master tail: 25 units, 0.5 mA} 1700 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 320 0 0 {name=M6 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l41 sig_type=std_logic lab=km}
C {lab_pin.sym} 2000 320 0 0 {name=l42 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 2040 350 0 0 {name=l43 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2040 320 0 0 {name=l44 sig_type=std_logic lab=vss}
T {clock pair} 1960 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l45 sig_type=std_logic lab=hm}
C {lab_pin.sym} 180 540 0 0 {name=l46 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=tm}
C {lab_pin.sym} 220 540 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l49 sig_type=std_logic lab=qn}
C {lab_pin.sym} 440 540 0 0 {name=l50 sig_type=std_logic lab=in}
C {lab_pin.sym} 480 570 0 0 {name=l51 sig_type=std_logic lab=km}
C {lab_pin.sym} 480 540 0 0 {name=l52 sig_type=std_logic lab=vss}
T {track pair} 400 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M9 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l53 sig_type=std_logic lab=qp}
C {lab_pin.sym} 700 540 0 0 {name=l54 sig_type=std_logic lab=ip}
C {lab_pin.sym} 740 570 0 0 {name=l55 sig_type=std_logic lab=km}
C {lab_pin.sym} 740 540 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 540 0 0 {name=M10 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l57 sig_type=std_logic lab=qn}
C {lab_pin.sym} 960 540 0 0 {name=l58 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1000 570 0 0 {name=l59 sig_type=std_logic lab=hm}
C {lab_pin.sym} 1000 540 0 0 {name=l60 sig_type=std_logic lab=vss}
T {hold pair: gm R near 2 at slow} 920 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=M11 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 0 {name=l61 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1220 540 0 0 {name=l62 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1260 570 0 0 {name=l63 sig_type=std_logic lab=hm}
C {lab_pin.sym} 1260 540 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 540 0 0 {name=R5 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 510 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 570 0 0 {name=l66 sig_type=std_logic lab=qp}
T {load: 1 kOhm, 0.5 V swing} 1440 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 540 0 0 {name=R6 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 510 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 570 0 0 {name=l68 sig_type=std_logic lab=qn}
C {sg13g2_pr/cap_cpara.sym} 2020 540 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l69 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2020 570 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 760 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 730 0 0 {name=l71 sig_type=std_logic lab=km}
C {lab_pin.sym} 200 790 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 760 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 730 0 0 {name=l73 sig_type=std_logic lab=hm}
C {lab_pin.sym} 460 790 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 760 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l75 sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 790 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 760 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 730 0 0 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 980 790 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 760 0 0 {name=M12 l=0.5u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l79 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1220 760 0 0 {name=l80 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1260 790 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 760 0 0 {name=l82 sig_type=std_logic lab=vss}
T {slave tail: 25 units, 0.5 mA} 1180 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=M13 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l83 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1480 760 0 0 {name=l84 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1520 790 0 0 {name=l85 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1520 760 0 0 {name=l86 sig_type=std_logic lab=vss}
T {clock pair} 1440 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 760 0 0 {name=M14 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 730 0 0 {name=l87 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1740 760 0 0 {name=l88 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1780 790 0 0 {name=l89 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1780 760 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 760 0 0 {name=M15 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l91 sig_type=std_logic lab=in}
C {lab_pin.sym} 2000 760 0 0 {name=l92 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2040 790 0 0 {name=l93 sig_type=std_logic lab=ks}
C {lab_pin.sym} 2040 760 0 0 {name=l94 sig_type=std_logic lab=vss}
T {track pair} 1960 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=M16 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l95 sig_type=std_logic lab=ip}
C {lab_pin.sym} 180 980 0 0 {name=l96 sig_type=std_logic lab=qn}
C {lab_pin.sym} 220 1010 0 0 {name=l97 sig_type=std_logic lab=ks}
C {lab_pin.sym} 220 980 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=M17 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l99 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 980 0 0 {name=l100 sig_type=std_logic lab=ip}
C {lab_pin.sym} 480 1010 0 0 {name=l101 sig_type=std_logic lab=hs}
C {lab_pin.sym} 480 980 0 0 {name=l102 sig_type=std_logic lab=vss}
T {hold pair: gm R near 2 at slow} 400 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 980 0 0 {name=M18 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 950 0 0 {name=l103 sig_type=std_logic lab=ip}
C {lab_pin.sym} 700 980 0 0 {name=l104 sig_type=std_logic lab=in}
C {lab_pin.sym} 740 1010 0 0 {name=l105 sig_type=std_logic lab=hs}
C {lab_pin.sym} 740 980 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 980 980 0 0 {name=R7 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 950 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1010 0 0 {name=l108 sig_type=std_logic lab=ip}
T {load: 1 kOhm, 0.5 V swing} 920 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 980 0 0 {name=R8 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 950 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1010 0 0 {name=l110 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cpara.sym} 1500 980 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 950 0 0 {name=l111 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1500 1010 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 980 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l113 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1760 1010 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 980 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 950 0 0 {name=l115 sig_type=std_logic lab=hs}
C {lab_pin.sym} 2020 1010 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l117 sig_type=std_logic lab=ip}
C {lab_pin.sym} 200 1230 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1200 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l119 sig_type=std_logic lab=in}
C {lab_pin.sym} 460 1230 0 0 {name=l120 sig_type=std_logic lab=vss}
