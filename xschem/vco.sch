v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {ipin.sym} -400 320 0 0 {name=p12 lab=fast}
C {ipin.sym} -400 360 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vss}
T {Cross-coupled core} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=192u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pmos pair, 192u: tank common mode about VDD - 0.6 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=192u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=gn1}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {nmos pair, 96u, gates AC-coupled at 0.7 VDD to keep the tail saturated at 1.14 V} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN2 l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=gn2}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CN1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 600 230 0 0 {name=l18 lab=gn1}
T {1.35 pF, about 6x the nmos gate} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CN2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 800 230 0 0 {name=l20 lab=gn2}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RN1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l21 lab=gn1}
C {lab_pin.sym} 1000 230 0 0 {name=l22 lab=vbn}
T {10 kOhm bias feed} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RN2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l23 lab=gn2}
C {lab_pin.sym} 1200 230 0 0 {name=l24 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=1u w=4u ng=1 m=72 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=tg}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {base tail, 72 units (about 1.1 mA at tt, the tail node leaves them near triode): below the current that the regulated swing needs at any corner, l=1u against flicker noise} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFIX model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=outn}
T {1.25 pF across the tank, centres the bands} 540 45 0 0 0.2 0.2 {}
T {Tail gate filter} 0 560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RTF w=0.5e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 0 730 0 0 {name=l32 lab=tg}
T {257 kOhm: with CTF and the tail gates (12 pF in all) a corner near 50 kHz, far below the loop bandwidth} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=CTF model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l33 lab=tg}
C {lab_pin.sym} 200 730 0 0 {name=l34 lab=vss}
T {3.8 pF} 160 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MBYP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 380 700 0 0 {name=l36 lab=fast}
C {lab_pin.sym} 420 730 0 0 {name=l37 lab=tg}
C {lab_pin.sym} 420 700 0 0 {name=l38 lab=vss}
T {bypass for the first 1 us of a cold start; 4u is a few hundred ohms, so the bias current alone sets the charging} 340 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 680 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 580 650 0 0 {name=l40 lab=en}
C {lab_pin.sym} 620 620 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 650 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 580 750 0 0 {name=l44 lab=en}
C {lab_pin.sym} 620 780 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l46 lab=vss}
T {Varactors} 1600 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CSP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 2000 30 0 0 {name=l48 lab=sp}
T {2.4 pF} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CSN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 2200 30 0 0 {name=l50 lab=sn}
C {sg13g2_pr/rppd.sym} 2000 450 0 0 {name=RSP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 420 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 2000 480 0 0 {name=l52 lab=vctrl}
C {sg13g2_pr/rppd.sym} 2200 450 0 0 {name=RSN w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 420 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 2200 480 0 0 {name=l54 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CCP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l56 lab=gp}
T {coupling 2.4 pF, about 10x the varactor} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CCN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1800 30 0 0 {name=l58 lab=gn}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 250 0 0 {name=MV1 l=0.35u w=15u ng=5 m=3 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 1580 250 0 0 {name=l60 lab=gp}
C {lab_pin.sym} 1620 280 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 1620 250 0 0 {name=l62 lab=vss}
T {gate on outp, channel on outn, so each sees the whole differential swing: Kvco 125 MHz/V at 3.2 GHz} 1540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2000 250 0 0 {name=MV2 l=0.35u w=15u ng=5 m=3 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l63 lab=sp}
C {lab_pin.sym} 1980 250 0 0 {name=l64 lab=gn}
C {lab_pin.sym} 2020 280 0 0 {name=l65 lab=sp}
C {lab_pin.sym} 2020 250 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=RGP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 420 0 0 {name=l67 lab=gp}
C {lab_pin.sym} 1600 480 0 0 {name=l68 lab=vg}
T {10 kOhm} 1540 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 450 0 0 {name=RGN w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 420 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 1800 480 0 0 {name=l70 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 2400 450 0 0 {name=CVG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 420 0 0 {name=l71 lab=vg}
C {lab_pin.sym} 2400 480 0 0 {name=l72 lab=vss}
T {0.6 pF} 2340 495 0 0 0.2 0.2 {}
T {Ladder and threshold replica} 1600 560 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1600 700 0 0 {name=RTOP w=0.5e-6 l=6.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 670 0 0 {name=l73 lab=lt}
C {lab_pin.sym} 1600 730 0 0 {name=l74 lab=vbn}
T {ladder, 100 uA: vbn 0.70 VDD} 1540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RMID w=0.5e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 1600 830 0 0 {name=l76 lab=vrep}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RBOT w=0.5e-6 l=14.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l77 lab=vrep}
C {lab_pin.sym} 1600 930 0 0 {name=l78 lab=vss}
T {vrep 0.62 VDD} 1540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 700 0 0 {name=RF w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 670 0 0 {name=l79 lab=rft}
C {lab_pin.sym} 2100 730 0 0 {name=l80 lab=vr}
T {replica feed, about 5 uA} 2040 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MREP l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l81 lab=vr}
C {lab_pin.sym} 2080 900 0 0 {name=l82 lab=vr}
C {lab_pin.sym} 2120 930 0 0 {name=l83 lab=vrep}
C {lab_pin.sym} 2120 900 0 0 {name=l84 lab=vss}
T {same L as the varactor: vg = vrep + Vth tracks the C-V step over temperature} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 600 0 0 {name=MPLAD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1560 600 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1600 630 0 0 {name=l87 lab=lt}
C {lab_pin.sym} 1600 600 0 0 {name=l88 lab=vdd}
T {opens the ladder in standby, so vbn falls and the pairs stop; 8u drops about 10 mV of the 100 uA ladder} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=CVBN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 1800 730 0 0 {name=l90 lab=vss}
T {Standby gate bias} 2600 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 700 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 2580 700 0 0 {name=l302 lab=enb}
C {lab_pin.sym} 2620 730 0 0 {name=l303 lab=rft}
C {lab_pin.sym} 2620 700 0 0 {name=l304 lab=vdd}
T {cuts the replica feed; 1u passes its few uA with under 1 mV} 2540 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MISO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l305 lab=vg}
C {lab_pin.sym} 2780 700 0 0 {name=l306 lab=enb}
C {lab_pin.sym} 2820 730 0 0 {name=l307 lab=vr}
C {lab_pin.sym} 2820 700 0 0 {name=l308 lab=vdd}
T {pmos, because vr sits near VDD; in standby vg is above vr, so its gate at VDD holds it far off; 1u, no DC current} 2740 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MTIE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l309 lab=vg}
C {lab_pin.sym} 2780 900 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 2820 930 0 0 {name=l311 lab=vctrl}
C {lab_pin.sym} 2820 900 0 0 {name=l312 lab=vss}
T {ties the varactor gates to vctrl in standby, so no field across their oxide leaks onto vctrl; 1u, no DC current} 2740 945 0 0 0.2 0.2 {}
T {Bank bit 0} 3000 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CBP0 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 3000 30 0 0 {name=l92 lab=ap0}
T {unit 8.5u, 108 fF: step 33 MHz at 3.2 GHz} 2940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CBN0 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 3200 30 0 0 {name=l94 lab=an0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MS0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l95 lab=ap0}
C {lab_pin.sym} 2980 200 0 0 {name=l96 lab=sw0}
C {lab_pin.sym} 3020 230 0 0 {name=l97 lab=an0}
C {lab_pin.sym} 3020 200 0 0 {name=l98 lab=vss}
T {switch 16u per unit, Q about 20 with every cap in} 2940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MDP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l99 lab=ap0}
C {lab_pin.sym} 3280 200 0 0 {name=l100 lab=sw0}
C {lab_pin.sym} 3320 230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3320 200 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MDN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l103 lab=an0}
C {lab_pin.sym} 3480 200 0 0 {name=l104 lab=sw0}
C {lab_pin.sym} 3520 230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 3520 200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RUP0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l107 lab=ap0}
C {lab_pin.sym} 3000 430 0 0 {name=l108 lab=swb0}
T {off plates held at VDD} 2940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RUN0 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l109 lab=an0}
C {lab_pin.sym} 3200 430 0 0 {name=l110 lab=swb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 0 {name=l111 lab=sw0}
C {lab_pin.sym} 2980 600 0 0 {name=l112 lab=b0}
C {lab_pin.sym} 3020 570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3020 600 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l115 lab=sw0}
C {lab_pin.sym} 2980 700 0 0 {name=l116 lab=b0}
C {lab_pin.sym} 3020 730 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 600 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 630 0 0 {name=l119 lab=swb0}
C {lab_pin.sym} 3280 600 0 0 {name=l120 lab=sw0}
C {lab_pin.sym} 3320 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3320 600 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 0 {name=l123 lab=swb0}
C {lab_pin.sym} 3280 700 0 0 {name=l124 lab=sw0}
C {lab_pin.sym} 3320 730 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3320 700 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 400 0 0 {name=CWA0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 370 0 0 {name=l127 lab=ap0}
C {lab_pin.sym} 3500 430 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 400 0 0 {name=CWB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3700 370 0 0 {name=l129 lab=an0}
C {lab_pin.sym} 3700 430 0 0 {name=l130 lab=vss}
T {Bank bit 1} 3900 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=CBP1 model=cap_cmim w=8.5e-6 l=8.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 3900 30 0 0 {name=l132 lab=ap1}
C {sg13g2_pr/cap_cmim.sym} 4100 0 0 0 {name=CBN1 model=cap_cmim w=8.5e-6 l=8.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 4100 30 0 0 {name=l134 lab=an1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MS1 l=0.13u w=16u ng=8 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l135 lab=ap1}
C {lab_pin.sym} 3880 200 0 0 {name=l136 lab=sw1}
C {lab_pin.sym} 3920 230 0 0 {name=l137 lab=an1}
C {lab_pin.sym} 3920 200 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MDP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=l139 lab=ap1}
C {lab_pin.sym} 4180 200 0 0 {name=l140 lab=sw1}
C {lab_pin.sym} 4220 230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 4220 200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 200 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l143 lab=an1}
C {lab_pin.sym} 4380 200 0 0 {name=l144 lab=sw1}
C {lab_pin.sym} 4420 230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 4420 200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/rppd.sym} 3900 400 0 0 {name=RUP1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 370 0 0 {name=l147 lab=ap1}
C {lab_pin.sym} 3900 430 0 0 {name=l148 lab=swb1}
C {sg13g2_pr/rppd.sym} 4100 400 0 0 {name=RUN1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 370 0 0 {name=l149 lab=an1}
C {lab_pin.sym} 4100 430 0 0 {name=l150 lab=swb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 600 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 630 0 0 {name=l151 lab=sw1}
C {lab_pin.sym} 3880 600 0 0 {name=l152 lab=b1}
C {lab_pin.sym} 3920 570 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 3920 600 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 670 0 0 {name=l155 lab=sw1}
C {lab_pin.sym} 3880 700 0 0 {name=l156 lab=b1}
C {lab_pin.sym} 3920 730 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3920 700 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 630 0 0 {name=l159 lab=swb1}
C {lab_pin.sym} 4180 600 0 0 {name=l160 lab=sw1}
C {lab_pin.sym} 4220 570 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 4220 600 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l163 lab=swb1}
C {lab_pin.sym} 4180 700 0 0 {name=l164 lab=sw1}
C {lab_pin.sym} 4220 730 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 4220 700 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4400 400 0 0 {name=CWA1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4400 370 0 0 {name=l167 lab=ap1}
C {lab_pin.sym} 4400 430 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4600 400 0 0 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 370 0 0 {name=l169 lab=an1}
C {lab_pin.sym} 4600 430 0 0 {name=l170 lab=vss}
T {Bank bit 2} 4800 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CBP2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l171 lab=outp}
C {lab_pin.sym} 4800 30 0 0 {name=l172 lab=ap2}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=CBN2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=l173 lab=outn}
C {lab_pin.sym} 5000 30 0 0 {name=l174 lab=an2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 200 0 0 {name=MS2 l=0.13u w=16u ng=8 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=l175 lab=ap2}
C {lab_pin.sym} 4780 200 0 0 {name=l176 lab=sw2}
C {lab_pin.sym} 4820 230 0 0 {name=l177 lab=an2}
C {lab_pin.sym} 4820 200 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 200 0 0 {name=MDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 170 0 0 {name=l179 lab=ap2}
C {lab_pin.sym} 5080 200 0 0 {name=l180 lab=sw2}
C {lab_pin.sym} 5120 230 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 5120 200 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 200 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 170 0 0 {name=l183 lab=an2}
C {lab_pin.sym} 5280 200 0 0 {name=l184 lab=sw2}
C {lab_pin.sym} 5320 230 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 5320 200 0 0 {name=l186 lab=vss}
C {sg13g2_pr/rppd.sym} 4800 400 0 0 {name=RUP2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 370 0 0 {name=l187 lab=ap2}
C {lab_pin.sym} 4800 430 0 0 {name=l188 lab=swb2}
C {sg13g2_pr/rppd.sym} 5000 400 0 0 {name=RUN2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 370 0 0 {name=l189 lab=an2}
C {lab_pin.sym} 5000 430 0 0 {name=l190 lab=swb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 600 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 630 0 0 {name=l191 lab=sw2}
C {lab_pin.sym} 4780 600 0 0 {name=l192 lab=b2}
C {lab_pin.sym} 4820 570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 4820 600 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 700 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l195 lab=sw2}
C {lab_pin.sym} 4780 700 0 0 {name=l196 lab=b2}
C {lab_pin.sym} 4820 730 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 4820 700 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 600 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 630 0 0 {name=l199 lab=swb2}
C {lab_pin.sym} 5080 600 0 0 {name=l200 lab=sw2}
C {lab_pin.sym} 5120 570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 5120 600 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 700 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 670 0 0 {name=l203 lab=swb2}
C {lab_pin.sym} 5080 700 0 0 {name=l204 lab=sw2}
C {lab_pin.sym} 5120 730 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 5120 700 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5300 400 0 0 {name=CWA2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5300 370 0 0 {name=l207 lab=ap2}
C {lab_pin.sym} 5300 430 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5500 400 0 0 {name=CWB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5500 370 0 0 {name=l209 lab=an2}
C {lab_pin.sym} 5500 430 0 0 {name=l210 lab=vss}
T {Bank bit 3} 5700 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 5700 0 0 0 {name=CBP3 model=cap_cmim w=8.5e-6 l=8.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 0 {name=l211 lab=outp}
C {lab_pin.sym} 5700 30 0 0 {name=l212 lab=ap3}
C {sg13g2_pr/cap_cmim.sym} 5900 0 0 0 {name=CBN3 model=cap_cmim w=8.5e-6 l=8.5e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 5900 -30 0 0 {name=l213 lab=outn}
C {lab_pin.sym} 5900 30 0 0 {name=l214 lab=an3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 200 0 0 {name=MS3 l=0.13u w=16u ng=8 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 170 0 0 {name=l215 lab=ap3}
C {lab_pin.sym} 5680 200 0 0 {name=l216 lab=sw3}
C {lab_pin.sym} 5720 230 0 0 {name=l217 lab=an3}
C {lab_pin.sym} 5720 200 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 200 0 0 {name=MDP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 170 0 0 {name=l219 lab=ap3}
C {lab_pin.sym} 5980 200 0 0 {name=l220 lab=sw3}
C {lab_pin.sym} 6020 230 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 6020 200 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 200 0 0 {name=MDN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 170 0 0 {name=l223 lab=an3}
C {lab_pin.sym} 6180 200 0 0 {name=l224 lab=sw3}
C {lab_pin.sym} 6220 230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 6220 200 0 0 {name=l226 lab=vss}
C {sg13g2_pr/rppd.sym} 5700 400 0 0 {name=RUP3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 370 0 0 {name=l227 lab=ap3}
C {lab_pin.sym} 5700 430 0 0 {name=l228 lab=swb3}
C {sg13g2_pr/rppd.sym} 5900 400 0 0 {name=RUN3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5900 370 0 0 {name=l229 lab=an3}
C {lab_pin.sym} 5900 430 0 0 {name=l230 lab=swb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 600 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 630 0 0 {name=l231 lab=sw3}
C {lab_pin.sym} 5680 600 0 0 {name=l232 lab=b3}
C {lab_pin.sym} 5720 570 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 5720 600 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 700 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 670 0 0 {name=l235 lab=sw3}
C {lab_pin.sym} 5680 700 0 0 {name=l236 lab=b3}
C {lab_pin.sym} 5720 730 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 5720 700 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 600 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 630 0 0 {name=l239 lab=swb3}
C {lab_pin.sym} 5980 600 0 0 {name=l240 lab=sw3}
C {lab_pin.sym} 6020 570 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 6020 600 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 700 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 670 0 0 {name=l243 lab=swb3}
C {lab_pin.sym} 5980 700 0 0 {name=l244 lab=sw3}
C {lab_pin.sym} 6020 730 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 6020 700 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6200 400 0 0 {name=CWA3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6200 370 0 0 {name=l247 lab=ap3}
C {lab_pin.sym} 6200 430 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6400 400 0 0 {name=CWB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 6400 370 0 0 {name=l249 lab=an3}
C {lab_pin.sym} 6400 430 0 0 {name=l250 lab=vss}
T {Wire loads} 0 960 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l251 lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l253 lab=outn}
C {lab_pin.sym} 120 1130 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1070 0 0 {name=l255 lab=tail}
C {lab_pin.sym} 240 1130 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1100 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l257 lab=tg}
C {lab_pin.sym} 360 1130 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1100 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l259 lab=gn1}
C {lab_pin.sym} 480 1130 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l261 lab=gn2}
C {lab_pin.sym} 600 1130 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1100 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l263 lab=sp}
C {lab_pin.sym} 720 1130 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1100 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l265 lab=sn}
C {lab_pin.sym} 840 1130 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1100 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l267 lab=vbn}
C {lab_pin.sym} 960 1130 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1100 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 0 {name=l269 lab=gp}
C {lab_pin.sym} 1080 1130 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l271 lab=gn}
C {lab_pin.sym} 1200 1130 0 0 {name=l272 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1100 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l273 lab=vg}
C {lab_pin.sym} 1320 1130 0 0 {name=l274 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1100 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 0 {name=l275 lab=vrep}
C {lab_pin.sym} 1440 1130 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1100 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1070 0 0 {name=l313 lab=vr}
C {lab_pin.sym} 1560 1130 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1100 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 0 {name=l315 lab=ibias}
C {lab_pin.sym} 1680 1130 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l317 lab=lt}
C {lab_pin.sym} 1800 1130 0 0 {name=l318 lab=vss}
T {Amplitude regulation} 0 1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MTR l=1u w=4u ng=1 m=300 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l319 lab=tail}
C {lab_pin.sym} -20 1400 0 0 {name=l320 lab=vreg}
C {lab_pin.sym} 20 1430 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l322 lab=vss}
T {regulated tail, 300 units: reaches the target swing at 125 C and 1.14 V} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=CREG model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l323 lab=vreg}
C {lab_pin.sym} 300 1430 0 0 {name=l324 lab=vss}
T {9.6 pF: loop near 100 kHz, well below the PLL bandwidth} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MPRE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l325 lab=vp}
C {lab_pin.sym} 580 1400 0 0 {name=l326 lab=fast}
C {lab_pin.sym} 620 1430 0 1 {name=l327 lab=vreg}
C {lab_pin.sym} 620 1400 0 1 {name=l328 lab=vss}
T {connects vreg to its preset diode during the cold-start bypass} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CDP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l329 lab=outp}
C {lab_pin.sym} 900 1430 0 0 {name=l330 lab=dp}
T {75 fF: 5 % of the swing lost, small load on the tank} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CDN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l331 lab=outn}
C {lab_pin.sym} 1200 1430 0 0 {name=l332 lab=dn}
T {same} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RDP w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l333 lab=dp}
C {lab_pin.sym} 1500 1430 0 0 {name=l334 lab=vb}
T {100 kOhm: 7 ns with the coupling cap} 1540 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=RDN w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l335 lab=dn}
C {lab_pin.sym} 1800 1430 0 0 {name=l336 lab=vb}
T {same} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=RVB1 w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1370 0 0 {name=l337 lab=lt}
C {lab_pin.sym} 2100 1430 0 0 {name=l338 lab=vb}
T {vb 0.6 VDD, 5 uA: keeps the detector sinks saturated} 2140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RVB2 w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l339 lab=vb}
C {lab_pin.sym} 2400 1430 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1400 0 0 {name=CVB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=l341 lab=vb}
C {lab_pin.sym} 2700 1430 0 0 {name=l342 lab=vss}
T {Peak detector and reference} 0 1800 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l344 lab=dp}
C {lab_pin.sym} 20 1950 0 1 {name=l345 lab=pkh}
C {lab_pin.sym} 20 1920 0 1 {name=l346 lab=vss}
T {follower, short L to follow the peaks} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 280 1920 0 0 {name=l348 lab=dn}
C {lab_pin.sym} 320 1950 0 1 {name=l349 lab=pkh}
C {lab_pin.sym} 320 1920 0 1 {name=l350 lab=vss}
T {same} 340 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1920 0 0 {name=CPK model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1890 0 0 {name=l351 lab=pkh}
C {lab_pin.sym} 600 1950 0 0 {name=l352 lab=vss}
T {0.6 pF hold, ripple under 5 mV} 640 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1920 0 0 {name=RREF w=0.5e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1890 0 0 {name=l353 lab=pkh}
C {lab_pin.sym} 900 1950 0 0 {name=l354 lab=pkm}
T {reference: two thirds on rppd} 940 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1920 0 0 {name=RREFH w=0.5e-6 l=1.44e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1890 0 0 {name=l355 lab=pkm}
C {lab_pin.sym} 1200 1950 0 0 {name=l356 lab=pkl}
T {one third on rhigh, whose falling R cancels the detector's loss with temperature} 1240 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1920 0 0 {name=MDS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 1 {name=l357 lab=pkl}
C {lab_pin.sym} 1480 1920 0 0 {name=l358 lab=ibias}
C {lab_pin.sym} 1520 1950 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1520 1920 0 1 {name=l360 lab=vss}
T {one tail unit, like the bias diode: the reference is a Vr-derived current on R} 1540 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1920 0 0 {name=MDR l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 1780 1920 0 0 {name=l362 lab=vb}
C {lab_pin.sym} 1820 1950 0 1 {name=l363 lab=scm}
C {lab_pin.sym} 1820 1920 0 1 {name=l364 lab=vss}
T {replica of both followers at the gate bias} 1840 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1920 0 0 {name=MDRS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 1 {name=l365 lab=scm}
C {lab_pin.sym} 2080 1920 0 0 {name=l366 lab=ibias}
C {lab_pin.sym} 2120 1950 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2120 1920 0 1 {name=l368 lab=vss}
T {one tail unit} 2140 1960 0 0 0.2 0.2 {}
T {Regulation amplifier} 0 2320 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MNBV l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l369 lab=pbv}
C {lab_pin.sym} -20 2440 0 0 {name=l370 lab=ibias}
C {lab_pin.sym} 20 2470 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 20 2440 0 1 {name=l372 lab=vss}
T {one tail unit} 40 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2440 0 0 {name=MPBV l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2410 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 280 2440 0 0 {name=l374 lab=pbv}
C {lab_pin.sym} 320 2470 0 1 {name=l375 lab=pbv}
C {lab_pin.sym} 320 2440 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2440 0 0 {name=MAT l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2410 0 1 {name=l377 lab=A_s}
C {lab_pin.sym} 580 2440 0 0 {name=l378 lab=pbv}
C {lab_pin.sym} 620 2470 0 1 {name=l379 lab=A_t}
C {lab_pin.sym} 620 2440 0 1 {name=l380 lab=vdd}
T {about 0.6 uA tail sets the loop gain} 640 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2440 0 0 {name=MATEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2410 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 880 2440 0 0 {name=l382 lab=enb}
C {lab_pin.sym} 920 2470 0 1 {name=l383 lab=A_s}
C {lab_pin.sym} 920 2440 0 1 {name=l384 lab=vdd}
T {opens the tail with en low, so vreg holds in standby} 940 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2440 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2410 0 1 {name=l385 lab=A_t}
C {lab_pin.sym} 1180 2440 0 0 {name=l386 lab=scm}
C {lab_pin.sym} 1220 2470 0 1 {name=l387 lab=A_d1}
C {lab_pin.sym} 1220 2440 0 1 {name=l388 lab=A_t}
T {p pair in own well, inputs near 0.3 V} 1240 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2440 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2410 0 1 {name=l389 lab=A_t}
C {lab_pin.sym} 1480 2440 0 0 {name=l390 lab=pkl}
C {lab_pin.sym} 1520 2470 0 1 {name=l391 lab=vreg}
C {lab_pin.sym} 1520 2440 0 1 {name=l392 lab=A_t}
T {same} 1540 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2440 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2410 0 1 {name=l393 lab=A_d1}
C {lab_pin.sym} 1780 2440 0 0 {name=l394 lab=A_d1}
C {lab_pin.sym} 1820 2470 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 1820 2440 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2440 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 1 {name=l397 lab=vreg}
C {lab_pin.sym} 2080 2440 0 0 {name=l398 lab=A_d1}
C {lab_pin.sym} 2120 2470 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 2120 2440 0 1 {name=l400 lab=vss}
T {Regulation wire loads} 0 2840 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 2960 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2930 0 0 {name=l401 lab=vreg}
C {lab_pin.sym} 0 2990 0 0 {name=l402 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2960 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2930 0 0 {name=l403 lab=pkh}
C {lab_pin.sym} 300 2990 0 0 {name=l404 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2960 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2930 0 0 {name=l405 lab=pkl}
C {lab_pin.sym} 600 2990 0 0 {name=l406 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2960 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2930 0 0 {name=l407 lab=scm}
C {lab_pin.sym} 900 2990 0 0 {name=l408 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2960 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2930 0 0 {name=l409 lab=dp}
C {lab_pin.sym} 1200 2990 0 0 {name=l410 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2960 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 2930 0 0 {name=l411 lab=dn}
C {lab_pin.sym} 1500 2990 0 0 {name=l412 lab=vss}
T {Regulation preset} 0 2580 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l414 lab=pbv}
C {lab_pin.sym} 20 2730 0 1 {name=l415 lab=vp}
C {lab_pin.sym} 20 2700 0 1 {name=l416 lab=vdd}
T {20 uA, so the preset charges CREG without loading ibias} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MPD l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l417 lab=vp}
C {lab_pin.sym} 280 2700 0 0 {name=l418 lab=vp}
C {lab_pin.sym} 320 2730 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 320 2700 0 1 {name=l420 lab=vss}
T {two tail units: MTR starts near 10 uA a unit, 4 mA with the base tail} 340 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 2670 0 0 {name=l421 lab=vp}
C {lab_pin.sym} 600 2730 0 0 {name=l422 lab=vss}
