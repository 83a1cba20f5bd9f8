v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 140 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 180 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 220 0 0 {name=p3 lab=p}
C {ipin.sym} -200 260 0 0 {name=p4 lab=modin}
C {opin.sym} -200 300 0 0 {name=p5 lab=outp}
C {opin.sym} -200 340 0 0 {name=p6 lab=outn}
C {opin.sym} -200 380 0 0 {name=p7 lab=modout}
C {ipin.sym} -200 420 0 0 {name=p8 lab=ibias}
C {ipin.sym} -200 460 0 0 {name=p9 lab=rst}
C {iopin.sym} -200 500 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 540 0 0 {name=p11 lab=vss}
T {clock coupling and bias} 140 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 130 0 0 {name=l2 sig_type=std_logic lab=ckp}
T {coupling: 0.6 pF, 6x the clock gates} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 100 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 70 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=ckn}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 70 0 0 {name=l5 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 720 130 0 0 {name=l6 sig_type=std_logic lab=vbp}
T {bias: 5 kOhm, corner 50 MHz} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 100 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 70 0 0 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 980 130 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=R3 w=0.5e-6 l=37.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 130 0 0 {name=l10 sig_type=std_logic lab=vbn}
T {divider: 0.67 VDD} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R4 w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 130 0 0 {name=l12 sig_type=std_logic lab=vbp}
T {offset: 25 mV holds the clock low at rest} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=R5 w=0.5e-6 l=75.71e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1760 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2020 100 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 130 0 0 {name=l16 sig_type=std_logic lab=vss}
T {decoupling} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 200 350 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 460 320 0 0 {name=R6 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 290 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 350 0 0 {name=l20 sig_type=std_logic lab=tg}
T {tail gate filter: 20 kOhm} 400 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l21 sig_type=std_logic lab=tg}
C {lab_pin.sym} 720 350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 320 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l23 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 980 350 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 320 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l25 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1240 350 0 0 {name=l26 sig_type=std_logic lab=vss}
T {latch 1} 140 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MT1 l=0.5u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 0 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 180 760 0 0 {name=l32 sig_type=std_logic lab=tg}
C {lab_pin.sym} 220 790 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 760 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tail: 25 units, 500 uA} 140 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=MC1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 440 760 0 0 {name=l36 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 480 790 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 480 760 0 0 {name=l38 sig_type=std_logic lab=vss}
T {track clock} 400 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MK1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l39 sig_type=std_logic lab=h1}
C {lab_pin.sym} 700 760 0 0 {name=l40 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 740 790 0 0 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 740 760 0 0 {name=l42 sig_type=std_logic lab=vss}
T {hold clock} 660 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MD1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l43 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 960 760 0 0 {name=l44 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1000 790 0 0 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1000 760 0 0 {name=l46 sig_type=std_logic lab=vss}
T {track pair: narrow true side lets the forcing win} 920 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 760 0 0 {name=ME1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l47 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1220 760 0 0 {name=l48 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1260 790 0 0 {name=l49 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1260 760 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=MH1 l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l51 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1480 760 0 0 {name=l52 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1520 790 0 0 {name=l53 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1520 760 0 0 {name=l54 sig_type=std_logic lab=vss}
T {hold pair} 1440 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 760 0 0 {name=MG1 l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 730 0 0 {name=l55 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1740 760 0 0 {name=l56 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1780 790 0 0 {name=l57 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1780 760 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 760 0 0 {name=MS1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l59 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 2000 760 0 0 {name=l60 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2040 790 0 0 {name=l61 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 2040 760 0 0 {name=l62 sig_type=std_logic lab=vss}
T {swallow: 3x the true side, so sp wins a tie with q2n} 1960 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MP1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l63 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 180 980 0 0 {name=l64 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 1010 0 0 {name=l65 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 980 0 0 {name=l66 sig_type=std_logic lab=vss}
T {p gates the swallow} 140 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MR1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l67 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 440 980 0 0 {name=l68 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 1010 0 0 {name=l69 sig_type=std_logic lab=a1}
C {lab_pin.sym} 480 980 0 0 {name=l70 sig_type=std_logic lab=vss}
T {reset clears Q1} 400 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 980 0 0 {name=CWsw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l71 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 720 1010 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 980 980 0 0 {name=RA1 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 950 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1010 0 0 {name=l74 sig_type=std_logic lab=q1p}
T {load: 1 kOhm} 920 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 980 0 0 {name=RB1 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 950 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1010 0 0 {name=l76 sig_type=std_logic lab=q1n}
C {sg13g2_pr/cap_cpara.sym} 1500 980 0 0 {name=CW1q1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 950 0 0 {name=l77 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1500 1010 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 980 0 0 {name=CW1q1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l79 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1760 1010 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 980 0 0 {name=CW1t model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2020 950 0 0 {name=l81 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2020 1010 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW1a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l83 sig_type=std_logic lab=a1}
C {lab_pin.sym} 200 1230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1200 0 0 {name=CW1h model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l85 sig_type=std_logic lab=h1}
C {lab_pin.sym} 460 1230 0 0 {name=l86 sig_type=std_logic lab=vss}
T {latch 2} 140 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=MT2 l=0.5u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l87 sig_type=std_logic lab=t2}
C {lab_pin.sym} 180 1420 0 0 {name=l88 sig_type=std_logic lab=tg}
C {lab_pin.sym} 220 1450 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1420 0 0 {name=l90 sig_type=std_logic lab=vss}
T {tail: 25 units, 500 uA} 140 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1420 0 0 {name=MC2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1390 0 0 {name=l91 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 1420 0 0 {name=l92 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 480 1450 0 0 {name=l93 sig_type=std_logic lab=t2}
C {lab_pin.sym} 480 1420 0 0 {name=l94 sig_type=std_logic lab=vss}
T {track clock} 400 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1420 0 0 {name=MK2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l95 sig_type=std_logic lab=h2}
C {lab_pin.sym} 700 1420 0 0 {name=l96 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 740 1450 0 0 {name=l97 sig_type=std_logic lab=t2}
C {lab_pin.sym} 740 1420 0 0 {name=l98 sig_type=std_logic lab=vss}
T {hold clock} 660 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1420 0 0 {name=MD2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 0 {name=l99 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 960 1420 0 0 {name=l100 sig_type=std_logic lab=q1p}
C {lab_pin.sym} 1000 1450 0 0 {name=l101 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1000 1420 0 0 {name=l102 sig_type=std_logic lab=vss}
T {track pair} 920 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1420 0 0 {name=ME2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 0 {name=l103 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1220 1420 0 0 {name=l104 sig_type=std_logic lab=q1n}
C {lab_pin.sym} 1260 1450 0 0 {name=l105 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1260 1420 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=MH2 l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1390 0 0 {name=l107 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1480 1420 0 0 {name=l108 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1520 1450 0 0 {name=l109 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1520 1420 0 0 {name=l110 sig_type=std_logic lab=vss}
T {hold pair} 1440 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1420 0 0 {name=MG2 l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1390 0 0 {name=l111 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1740 1420 0 0 {name=l112 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1780 1450 0 0 {name=l113 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1780 1420 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 1420 0 0 {name=RA2 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1390 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1450 0 0 {name=l116 sig_type=std_logic lab=q2p}
T {load: 1 kOhm} 1960 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1640 0 0 {name=RB2 w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1610 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1670 0 0 {name=l118 sig_type=std_logic lab=q2n}
C {sg13g2_pr/cap_cpara.sym} 460 1640 0 0 {name=CW2q2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 1610 0 0 {name=l119 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 460 1670 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1640 0 0 {name=CW2q2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1610 0 0 {name=l121 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 720 1670 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1640 0 0 {name=CW2t model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 1610 0 0 {name=l123 sig_type=std_logic lab=t2}
C {lab_pin.sym} 980 1670 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1640 0 0 {name=CW2a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 1610 0 0 {name=l125 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1240 1670 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1640 0 0 {name=CW2h model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1610 0 0 {name=l127 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1500 1670 0 0 {name=l128 sig_type=std_logic lab=vss}
T {latch 3} 140 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1860 0 0 {name=MT3 l=0.5u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l129 sig_type=std_logic lab=t3}
C {lab_pin.sym} 180 1860 0 0 {name=l130 sig_type=std_logic lab=tg}
C {lab_pin.sym} 220 1890 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1860 0 0 {name=l132 sig_type=std_logic lab=vss}
T {tail: 20 units, 400 uA} 140 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1860 0 0 {name=MC3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1830 0 0 {name=l133 sig_type=std_logic lab=a3}
C {lab_pin.sym} 440 1860 0 0 {name=l134 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 480 1890 0 0 {name=l135 sig_type=std_logic lab=t3}
C {lab_pin.sym} 480 1860 0 0 {name=l136 sig_type=std_logic lab=vss}
T {track clock} 400 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1860 0 0 {name=MK3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 0 {name=l137 sig_type=std_logic lab=h3}
C {lab_pin.sym} 700 1860 0 0 {name=l138 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 740 1890 0 0 {name=l139 sig_type=std_logic lab=t3}
C {lab_pin.sym} 740 1860 0 0 {name=l140 sig_type=std_logic lab=vss}
T {hold clock} 660 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1860 0 0 {name=MD3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1830 0 0 {name=l141 sig_type=std_logic lab=modout}
C {lab_pin.sym} 960 1860 0 0 {name=l142 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 1000 1890 0 0 {name=l143 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1000 1860 0 0 {name=l144 sig_type=std_logic lab=vss}
T {track pair} 920 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1860 0 0 {name=ME3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1830 0 0 {name=l145 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1220 1860 0 0 {name=l146 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 1260 1890 0 0 {name=l147 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1260 1860 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1860 0 0 {name=MH3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l149 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1480 1860 0 0 {name=l150 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1520 1890 0 0 {name=l151 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1520 1860 0 0 {name=l152 sig_type=std_logic lab=vss}
T {hold pair} 1440 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1860 0 0 {name=MG3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1830 0 0 {name=l153 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1740 1860 0 0 {name=l154 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1780 1890 0 0 {name=l155 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1780 1860 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1860 0 0 {name=MM3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1830 0 0 {name=l157 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2000 1860 0 0 {name=l158 sig_type=std_logic lab=modin}
C {lab_pin.sym} 2040 1890 0 0 {name=l159 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2040 1860 0 0 {name=l160 sig_type=std_logic lab=vss}
T {modin high (idle) clears M, 3x MD3 to win a tie with q2p} 1960 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2080 0 0 {name=RA3 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2050 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2110 0 0 {name=l162 sig_type=std_logic lab=mp}
T {load: 1.25 kOhm} 140 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 2080 0 0 {name=RB3 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 2050 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 2110 0 0 {name=l164 sig_type=std_logic lab=modout}
C {sg13g2_pr/cap_cpara.sym} 720 2080 0 0 {name=CW3mp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 2050 0 0 {name=l165 sig_type=std_logic lab=mp}
C {lab_pin.sym} 720 2110 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 2080 0 0 {name=CW3modout model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l167 sig_type=std_logic lab=modout}
C {lab_pin.sym} 980 2110 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2080 0 0 {name=CW3t model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 2050 0 0 {name=l169 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1240 2110 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2080 0 0 {name=CW3a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2050 0 0 {name=l171 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1500 2110 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 2080 0 0 {name=CW3h model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1760 2050 0 0 {name=l173 sig_type=std_logic lab=h3}
C {lab_pin.sym} 1760 2110 0 0 {name=l174 sig_type=std_logic lab=vss}
T {latch 4} 140 2240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MT4 l=0.5u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 0 {name=l175 sig_type=std_logic lab=t4}
C {lab_pin.sym} 180 2300 0 0 {name=l176 sig_type=std_logic lab=tg}
C {lab_pin.sym} 220 2330 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2300 0 0 {name=l178 sig_type=std_logic lab=vss}
T {tail: 20 units, 400 uA} 140 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2300 0 0 {name=MC4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2270 0 0 {name=l179 sig_type=std_logic lab=a4}
C {lab_pin.sym} 440 2300 0 0 {name=l180 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 480 2330 0 0 {name=l181 sig_type=std_logic lab=t4}
C {lab_pin.sym} 480 2300 0 0 {name=l182 sig_type=std_logic lab=vss}
T {track clock} 400 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MK4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2270 0 0 {name=l183 sig_type=std_logic lab=h4}
C {lab_pin.sym} 700 2300 0 0 {name=l184 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 740 2330 0 0 {name=l185 sig_type=std_logic lab=t4}
C {lab_pin.sym} 740 2300 0 0 {name=l186 sig_type=std_logic lab=vss}
T {hold clock} 660 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2300 0 0 {name=MD4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l187 sig_type=std_logic lab=sn}
C {lab_pin.sym} 960 2300 0 0 {name=l188 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1000 2330 0 0 {name=l189 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1000 2300 0 0 {name=l190 sig_type=std_logic lab=vss}
T {track pair} 920 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2300 0 0 {name=ME4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2270 0 0 {name=l191 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1220 2300 0 0 {name=l192 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1260 2330 0 0 {name=l193 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1260 2300 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=MH4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 0 {name=l195 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1480 2300 0 0 {name=l196 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1520 2330 0 0 {name=l197 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1520 2300 0 0 {name=l198 sig_type=std_logic lab=vss}
T {hold pair} 1440 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2300 0 0 {name=MG4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2270 0 0 {name=l199 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1740 2300 0 0 {name=l200 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 2330 0 0 {name=l201 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1780 2300 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 2300 0 0 {name=RA4 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 2270 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2330 0 0 {name=l204 sig_type=std_logic lab=sp}
T {load: 1.25 kOhm} 1960 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 2520 0 0 {name=RB4 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2490 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2550 0 0 {name=l206 sig_type=std_logic lab=sn}
C {sg13g2_pr/cap_cpara.sym} 460 2520 0 0 {name=CW4sp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 460 2490 0 0 {name=l207 sig_type=std_logic lab=sp}
C {lab_pin.sym} 460 2550 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2520 0 0 {name=CW4sn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 2490 0 0 {name=l209 sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 2550 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 2520 0 0 {name=CW4t model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 980 2490 0 0 {name=l211 sig_type=std_logic lab=t4}
C {lab_pin.sym} 980 2550 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 2520 0 0 {name=CW4a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 2490 0 0 {name=l213 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1240 2550 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2520 0 0 {name=CW4h model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2490 0 0 {name=l215 sig_type=std_logic lab=h4}
C {lab_pin.sym} 1500 2550 0 0 {name=l216 sig_type=std_logic lab=vss}
T {output buffer} 140 2680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2740 0 0 {name=MTB l=0.5u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2710 0 0 {name=l217 sig_type=std_logic lab=tb}
C {lab_pin.sym} 180 2740 0 0 {name=l218 sig_type=std_logic lab=tg}
C {lab_pin.sym} 220 2770 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2740 0 0 {name=l220 sig_type=std_logic lab=vss}
T {tail: 25 units, 0.5 mA} 140 2785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2740 0 0 {name=MBA l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2710 0 0 {name=l221 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 2740 0 0 {name=l222 sig_type=std_logic lab=q2p}
C {lab_pin.sym} 480 2770 0 0 {name=l223 sig_type=std_logic lab=tb}
C {lab_pin.sym} 480 2740 0 0 {name=l224 sig_type=std_logic lab=vss}
T {buffer pair} 400 2785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2740 0 0 {name=MBB l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2710 0 0 {name=l225 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 2740 0 0 {name=l226 sig_type=std_logic lab=q2n}
C {lab_pin.sym} 740 2770 0 0 {name=l227 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 2740 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 980 2740 0 0 {name=RBA w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2710 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2770 0 0 {name=l230 sig_type=std_logic lab=outp}
T {load: 1 kOhm, 0.5 V swing} 920 2785 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 2740 0 0 {name=RBB w=2e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 2710 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2770 0 0 {name=l232 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2740 0 0 {name=MRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l233 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1480 2740 0 0 {name=l234 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 2710 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2740 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {reset inverter} 1440 2785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2740 0 0 {name=MRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2710 0 0 {name=l237 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1740 2740 0 0 {name=l238 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 2770 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2740 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 2740 0 0 {name=MSH l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 2770 0 0 {name=l241 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 2740 0 0 {name=l242 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2040 2710 0 0 {name=l243 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2040 2740 0 0 {name=l244 sig_type=std_logic lab=vdd}
T {shorts the outputs in reset so the next coupling starts centred} 1960 2785 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2960 0 0 {name=CWrstb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 2930 0 0 {name=l245 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 200 2990 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 2960 0 0 {name=CWtb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 2930 0 0 {name=l247 sig_type=std_logic lab=tb}
C {lab_pin.sym} 460 2990 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2960 0 0 {name=CWop model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2930 0 0 {name=l249 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 2990 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 2960 0 0 {name=CWon model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 980 2930 0 0 {name=l251 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 2990 0 0 {name=l252 sig_type=std_logic lab=vss}
