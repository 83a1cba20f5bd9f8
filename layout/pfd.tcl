# pfd layout

drc off
snap internal
cellname create pfd
load pfd

set pitch 0.51
set track_pitch 0.44

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Build a device cell and note its local geometry
proc device_cell {type w nf} {
    global cells
    set key "$type $w $nf"
    if {[info exists cells($key)]} { return $cells($key) }
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 100 topc 1 botc 0 conn_gates 1]
    load $name
    select top cell
    set bbox [box values]
    goto G
    set gate [box values]
    load pfd
    set cells($key) [list $name $bbox [lindex $gate 1]]
    return $cells($key)
}

# Place a device with its diffusion starting at x and centred on y
# side is +1 where the rail lies below the row and -1 where it lies above.
# Returns the device's right edge.
proc mos {id type w nf gate source drain x y side} {
    global pitch terminals
    set finger [expr {double($w) / $nf}]
    lassign [device_cell $type $finger $nf] name bbox gate_y
    lassign $bbox lx0 ly0 lx1 ly1

    # place rotated, gate contact to the right
    set diff_left [expr {$gate_y - 0.22 - $finger}]
    set origin_x [expr {$x - ($diff_left - $ly0)}]
    set origin_y [expr {$y - $lx1}]
    box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
    getcell $name 90
    identify $id

    set gate_x [expr {$x + $finger + 0.22}]
    set strip_left [expr {$x + 0.07}]
    set strip_right [expr {$x + $finger - 0.07}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$y + $side * ($k - $nf / 2.0) * $pitch}]
    }

    # join source strips at the left end
    set source_strips {}
    set drain_strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} { lappend source_strips [lindex $strips $k] } else { lappend drain_strips [lindex $strips $k] }
    }
    if {[llength $source_strips] > 1} {
        foreach strip $source_strips {
            rect metal1 [expr {$x - 0.36}] [expr {$strip - 0.13}] [expr {$strip_left + 0.1}] [expr {$strip + 0.13}]
        }
        rect metal1 [expr {$x - 0.36}] [lindex $source_strips 0] [expr {$x - 0.2}] [lindex $source_strips end]
    }

    # terminals toward the channel, farthest strip first
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
    }
    lappend terminals [list $gate $gate_x $fingers $type $side gate]
    lappend terminals [list $drain [expr {$gate_x - 0.5}] $drain_strips $type $side strip]
    if {$source ni {vdd vss}} {
        lappend terminals [list $source [expr {$strip_left + 0.15}] $source_strips $type $side strip]
    } else {
        lappend terminals [list $source rail [lindex $strips 0] $strip_left $strip_right $side]
    }
    return [expr {$gate_x + 0.15}]
}

# Tier geometry, up tier
# The dn tier is the up tier's mirror below the shared vss rail, so that both
# channels see the same wiring. Each tier has an nmos row on the vss rail, ten
# metal3 tracks and a pmos row under its vdd rail. pmos terminals reach the
# tracks in metal2 and nmos terminals in metal4, so their stubs never meet.
set rail_half 0.5
set nmos_y 1.6
set first_track 2.75
set track_count 10
set pmos_y [expr {$first_track + ($track_count - 1) * $track_pitch + 0.45 + 0.915}]
set vdd_y [expr {$pmos_y + 0.915 + 0.45 + $rail_half}]

# Tracks, shared by nets whose spans do not overlap
# Every track carries several nets apart in x, which keeps the channel low.
# No two nets of the reset loop run side by side, except ur2 and dr2, which
# switch together.
set track_nets {
    {rst Xr2 vss} {IN R2O Xn1 Xx} {Xs1 Xs3 Xr1 Xi} {Xc bothb vdd} {Xa S1 Xy}
    {PB} {slowb} {Xs2 Xn2} {Xq P} {rstb}
}

