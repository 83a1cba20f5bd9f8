* Multi-modulus divider

* Two CML cells on the tank, the converter, then two CMOS cells. Ratio is
* 16 + 8 p3 + 4 p2 + 2 p1 + p0. modin and modout are active low, so the last
* cell's modin is tied to vss to hold it active.
.subckt mmd inp inn p0 p1 p2 p3 rst ibias div vdd vss
xcml1 inp inn p0 mod2 out1p out1n mod1 ibias rst vdd vss mmd_cml23
xcml2 out1p out1n p1 mod3 out2p out2n mod2 ibias rst vdd vss mmd_cml23
xconv out2p out2n vdd clk3 vdd vss cml2cmos
xcmos3 clk3 p2 mod4 rst out3 mod3 vdd vss mmd_cmos23
xcmos4 out3 p3 vss rst out4 mod4 vdd vss mmd_cmos23

* Take div from the last cell's output. Its high time is always 8 input
* cycles and every swallow falls in its low time, so the sync's second rank
* can pass P on at the rising edge, some 8 input cycles before the first
* swallow. The modulator launches on the same edge, and the first rank
* takes its code at the falling edge.
xbuf div out4 vdd vss sg13g2_buf_4
.ends
