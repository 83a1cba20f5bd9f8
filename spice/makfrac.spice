* makfrac synthesizer

* Needs the leaf netlists, spice/mmd.spice and spice/coil.spice.
* vdda feeds the loop core (pfd, cp, bias, vco) and vdd the dividers and the
* output stage, so that each can be measured.

.subckt makfrac ref fclk div d0 d1 d2 d3 trim0 trim1 trim2 trim3 b0 b1 b2 b3
+ en_bias en_pump en_osc fast_osc en_out pre_en c2_on sel_lo sel_hi rst_div rst_pfd
+ vctrl vlo vhi below above en_win vdda vdd vss

* Detector, pump and filter
xpfd ref div rst_pfd up upb dn dnb vdda vss pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 en_pump pre_en vpre iunit vcp vz vdda vss cp
xlpf vcp vz vctrl c2_on vdda vss lpf
xwire_up up vss cparasitic c=5f
xwire_upb upb vss cparasitic c=5f
xwire_dn dn vss cparasitic c=5f
xwire_dnb dnb vss cparasitic c=5f
xwire_vctrl vctrl vss cparasitic c=10f

* Bias
xbias en_bias sel_lo sel_hi iunit ib_cml ib_vco vpre vlo vhi vdda vss bias
xwire_ib_cml ib_cml vss cparasitic c=10f
xwire_ib_vco ib_vco vss cparasitic c=5f

* vctrl window comparators, flags to the logic
xvwin vctrl vlo vhi en_win below above vdda vss vwin
xwire_below below vss cparasitic c=10f
xwire_above above vss cparasitic c=10f

* Oscillator and coil
xvco outp outn vctrl b0 b1 b2 b3 en_osc fast_osc ib_vco vdda vss vco
xcoil outp outn vss coil
xwire_outp outp vss cparasitic c=10f
xwire_outn outn vss cparasitic c=10f

* Feedback divider and synchronizer
xmmd outp outn q0 q1 q2 q3 rst_div ib_cml div vdd vss mmd
xsync div rst_div d0 d1 d2 d3 q0 q1 q2 q3 vdd vss sync
xwire_div div vss cparasitic c=10f
xwire_q0 q0 vss cparasitic c=3f
xwire_q1 q1 vss cparasitic c=3f
xwire_q2 q2 vss cparasitic c=3f
xwire_q3 q3 vss cparasitic c=3f

* Output divider and converters
* The Q converter is a dummy load until the quadrature output exists.
xdiv2 outp outn ip in qp qn ib_cml en_out vdd vss div2_cml
xout_i ip in en_out fclk vdd vss cml2cmos
xout_q qp qn en_out qdummy vdd vss cml2cmos
xwire_qdummy qdummy vss cparasitic c=5f
.ends makfrac
