MASH 1-1-1 modulator in d_cosim between kit cells

* Models and cells
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.param vsupply=1.2
.option method=trap
.temp 27

Vdd vdd 0 {vsupply}

* Divider clock, 125 MHz with 100 ps edges
* Rising edges sit at 4 ns + 8 ns k, so the controls below change on the
* falling edges, half a cycle away from every rising edge.
Vclk clk_source 0 pulse(0 {vsupply} 4n 100p 100p 3.9n 8n)
Rclk clk_source clk_in 50
Xclk clk_div clk_in vdd 0 sg13g2_buf_1
XCclk clk_div 0 cparasitic c=5f

* Controls
* Hold for three edges, force_p (P = 0) for two, reset for one.
Vrst rst_source 0 pwl(0 0 256n 0 256.1n {vsupply} 264n {vsupply} 264.1n 0)
Vhold hold_source 0 pwl(0 0 120n 0 120.1n {vsupply} 144n {vsupply} 144.1n 0)
Vforce force_source 0 pwl(0 0 200n 0 200.1n {vsupply} 216n {vsupply} 216.1n 0)
Rrst rst_source rst_in 50
Rhold hold_source hold_in 50
Rforce force_source force_in 50
Xrst rst rst_in vdd 0 sg13g2_buf_1
Xhold hold hold_in vdd 0 sg13g2_buf_1
Xforce force_p force_in vdd 0 sg13g2_buf_1
XCrst rst 0 cparasitic c=5f
XChold hold 0 cparasitic c=5f
XCforce force_p 0 cparasitic c=5f

* Modulator
* The shell resets the modulator and clocks it 20 times in the first 42 ps,
* so that P follows the sequence from the first edge of clk_div.
* A single threshold keeps the bridge from passing an unknown state, which
* Verilog would take as a second rising edge of clk_div.
Aadc [rst hold force_p clk_div] [d_rst d_hold d_force d_clk] cosim_in
.model cosim_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
Amash [d_rst d_hold d_force d_clk] [d_p3 d_p2 d_p1 d_p0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash111.vvp" "+k=25" "+f=10066330" "+warmup=20"] delay=10p
Adac [d_p3 d_p2 d_p1 d_p0] [p3 p2 p1 p0] cosim_out
.model cosim_out dac_bridge out_low=0 out_high={vsupply} out_undef=0.6 t_rise=50p t_fall=50p

* Modulus outputs into kit cells
Xp3 pb3 p3 vdd 0 sg13g2_buf_1
Xp2 pb2 p2 vdd 0 sg13g2_buf_1
Xp1 pb1 p1 vdd 0 sg13g2_buf_1
Xp0 pb0 p0 vdd 0 sg13g2_buf_1
XCp3 pb3 0 cparasitic c=5f
XCp2 pb2 0 cparasitic c=5f
XCp1 pb1 0 cparasitic c=5f
XCp0 pb0 0 cparasitic c=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 330n 0 20p
wrdata mash_cosim.txt v(clk_div) v(rst) v(hold) v(force_p) v(pb3) v(pb2) v(pb1) v(pb0)
.endc

.end
