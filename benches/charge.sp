makfrac aligned charge: the pump's net charge a cycle with ref and div aligned
.include sg13g2_stdcell.spice

* Tolerances of the spur bench's runs in lock
* At the default reltol the charge a cycle moves by tenths of a femtocoulomb.
.option method=gear maxord=2 reltol=1e-5
.param lag = 0

* supply, logic supply, held vcp
vsup vdda 0 {vdd}
vbench vbench 0 {vdd}
vhold vhold 0 0.575

* pump output through an ammeter, filter on the held node
vmeter vcp vhold 0

* reference and divider at 125 MHz, through 50 ohm and kit buffers
vref_src ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 3.9n 8n)
rref_src ref_src ref_in 50
xref_buf ref ref_in vbench 0 sg13g2_buf_2
xref_wire ref 0 cparasitic c=5f
vdiv_src div_src 0 pulse(0 {vdd} {4.95n + lag} 100p 100p 3.9n 8n)
rdiv_src div_src div_in 50
xdiv_buf div div_in vbench 0 sg13g2_buf_2
xdiv_wire div 0 cparasitic c=5f

* detector reset released 3 ns before the first edge
vrst_src rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst_src rst_src rst_in 50
xrst_buf rst rst_in vbench 0 sg13g2_buf_1

* controls: pump and bias on, no preset, nominal trim 7
xtie_high high vbench 0 sg13g2_tiehi
xtie_low low vbench 0 sg13g2_tielo

* detector, pump, filter and bias
xpfd ref div rst up upb dn dnb vdda 0 pfd
xbias high low low iunit ib_cml ib_vco vpre vlo vhi vdda 0 bias
xcp up upb dn dnb high high high low high low vpre iunit vcp vz vdda 0 cp
xlpf vhold vz vctrl high vdda 0 lpf
xwire_up up 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f
xwire_iunit iunit 0 cparasitic c=5f
xwire_vpre vpre 0 cparasitic c=10f

.control
set num_threads=1
* Count six cycles
* They start half a period before the third reference edge after the first.
* Results pass between runs as variables, because each run makes a new plot.
let t_start = 4.95e-9 + 2.5 * 8e-9
let t_stop = t_start + 6 * 8e-9

* check the scale and sign with the divider 1 ns late
alterparam lag = 1n
reset
tran 10p 75n 0 200p
let q = 1
meas tran q integ i(vmeter) from=$&t_start to=$&t_stop
set q_late = "$&q"

* run aligned at vlo, vmid and vhi, named in mV
alterparam lag = 0
reset
foreach level 400 575 750
  let volts = $level / 1000
  alter vhold dc = $&volts
  tran 10p 75n 0 200p
  let q = 1
  let up_top = 0
  let dn_top = 0
  meas tran q integ i(vmeter) from=$&t_start to=$&t_stop
  meas tran up_top max v(up) from=$&t_start to=$&t_stop
  meas tran dn_top max v(dn) from=$&t_start to=$&t_stop
  let half = v(vdda)[0] / 2
  let pulses = (up_top gt half) and (dn_top gt half)
  set q_$level = "$&q"
  set pulses_$level = "$&pulses"
end

* charge a cycle into vcp
let late_charge_fc = 1e15 * $q_late / 6
let charges = vector(3)
let charges[0] = 1e15 * $q_400 / 6
let charges[1] = 1e15 * $q_575 / 6
let charges[2] = 1e15 * $q_750 / 6
let charge_vlo_fc = charges[0]
let charge_vmid_fc = charges[1]
let charge_vhi_fc = charges[2]
let charge_spread_fc = vecmax(charges) - vecmin(charges)

* a run without pulses or a measure must not read as a small charge
let ok = $pulses_400 and $pulses_575 and $pulses_750
if late_charge_fc < 20 or late_charge_fc > 150
  echo "charge with the divider 1 ns late is not one pump pulse of 1 ns"
  let ok = 0
end
if vecmax(abs(charges)) > 100
  echo "an aligned run has no measure of its charge"
  let ok = 0
end
if ok = 0
  echo "aligned runs without both pulses, or a failed measure"
  let charge_vlo_fc = 1000
  let charge_vmid_fc = 1000
  let charge_vhi_fc = 1000
  let charge_spread_fc = 1000
end
print late_charge_fc
print charge_vlo_fc
print charge_vmid_fc
print charge_vhi_fc
print charge_spread_fc
.endc
.end
