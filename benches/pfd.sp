makfrac pfd bench: shortest up and dn pulse with ref and div aligned
.include sg13g2_stdcell.spice

.option method=trap
.param period = 8n
.param tedge = 100p

vsup vdd 0 {vdd}

* ref and div, aligned, 50 ohm sources into kit buffers
vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
rref refsrc refin 50
xrefbuf ref refin vdd 0 sg13g2_buf_2
vdiv divsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
rdiv divsrc divin 50
xdivbuf div divin vdd 0 sg13g2_buf_2

* rst held over the first two edges, released at 15 ns
vrst rstsrc 0 pwl(0 {vdd} 15n {vdd} {15n+tedge} 0)
rrst rstsrc rstin 50
xrstbuf rst rstin vdd 0 sg13g2_buf_1

xdut ref div rst up upb dn dnb vdd 0 pfd

* pump switch gates as the cp schematic sizes them
* up and upb drive 4 um pmos gates (off branch and up switch), dn and dnb 2 um nmos gates
xgup vdd up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgupb vdd upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xgdn 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xgdnb 0 dnb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* wire from the detector to the pump
xwup up 0 cparasitic C=5f
xwupb upb 0 cparasitic C=5f
xwdn dn 0 cparasitic C=5f
xwdnb dnb 0 cparasitic C=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p 52n 0 2p
wrdata pfd_pulse.txt v(up) v(dn) v(vdd)
.endc
.end