# Devices by stage: pmos row, then nmos row
# Each device is {id type w gate source drain}, the source on the rail side.
# The rst inverter (M1, M2) is drawn as one half in each tier, which LVS
# merges as parallel devices.
set stages {
    {{{M1 pmos 2 rst vdd rstb}} {{M2 nmos 1 rst vss rstb}}}
    {{{M3 pmos 2 IN vdd Xc}} {{M4 nmos 1 IN vss Xc}}}
    {{{M8 pmos 6 slowb vdd Xa} {M9 pmos 1 rstb vdd Xa}}
     {{M5 nmos 1 rstb vss Xs1} {M6 nmos 1 slowb Xs1 Xs2} {M7 nmos 1 Xc Xs2 Xa} {M10 nmos 0.5 Xq vss Xa}}}
    {{{M11 pmos 3 Xc vdd Xs3} {M12 pmos 3 Xa Xs3 Xq}} {{M13 nmos 1 Xc vss Xq} {M14 nmos 4 Xa vss Xq}}}
    {{{M15 pmos 0.3 Xq vdd Xr1} {M17 pmos 3 Xr1 vdd Xr2}} {{M16 nmos 2 Xq vss Xr1} {M18 nmos 0.3 Xr1 vss Xr2}}}
    {{{M79 pmos 0.5 Xr2 vdd bothb}} {{M81 nmos 2 Xr2 S1 bothb} {M82 nmos 2 R2O vss S1}}}
    column
    {{{M19 pmos 1.5 Xq vdd Xn1} {M21 pmos 4 Xn1 vdd Xn2} {M23 pmos 6 Xn2 vdd Xi}}
     {{M20 nmos 1 Xq vss Xn1} {M22 nmos 2 Xn1 vss Xn2} {M24 nmos 3 Xn2 vss Xi}}}
    taps
    {{{M25 pmos 5 Xi vdd Xx} {M30 pmos 4 vss Xi Xy} {M33 pmos 0.5 Xx vdd Xy} {M35 pmos 0.5 Xy vdd Xx}}
     {{M26 nmos 1.75 Xi vss Xx} {M29 nmos 2 vdd Xi Xy} {M34 nmos 0.5 Xx vss Xy} {M36 nmos 0.5 Xy vss Xx}}}
    {{{M27 pmos 6 Xx vdd PB} {M31 pmos 6 Xy vdd P} {M37 pmos 1 PB vdd P} {M39 pmos 1 P vdd PB}}
     {{M28 nmos 3 Xx vss PB} {M32 nmos 3 Xy vss P} {M38 nmos 0.5 PB vss P} {M40 nmos 0.5 P vss PB}}}
}

# Nets shared by the two tiers, joined in metal4 left of the devices or in
# the column beside the reset stacks, which also holds R1 and C0
set linked {rstb rst vdd}
set column_linked {ur2 dr2 bothb slowb}
set column_width 10.0

proc netname {net map} {
    if {[dict exists $map $net]} { return [dict get $map $net] }
    if {[string index $net 0] eq "X"} { return "[dict get $map X][string range $net 1 end]" }
    return $net
}

proc fingers_of {w} {
    if {$w <= 2} { return 1 }
    if {$w <= 4} { return 2 }
    return 3
}

# Draw one tier of devices and collect its terminals
# mirror is 1 for the up tier and -1 for the dn tier.
proc tier {mirror map} {
    global stages nmos_y pmos_y terminals column_x column_width tap_x
    set terminals {}
    set x 0.0
    foreach stage $stages {
        if {$stage eq "column"} {
            set column_x $x
            set x [expr {$x + $column_width}]
            continue
        }
        if {$stage eq "taps"} {
            set tap_x $x
            set x [expr {$x + 1.6}]
            continue
        }
        set right $x
        foreach row $stage {
            set cursor $x
            foreach device $row {
                lassign $device id type w gate source drain
                set nets [lmap net [list $gate $source $drain] {netname $net $map}]
                if {$type eq "pmos"} {
                    set y [expr {$mirror * $pmos_y}]
                    set side [expr {-$mirror}]
                } else {
                    set y [expr {$mirror * $nmos_y}]
                    set side $mirror
                }
                set suffix [expr {$mirror > 0 ? "u" : "d"}]
                set cursor [expr {[mos $id$suffix $type $w [fingers_of $w] {*}$nets $cursor $y $side] + 0.5}]
            }
            set right [expr {max($right, $cursor)}]
        }
        set x $right
    }
    return $terminals
}

proc track_y {mirror index} {
    global first_track track_pitch
    return [expr {$mirror * ($first_track + $index * $track_pitch)}]
}

# Track index of every net in a tier
proc track_table {map} {
    global track_nets
    set table [dict create]
    set index 0
    foreach group $track_nets {
        foreach net $group { dict set table [netname $net $map] $index }
        incr index
    }
    return $table
}

