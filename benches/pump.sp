makfrac pump bench: up and down currents over vcp
.include sg13g2_stdcell.spice

* supply, held control voltage
vsup vdd 0 {vdd}
vcp vcp 0 0.6

* logic levels that follow the supply
vupsel upsel 0 1
vdnsel dnsel 0 0
bup upin 0 v = v(vdd) * v(upsel)
bupb upbin 0 v = v(vdd) * (1 - v(upsel))
bdn dnin 0 v = v(vdd) * v(dnsel)
bdnb dnbin 0 v = v(vdd) * (1 - v(dnsel))

* kit cells drive every control input
xdup up upin vdd 0 sg13g2_buf_2
xdupb upb upbin vdd 0 sg13g2_buf_2
xddn dn dnin vdd 0 sg13g2_buf_2
xddnb dnb dnbin vdd 0 sg13g2_buf_2
xden en vdd vdd 0 sg13g2_buf_2
xdbias bias_en vdd vdd 0 sg13g2_buf_2
xdpre pre_en 0 vdd 0 sg13g2_buf_2
xdlo sel_lo 0 vdd 0 sg13g2_buf_2
xdhi sel_hi 0 vdd 0 sg13g2_buf_2

* nominal trim 7
xdt0 trim0 vdd vdd 0 sg13g2_buf_2
xdt1 trim1 vdd vdd 0 sg13g2_buf_2
xdt2 trim2 vdd vdd 0 sg13g2_buf_2
xdt3 trim3 0 vdd 0 sg13g2_buf_2

* blocks under test
xbias bias_en sel_lo sel_hi iunit ib_cml ib_vco vpre vlo vhi vdd 0 bias
xcp up upb dn dnb trim0 trim1 trim2 trim3 en pre_en vpre iunit vcp vz vdd 0 cp

* filter zero branch on vz, R2 14.3 kOhm and C2 110 pF
xr2 vcp vz 0 rppd w=0.5e-6 l=27.9e-6 m=1 b=0
xc2 vz 0 cap_cmim w=270e-6 l=270e-6 m=1

.control
* up on, down off
alter vupsel dc = 1
alter vdnsel dc = 0
dc vcp 0.35 0.8 0.01
let iup = i(vcp)

* down on, up off
alter vupsel dc = 0
alter vdnsel dc = 1
dc vcp 0.35 0.8 0.01
let idn = -i(vcp)
let iup = dc1.iup

* worst gap over the range, against the mean current
let iavg = (iup + idn) / 2
let mismatch_pct = 100 * vecmax(abs(iup - idn)) / mean(iavg)
let icp_ua = 1e6 * iavg[25]

* a pump that does not run must fail the row
if vecmin(iup) < 10e-6 or vecmin(idn) < 10e-6
  echo "pump currents below 10 uA, bias or pump not running"
  let mismatch_pct = 1000
end
print mismatch_pct
print icp_ua
.endc
.end
