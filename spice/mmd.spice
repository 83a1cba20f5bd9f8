* Multi-modulus divider

* Two CML cells on the tank, the converter, then two CMOS cells. Ratio is
* 16 + 8 p3 + 4 p2 + 2 p1 + p0. modin and modout are active low, so the last
* cell's modin is tied to vss to hold it active.
.subckt mmd inp inn p0 p1 p2 p3 rst ibias div vdd vss
xcml1 inp inn p0 mod2 out1p out1n mod1 ibias rst vdd vss mmd_cml23
xcml2 out1p out1n p1 mod3 out2p out2n mod2 ibias rst vdd vss mmd_cml23
xconv out2p out2n vdd clk3 vdd vss cml2cmos
xcmos3 clk3 p2 mod4 rst_cmos out3 mod3 vdd vss mmd_cmos23
xcmos4 out3 p3 vss rst_cmos out4 mod4 vdd vss mmd_cmos23

* Release the CMOS cells about 0.9 ns after the CML cells
* As the CML outputs that the reset holds together part, clk3 can give an early
* edge that the first CMOS cell takes or misses with the tank phase, 4 input
* cycles apart. An RC sets the delay, because over the corners it stays between
* that edge and the first full one, and kit delay cells spread too far.
xrst_res rst rst_slow vss rppd w=0.5e-6 l=28e-6 m=1 b=0 $ 14.4 kohm, length centres the release at fast and slow
xrst_cap rst_slow vss cap_cmim w=6e-6 l=6e-6 m=1 $ 55 fF, so the RC and not the buffer sets the delay
xrst_buf rst_cmos rst_slow vdd vss sg13g2_buf_1 $ 16 reset gates need no more
xwire_rst_cmos rst_cmos vss cparasitic c=5f

* Take div from the last cell's output. Its high time is always 8 input
* cycles and every swallow falls in its low time, so the sync's second rank
* can pass P on at the rising edge, some 8 input cycles before the first
* swallow. The modulator launches on the same edge, and the first rank
* takes its code at the falling edge.
xbuf div out4 vdd vss sg13g2_buf_4
.ends