# Wire each terminal to its rail or track; returns x positions by net
proc wire {terminals mirror table} {
    global vdd_y rail_half
    set reach [dict create]
    foreach terminal $terminals {
        if {[lindex $terminal 1] eq "rail"} {
            lassign $terminal net - strip left right side
            if {$net eq "vss"} {
                set edge [expr {$side * $rail_half}]
            } else {
                set edge [expr {-$side * $vdd_y + $side * $rail_half}]
            }
            rect metal1 $left $strip $right $edge
            continue
        }
        lassign $terminal net x ylist type side kind
        if {![dict exists $table $net]} { error "net $net has no track" }
        set track [track_y $mirror [dict get $table $net]]
        dict lappend reach $net $x

        # farthest from the channel first
        set ordered [lsort -real -command [list apply {{side a b} {
            expr {$side * $a < $side * $b ? -1 : ($side * $a > $side * $b ? 1 : 0)}
        }} $side] $ylist]
        set far [lindex $ordered 0]
        set near [lindex $ordered end]
        if {$kind eq "strip"} {
            foreach y $ylist {
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
                square via1 $x $y 0.1
            }
        }
        if {$type eq "pmos"} {
            rect metal2 [expr {$x - 0.1}] [expr {$far - $side * 0.2}] [expr {$x + 0.1}] [expr {$track + $side * 0.2}]
            square via2 $x $track 0.1
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$far - $side * 0.65}] [expr {$x + 0.1}] [expr {$near + $side * 0.2}]
            square via2 $x [expr {$far - $side * 0.45}] 0.1
            rect metal3 [expr {$x - 0.1}] [expr {$far - $side * 0.25}] [expr {$x + 0.1}] [expr {$far - $side * 1.1}]
            square via3 $x [expr {$far - $side * 0.9}] 0.1
            rect metal4 [expr {$x - 0.1}] [expr {$far - $side * 1.1}] [expr {$x + 0.1}] [expr {$track + $side * 0.2}]
            square via3 $x $track 0.1
        }
    }
    return $reach
}

# Draw the tracks, checking that nets sharing one keep apart
proc tracks {mirror table reach} {
    global track_nets
    set used [dict create]
    dict for {net xs} $reach {
        set index [dict get $table $net]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $used $index]} {
            foreach span [dict get $used $index] {
                lassign $span other a b
                if {$low < $b + 0.25 && $a < $high + 0.25} {
                    error "nets $net and $other overlap on track $index"
                }
            }
        }
        dict lappend used $index [list $net $low $high]
        set y [track_y $mirror $index]
        rect metal3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
    }
}

