* pfd check

* Corner: tt. For slow use mos_ss, res_wcs, cap_wcs, 125 C, 1.14 V.
* For fast use mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply = 1.2

.include sg13g2_stdcell.spice
.include ../build/xschem/pfd.spice

.option method=trap
.param period = 8n
.param tedge = 100p
.param offset = 0

Vdd vdd 0 {vsupply}

* Reference and divider edges, 50 ohm sources into kit buffers
Vref refsrc 0 pulse(0 {vsupply} 1n {tedge} {tedge} {period/2-tedge} {period})
Rref refsrc refin 50
Xrefbuf ref refin vdd 0 sg13g2_buf_2
Vdiv divsrc 0 pulse(0 {vsupply} {1n+offset} {tedge} {tedge} {period/2-tedge} {period})
Rdiv divsrc divin 50
Xdivbuf div divin vdd 0 sg13g2_buf_2

* Reset held over the first two edges, released at 15 ns
Vrst rstsrc 0 pwl(0 {vsupply} 15n {vsupply} {15n+tedge} 0)
Rrst rstsrc rstin 50
Xrstbuf rst rstin vdd 0 sg13g2_buf_1

Xdut ref div rst up upb dn dnb vdd 0 pfd

* Pump switch gates, about 10 fF each, and wire to the pump
XPup vdd up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XPupb vdd upb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XNdn 0 dn 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XNdnb 0 dnb 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XCup up 0 cparasitic C=5f
XCupb upb 0 cparasitic C=5f
XCdn dn 0 cparasitic C=5f
XCdnb dnb 0 cparasitic C=5f

.control
set num_threads=1
option noinit
set failures = 0

* Run each phase offset, ref leading for a positive one
foreach off 0 20e-12 -20e-12 100e-12 -100e-12
  echo "pfd_check: running offset $off"
  alterparam offset = $off
  reset
  tran 1p 44n 0 2p

  let upn = v(up)/v(vdd)
  let upbn = v(upb)/v(vdd)
  let dnn = v(dn)/v(vdd)
  let dnbn = v(dnb)/v(vdd)

  * Check rst holds the outputs
  let up_hold = 1
  let dn_hold = 1
  let upb_hold = -1
  let dnb_hold = -1
  meas tran up_hold MAX upn FROM=0.5n TO=15n
  meas tran dn_hold MAX dnn FROM=0.5n TO=15n
  meas tran upb_hold MIN upbn FROM=0.5n TO=15n
  meas tran dnb_hold MIN dnbn FROM=0.5n TO=15n
  if up_hold > 0.1 | dn_hold > 0.1 | upb_hold < 0.9 | dnb_hold < 0.9
    echo "FAIL rst does not hold the outputs at offset $off"
    let count = $failures + 1
    set failures = "$&count"
  end

  * Measure pulse widths and edge times on the fifth edge
  let up_rise = 1
  let up_fall = 1
  let upb_rise = 1
  let upb_fall = 1
  let dn_rise = 1
  let dn_fall = 1
  let dnb_rise = 1
  let dnb_fall = 1
  meas tran up_rise WHEN upn=0.5 RISE=1 TD=32n
  meas tran up_fall WHEN upn=0.5 FALL=1 TD=32n
  meas tran upb_fall WHEN upbn=0.5 FALL=1 TD=32n
  meas tran upb_rise WHEN upbn=0.5 RISE=1 TD=32n
  meas tran dn_rise WHEN dnn=0.5 RISE=1 TD=32n
  meas tran dn_fall WHEN dnn=0.5 FALL=1 TD=32n
  meas tran dnb_fall WHEN dnbn=0.5 FALL=1 TD=32n
  meas tran dnb_rise WHEN dnbn=0.5 RISE=1 TD=32n
  let sentinel = up_rise + up_fall + upb_rise + upb_fall + dn_rise + dn_fall + dnb_rise + dnb_fall
  if sentinel > 1
    echo "FAIL an edge is missing at offset $off"
    let count = $failures + 1
    set failures = "$&count"
  end

  let up_width = up_fall - up_rise
  let dn_width = dn_fall - dn_rise
  let difference = up_width - dn_width
  let skew_up = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall))
  let skew_dn = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall))
  let up_ps = up_width*1e12
  let dn_ps = dn_width*1e12
  let difference_ps = difference*1e12
  let skew_up_ps = skew_up*1e12
  let skew_dn_ps = skew_dn*1e12
  echo "offset $off: up_width_ps = $&up_ps dn_width_ps = $&dn_ps up_minus_dn_ps = $&difference_ps"
  echo "offset $off: skew_up_ps = $&skew_up_ps skew_dn_ps = $&skew_dn_ps"
  echo "offset $off: rst hold up_max = $&up_hold dn_max = $&dn_hold upb_min = $&upb_hold dnb_min = $&dnb_hold (of vdd)"

  if skew_up > 10e-12 | skew_dn > 10e-12
    echo "FAIL skew above 10 ps at offset $off"
    let count = $failures + 1
    set failures = "$&count"
  end

  * Check the minimum pulse, then the gain about the static offset
  if $off = 0
    set zero_difference = "$&difference"
    if up_width < 150e-12 | up_width > 300e-12 | dn_width < 150e-12 | dn_width > 300e-12
      echo "FAIL minimum pulse outside 150 to 300 ps"
      let count = $failures + 1
      set failures = "$&count"
    end
  else
    let gain = (difference - $zero_difference)/$off
    echo "offset $off: gain = $&gain"
    if gain < 0.8 | gain > 1.2
      echo "FAIL up minus dn does not follow offset $off"
      let count = $failures + 1
      set failures = "$&count"
    end
  end
end

echo "pfd_check failures = $failures"
.endc
.end
