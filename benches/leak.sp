makfrac standby leakage onto vctrl
.include sg13g2_stdcell.spice
.include $ROOT/spice/coil.spice

* supply and the held control voltage
vsup vdd 0 {vdd}
vctrl vctrl 0 0.575

* standby: bias on, pump and oscillator off, detector in reset
xdbias bias_en vdd vdd 0 sg13g2_buf_2
xden en 0 vdd 0 sg13g2_buf_2
xdpre pre_en 0 vdd 0 sg13g2_buf_2
xdlo sel_lo 0 vdd 0 sg13g2_buf_2
xdhi sel_hi 0 vdd 0 sg13g2_buf_2
xdup up 0 vdd 0 sg13g2_buf_2
xdupb upb vdd vdd 0 sg13g2_buf_2
xddn dn 0 vdd 0 sg13g2_buf_2
xddnb dnb vdd vdd 0 sg13g2_buf_2
xdosc en_osc 0 vdd 0 sg13g2_buf_2
xdfast fast 0 vdd 0 sg13g2_buf_2
xdwin win_en vdd vdd 0 sg13g2_buf_2
xdc2 c2_on vdd vdd 0 sg13g2_buf_2

* nominal trim 7 and band 8
xdt0 trim0 vdd vdd 0 sg13g2_buf_2
xdt1 trim1 vdd vdd 0 sg13g2_buf_2
xdt2 trim2 vdd vdd 0 sg13g2_buf_2
xdt3 trim3 0 vdd 0 sg13g2_buf_2
xdb0 b0 0 vdd 0 sg13g2_buf_2
xdb1 b1 0 vdd 0 sg13g2_buf_2
xdb2 b2 0 vdd 0 sg13g2_buf_2
xdb3 b3 vdd vdd 0 sg13g2_buf_2

* every block on vctrl
xbias bias_en sel_lo sel_hi iunit ib_cml ib_vco vpre vlo vhi vdd 0 bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 en pre_en vpre iunit vcp vz vdd 0 cp
xlpf vcp vz vctrl c2_on vdd 0 lpf
xvco outp outn vctrl b0 b1 b2 b3 en_osc fast ib_vco vdd 0 vco
xcoil outp outn 0 coil
xvwin vctrl vlo vhi win_en below above vdd 0 vwin
xbelow_load below_n below vdd 0 sg13g2_inv_1
xabove_load above_n above vdd 0 sg13g2_inv_1

.control
* sweep up and down, because each sweep's first point starts from its own operating point
dc vctrl 0.35 0.8 0.225
let rising_na = 1e9 * abs(i(vctrl))
let bias_low = vecmin(v(ib_vco))
dc vctrl 0.8 0.35 -0.225
let falling_na = 1e9 * abs(i(vctrl))
let rising_na = dc1.rising_na
let bias_low = dc1.bias_low
print rising_na falling_na
let vctrl_leak_na = vecmax(rising_na)
if vecmax(falling_na) > vctrl_leak_na
  let vctrl_leak_na = vecmax(falling_na)
end

* a bias that is off holds nothing and must fail the row
if bias_low < 0.3 or vecmin(v(ib_vco)) < 0.3 or length(rising_na) < 3 or length(falling_na) < 3
  echo "bias off or sweep short: ib_vco below 0.3 V"
  let vctrl_leak_na = 1000
end
print vctrl_leak_na
.endc
.end