proc stack_to_rail {x y} {
    square via3 $x $y 0.1
    rect metal3 [expr {$x - 0.65}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    square via2 [expr {$x - 0.45}] $y 0.1
    rect metal2 [expr {$x - 1.1}] [expr {$y - 0.1}] [expr {$x - 0.25}] [expr {$y + 0.1}]
    square via1 [expr {$x - 0.9}] $y 0.1
}

proc port_label {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Draw both tiers
set up_map {X u IN ref P up PB upb R2O dr2 S1 both_s1}
set dn_map {X d IN div P dn PB dnb R2O ur2 S1 both_s2}
set up_table [track_table $up_map]
set dn_table [track_table $dn_map]
set up_terminals [tier 1 $up_map]
set dn_terminals [tier -1 $dn_map]
set right [expr {[tcl::mathfunc::max {*}[lmap t [concat $up_terminals $dn_terminals] {
    expr {[lindex $t 1] eq "rail" ? [lindex $t 4] : [lindex $t 1]}}]] + 0.6}]
set up_reach [wire $up_terminals 1 $up_table]
set dn_reach [wire $dn_terminals -1 $dn_table]

# Join the tiers
proc link {net x} {
    global up_reach dn_reach up_table dn_table
    dict lappend up_reach $net $x
    dict lappend dn_reach $net $x
    set top [track_y 1 [dict get $up_table $net]]
    set bottom [track_y -1 [dict get $dn_table $net]]
    square via3 $x $top 0.1
    square via3 $x $bottom 0.1
    rect metal4 [expr {$x - 0.1}] [expr {$bottom - 0.2}] [expr {$x + 0.1}] [expr {$top + 0.2}]
}
set index 0
foreach net $linked {
    set x [expr {-0.6 - $index * 0.5}]
    set link_x($net) $x
    if {$net eq "vdd"} {
        stack_to_rail $x $vdd_y
        stack_to_rail $x [expr {-$vdd_y}]
        rect metal4 [expr {$x - 0.1}] [expr {-$vdd_y - 0.2}] [expr {$x + 0.1}] [expr {$vdd_y + 0.2}]
    } else {
        link $net $x
    }
    incr index
}
set left [expr {$link_x(vdd) - 1.3}]
set index 0
foreach net $column_linked {
    link $net [expr {$column_x + $index * 0.6}]
    incr index
}

# Supply tracks for the always-on pass gates, tapped from the rails
set x [expr {$tap_x + 0.5}]
set top [track_y 1 [dict get $up_table vss]]
square via1 $x 0 0.1
rect metal2 [expr {$x - 0.1}] [expr {-$top - 0.2}] [expr {$x + 0.1}] [expr {$top + 0.2}]
foreach mirror {1 -1} reach {up_reach dn_reach} {
    square via2 $x [expr {$mirror * $top}] 0.1
    dict lappend $reach vss $x
}
set x [expr {$tap_x + 1.1}]
set track [track_y 1 [dict get $up_table vdd]]
foreach mirror {1 -1} reach {up_reach dn_reach} {
    square via1 $x [expr {$mirror * $vdd_y}] 0.1
    rect metal2 [expr {$x - 0.1}] [expr {$mirror * ($vdd_y + 0.2)}] [expr {$x + 0.1}] [expr {$mirror * ($track - 0.2)}]
    square via2 $x [expr {$mirror * $track}] 0.1
    dict lappend $reach vdd $x
}

# R1 lies along x in the up tier's column, C0 in the dn tier's
set delay_y [track_y 1 7]
set res_x [expr {$column_x + 5.2}]
set res_length 0.5
set cap_side 2.0
set res_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $res_length m 1 bar 0]
box values [um $res_x] [um $delay_y] [um $res_x] [um $delay_y]
getcell $res_cell 90 child 0 0
identify R1
foreach {net end} {bothb -1 slowb 1} {
    set x [expr {$res_x + $end * ($res_length / 2.0 + 0.28)}]
    set track [track_y 1 [dict get $up_table $net]]
    rect metal2 [expr {$x - 0.25}] [expr {$delay_y - 0.18}] [expr {$x + 0.25}] [expr {$delay_y + 0.18}]
    rect metal2 [expr {$x - 0.1}] [expr {$delay_y}] [expr {$x + 0.1}] [expr {$track - 0.2}]
    square via2 $x $track 0.1
    dict lappend up_reach $net $x
}

# C0: top plate through TopMetal1 to slowb, bottom plate to vss
set cap_x [expr {$column_x + 4.55}]
set cap_y -7.5
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
getcell $cap_cell child 0 0
identify C0
set via_x [expr {$cap_x + $cap_side / 2.0 + 1.31}]
rect metal6 $cap_x [expr {$cap_y - 0.82}] [expr {$via_x + 0.75}] [expr {$cap_y + 0.82}]
square via5 $via_x $cap_y 0.31
rect metal5 [expr {$via_x - 0.41}] [expr {$cap_y - 0.5}] [expr {$via_x + 0.41}] [expr {$cap_y + 1.2}]
square via4 $via_x [expr {$cap_y + 0.9}] 0.1
set slowb_y [track_y -1 [dict get $dn_table slowb]]
rect metal4 [expr {$via_x - 0.1}] [expr {$cap_y + 0.7}] [expr {$via_x + 0.1}] [expr {$slowb_y + 0.2}]
square via3 $via_x $slowb_y 0.1
dict lappend dn_reach slowb $via_x
rect metal5 [expr {$cap_x - 0.5}] [expr {$cap_y + $cap_side / 2.0 + 0.6}] [expr {$cap_x + 0.5}] -1.15
square via4 $cap_x -1.35 0.1
rect metal4 [expr {$cap_x - 0.1}] -1.55 [expr {$cap_x + 0.1}] -0.7
square via3 $cap_x -0.9 0.1
rect metal3 [expr {$cap_x - 0.1}] -1.1 [expr {$cap_x + 0.1}] -0.25
square via2 $cap_x -0.45 0.1
rect metal2 [expr {$cap_x - 0.1}] -0.65 [expr {$cap_x + 0.1}] 0.2
square via1 $cap_x 0 0.1

# Rails, taps and wells
foreach mirror {1 -1} {
    set y [expr {$mirror * $vdd_y}]
    rect metal1 $left [expr {$y - $rail_half}] $right [expr {$y + $rail_half}]
    rect nsubdiff $left [expr {$y - $rail_half}] $right [expr {$y + $rail_half}]
    rect nsubdiffcont [expr {$left + 0.2}] [expr {$y - 0.15}] [expr {$right - 0.2}] [expr {$y + 0.15}]
    # R1 needs the well cut back over the column
    set well_low [expr {$pmos_y - 0.915 - 0.31}]
    set well_high [expr {$vdd_y + $rail_half + 0.31}]
    set rail_low [expr {$vdd_y - $rail_half - 0.31}]
    set cut_low [expr {$column_x + 0.8}]
    set cut_high [expr {$column_x + 8.6}]
    rect nwell [expr {$left - 0.31}] [expr {$mirror * $well_low}] $cut_low [expr {$mirror * $well_high}]
    rect nwell $cut_low [expr {$mirror * $rail_low}] $cut_high [expr {$mirror * $well_high}]
    rect nwell $cut_high [expr {$mirror * $well_low}] [expr {$right + 0.31}] [expr {$mirror * $well_high}]
}
rect metal1 $left -$rail_half $right $rail_half
rect psubdiff $left -$rail_half $right $rail_half
rect psubdiffcont [expr {$left + 0.2}] -0.15 [expr {$right - 0.2}] 0.15

# Tracks
tracks 1 $up_table $up_reach
tracks -1 $dn_table $dn_reach

# Ports
# Each track label sits between two of its vias.
proc track_port {name mirror table reach index} {
    set xs [lsort -real [dict get $reach $name]]
    set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    port_label $name metal3 $x [track_y $mirror [dict get $table $name]] $index
}
track_port ref 1 $up_table $up_reach 1
track_port div -1 $dn_table $dn_reach 2
track_port rst 1 $up_table $up_reach 3
track_port up 1 $up_table $up_reach 4
track_port upb 1 $up_table $up_reach 5
track_port dn -1 $dn_table $dn_reach 6
track_port dnb -1 $dn_table $dn_reach 7
port_label vdd metal1 [expr {$left + 0.5}] [expr {$vdd_y + 0.35}] 8
port_label vss metal1 [expr {$left + 0.5}] 0.35 9

# Guard ring of substrate taps around the cell, joined to the vss rail
# The contact strips stop 1.2 um short of the corners, so that no two cut
# arrays meet.
set ring_gap 2.0
set ring_width 1.0
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
set ring_left [expr {$cell_x1 - $ring_gap - $ring_width}]
set ring_right [expr {$cell_x2 + $ring_gap + $ring_width}]
set ring_bottom [expr {$cell_y1 - $ring_gap - $ring_width}]
set ring_top [expr {$cell_y2 + $ring_gap + $ring_width}]
foreach x1 [list $ring_left [expr {$ring_right - $ring_width}]] {
    set x [expr {$x1 + $ring_width / 2.0}]
    rect psubdiff $x1 $ring_bottom [expr {$x1 + $ring_width}] $ring_top
    rect psubdiffcont [expr {$x - 0.1}] [expr {$ring_bottom + 1.2}] [expr {$x + 0.1}] [expr {$ring_top - 1.2}]
    rect metal1 [expr {$x - 0.15}] [expr {$ring_bottom + 0.35}] [expr {$x + 0.15}] [expr {$ring_top - 0.35}]
}
foreach y1 [list $ring_bottom [expr {$ring_top - $ring_width}]] {
    set y [expr {$y1 + $ring_width / 2.0}]
    rect psubdiff $ring_left $y1 $ring_right [expr {$y1 + $ring_width}]
    rect psubdiffcont [expr {$ring_left + 1.2}] [expr {$y - 0.1}] [expr {$ring_right - 1.2}] [expr {$y + 0.1}]
    rect metal1 [expr {$ring_left + 0.35}] [expr {$y - 0.15}] [expr {$ring_right - 0.35}] [expr {$y + 0.15}]
}
rect metal1 [expr {$ring_left + 0.35}] -0.3 $left 0.3
rect metal1 $right -0.3 [expr {$ring_right - 0.35}] 0.3
puts "pfd: guard ring [list $ring_left $ring_bottom $ring_right $ring_top], rail $left to $right"

# Write the cell
select top cell
puts "pfd: [box values]"
file mkdir build/layout
gds write build/layout/pfd_magic.gds

# Add the EXTBlock that Magic leaves out of rppd
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python layout/extblock.py build/layout/pfd_magic.gds build/layout/pfd.gds} message]} {
    puts "pfd: EXTBlock step failed: $message"
    file delete -force build/layout/pfd.gds
} else {
    puts $message
}
quit -noprompt
