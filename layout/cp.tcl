# Charge pump layout

drc off
snap internal
cellname create cp
load cp
units microns
box values 0 0 0 0

# Devices of the schematic: type, total width, length, fingers, drain, gate, source, body
array set device {
    MNENB  {n 0.5 0.13 1 en_b en vss vss}
    MPENB  {p 1 0.13 1 en_b en vdd vdd}
    MNPREB {n 0.5 0.13 1 pre_b pre_en vss vss}
    MPPREB {p 1 0.13 1 pre_b pre_en vdd vdd}
    MNTB0  {n 0.5 0.13 1 tb0 trim0 vss vss}
    MPTB0  {p 1 0.13 1 tb0 trim0 vdd vdd}
    MNTB1  {n 0.5 0.13 1 tb1 trim1 vss vss}
    MPTB1  {p 1 0.13 1 tb1 trim1 vdd vdd}
    MNTB2  {n 0.5 0.13 1 tb2 trim2 vss vss}
    MPTB2  {p 1 0.13 1 tb2 trim2 vdd vdd}
    MNTB3  {n 0.5 0.13 1 tb3 trim3 vss vss}
    MPTB3  {p 1 0.13 1 tb3 trim3 vdd vdd}
    MP0    {p 6 3 1 iunit iunit su vdd}
    MPS    {p 1 0.13 1 su vss vdd vdd}
    MPUF   {p 6 3 1 pu iunit suf vdd}
    MPSF   {p 12 0.13 2 suf vss vdd vdd}
    MPU0   {p 6 3 1 pu iunit su0 vdd}
    MPS0   {p 1 0.13 1 su0 tb0 vdd vdd}
    MPU1   {p 6 3 1 pu iunit su1 vdd}
    MPS1   {p 2 0.13 1 su1 tb1 vdd vdd}
    MPU2   {p 6 3 1 pu iunit su2 vdd}
    MPS2   {p 4 0.13 1 su2 tb2 vdd vdd}
    MPU3   {p 6 3 1 pu iunit su3 vdd}
    MPS3   {p 8 0.13 1 su3 tb3 vdd vdd}
    MPUP   {p 4 0.13 1 sw upb pu vdd}
    MPE    {p 16 0.13 4 sw en_b vcp sw}
    MNSP   {n 1 0.13 1 sw en_b vbuf vss}
    MPSP   {p 1 0.13 1 sw en vbuf vdd}
    MPUO   {p 4 0.13 1 vbuf up pu vdd}
    MNDF   {n 3 6 1 pd vn sdf vss}
    MNSF   {n 6 0.13 1 sdf vdd vss vss}
    MND0   {n 3 6 1 pd vn sd0 vss}
    MNS0   {n 0.5 0.13 1 sd0 trim0 vss vss}
    MND1   {n 3 6 1 pd vn sd1 vss}
    MNS1   {n 1 0.13 1 sd1 trim1 vss vss}
    MND2   {n 3 6 1 pd vn sd2 vss}
    MNS2   {n 2 0.13 1 sd2 trim2 vss vss}
    MND3   {n 3 6 1 pd vn sd3 vss}
    MNS3   {n 4 0.13 1 sd3 trim3 vss vss}
    MNDN   {n 2 0.13 1 sw dn pd vss}
    MNE    {n 8 0.13 4 sw en vcp vss}
    MNDO   {n 2 0.13 1 vbuf dnb pd vss}
    MPRF   {p 6 3 1 rp iunit srf vdd}
    MPRSF  {p 12 0.13 2 srf vss vdd vdd}
    MPR0   {p 6 3 1 rp iunit sr0 vdd}
    MPRS0  {p 1 0.13 1 sr0 tb0 vdd vdd}
    MPR1   {p 6 3 1 rp iunit sr1 vdd}
    MPRS1  {p 2 0.13 1 sr1 tb1 vdd vdd}
    MPR2   {p 6 3 1 rp iunit sr2 vdd}
    MPRS2  {p 4 0.13 1 sr2 tb2 vdd vdd}
    MPR3   {p 6 3 1 rp iunit sr3 vdd}
    MPRS3  {p 8 0.13 1 sr3 tb3 vdd vdd}
    MPRW   {p 4 0.13 1 rep vss rp vdd}
    MNRW   {n 2 0.13 1 rep vdd rn vss}
    MNRF   {n 3 6 1 rn vn rsf vss}
    MNRSF  {n 6 0.13 1 rsf vdd vss vss}
    MNR0   {n 3 6 1 rn vn rs0 vss}
    MNRS0  {n 0.5 0.13 1 rs0 trim0 vss vss}
    MNR1   {n 3 6 1 rn vn rs1 vss}
    MNRS1  {n 1 0.13 1 rs1 trim1 vss vss}
    MNR2   {n 3 6 1 rn vn rs2 vss}
    MNRS2  {n 2 0.13 1 rs2 trim2 vss vss}
    MNR3   {n 3 6 1 rn vn rs3 vss}
    MNRS3  {n 4 0.13 1 rs3 trim3 vss vss}
    MPAT   {p 6 3 1 A_tp iunit vdd vdd}
    MPABN  {p 6 3 1 A_bn iunit vdd vdd}
    MNABN  {n 4 1 1 A_bn A_bn vss vss}
    MNAT   {n 4 1 1 A_tn A_bn vss vss}
    MNA1   {n 8 0.5 1 A_a1 rep A_tn vss}
    MNA2   {n 8 0.5 1 A_a2 vcp A_tn vss}
    MPAD1  {p 4 1 1 A_a1 A_a1 vdd vdd}
    MPAD2  {p 4 1 1 A_a2 A_a2 vdd vdd}
    MPAO1  {p 4 1 1 vn A_a1 vdd vdd}
    MPAO2  {p 4 1 1 A_b2 A_a2 vdd vdd}
    MNAD2  {n 2 1 1 A_b2 A_b2 vss vss}
    MNAO2  {n 2 1 1 vn A_b2 vss vss}
    MPA1   {p 16 0.5 2 A_c1 rep A_tp vdd}
    MPA2   {p 16 0.5 2 A_c2 vcp A_tp vdd}
    MNAD1  {n 2 1 1 A_c1 A_c1 vss vss}
    MNAD3  {n 2 1 1 A_c2 A_c2 vss vss}
    MNAO1  {n 2 1 1 vn A_c1 vss vss}
    MNAO3  {n 2 1 1 A_d3 A_c2 vss vss}
    MPAD3  {p 4 1 1 A_d3 A_d3 vdd vdd}
    MPAO3  {p 4 1 1 vn A_d3 vdd vdd}
    MPBT   {p 6 3 1 B_tp iunit vdd vdd}
    MPBBN  {p 6 3 1 B_bn iunit vdd vdd}
    MNBBN  {n 4 1 1 B_bn B_bn vss vss}
    MNBT   {n 4 1 1 B_tn B_bn vss vss}
    MNB1   {n 8 0.5 1 B_a1 bin B_tn vss}
    MNB2   {n 8 0.5 1 B_a2 vbuf B_tn vss}
    MPBD1  {p 32 1 4 B_a1 B_a1 vdd vdd}
    MPBD2  {p 32 1 4 B_a2 B_a2 vdd vdd}
    MPBO1  {p 32 1 4 vbuf B_a1 vdd vdd}
    MPBO2  {p 32 1 4 B_b2 B_a2 vdd vdd}
    MNBD2  {n 8 4 1 B_b2 B_b2 vss vss}
    MNBO2  {n 8 4 1 vbuf B_b2 vss vss}
    MPB1   {p 16 0.5 2 B_c1 bin B_tp vdd}
    MPB2   {p 16 0.5 2 B_c2 vbuf B_tp vdd}
    MNBD1  {n 8 4 1 B_c1 B_c1 vss vss}
    MNBD3  {n 8 4 1 B_c2 B_c2 vss vss}
    MNBO1  {n 8 4 1 vbuf B_c1 vss vss}
    MNBO3  {n 8 4 1 B_d3 B_c2 vss vss}
    MPBD3  {p 32 1 4 B_d3 B_d3 vdd vdd}
    MPBO3  {p 32 1 4 vbuf B_d3 vdd vdd}
    MNINC  {n 0.5 0.13 1 vcp pre_b bin vss}
    MPINC  {p 1 0.13 1 vcp pre_en bin vbuf}
    MNINP  {n 0.5 4 1 vpre pre_en bin vss}
    MPINP  {p 0.5 4 1 vpre pre_b bin vdd}
    MNOUT  {n 10 0.13 2 vbuf pre_en vcp vss}
    MPOUT  {p 30 0.13 4 vbuf pre_b vcp vbuf}
    MNZ    {n 10 0.13 2 vz pre_en vcp vss}
    MPZ    {p 30 0.13 4 vz pre_b vcp vbuf}
    DUMP   {p 6 3 1 vdd vdd vdd vdd}
    DUMN   {n 3 6 1 vss vss vss vss}
    DUSP   {p 4 0.13 1 vdd vdd vdd vdd}
    DUSN   {n 2 0.13 1 vss vss vss vss}
}

# Drawing rules in um
set gap 0.7
set tapgap 1.0
set tapwidth 1.0
set tapspan 24.0
set wellgap 3.0
set pitch 0.7
set margin 1.0
set trunkpitch 0.9

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# Return the finger width, pitch and half width of a device's diffusion
proc shape {name} {
    global device
    lassign $device($name) type wtotal length fingers
    set finger [expr {$wtotal / double($fingers)}]
    set fingerpitch [expr {$length + 0.38}]
    set half [expr {$fingers * $fingerpitch / 2.0 + 0.15}]
    return [list $type $finger $length $fingers $fingerpitch $half]
}

# Generate each device cell once, without gate vias
array set generated {}
proc cell_of {name} {
    global device generated
    lassign [shape $name] type finger length fingers
    set key "$type $finger $length $fingers"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sg13g2::sg13_lv_${type}mos \
            w $finger l $length nf $fingers m 1 guard 0 topc 0 botc 1 viagate 0 doports 0]
    }
    return $generated($key)
}

# Lay out one row in x, with taps between the devices and gaps between wells
# Each item of a row is {what x name body}. Each terminal is {net x dy
# direction}, with dy from the row's bottom edge and the direction up for
# drains and sources, down for gates.
proc plan_row {kind names} {
    global device gap tapgap tapwidth tapspan wellgap
    set items {}
    set x 0.0
    set lasttap -1e9
    set body ""
    set height 1.0
    foreach name $names {
        if {$name eq "RZR"} {
            set nextbody vss
            set half 1.0
            set tall 6.5
        } else {
            lassign $device($name) type wtotal length fingers drain gate source nextbody
            lassign [shape $name] type finger length fingers fingerpitch half
            set tall $finger
        }
        set height [expr {max($height, $tall)}]

        # close the well and open the next one where the body changes
        if {$body ne "" && $nextbody ne $body} {
            set x [expr {$x - $gap + $tapgap}]
            lappend items [list tap [expr {$x + $tapwidth / 2}] "" $body]
            set x [expr {$x + $tapwidth + $wellgap + 1.2}]
            set lasttap -1e9
        }
        set body $nextbody

        # insert a tap where the last one is too far
        if {$x + 2 * $half - $lasttap > $tapspan} {
            if {[llength $items] > 0} {set x [expr {$x - $gap + $tapgap}]}
            lappend items [list tap [expr {$x + $tapwidth / 2}] "" $body]
            set lasttap [expr {$x + $tapwidth / 2}]
            set x [expr {$x + $tapwidth + $tapgap}]
        }
        lappend items [list dev [expr {$x + $half}] $name $body]
        set x [expr {$x + 2 * $half + $gap}]
    }
    set x [expr {$x - $gap + $tapgap}]
    lappend items [list tap [expr {$x + $tapwidth / 2}] "" $body]
    set x [expr {$x + $tapwidth}]
    return [list $kind $items $x $height]
}

# Terminals of a planned row
proc terminals {plan} {
    global device
    lassign $plan kind items width height
    set result {}
    foreach item $items {
        lassign $item what x name body
        if {$what eq "tap"} {
            lappend result [list $body $x [expr {$height / 2}] up]
            continue
        }
        if {$name eq "RZR"} {
            lappend result [list ccz $x 6.08 up]
            lappend result [list rep $x 0.52 down]
            continue
        }
        lassign $device($name) type wtotal length fingers drain gate source
        lassign [shape $name] type finger length fingers fingerpitch half
        set first [expr {$x - ($fingers - 1) * $fingerpitch / 2.0}]
        lappend result [list $gate $first -0.75 down]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            lappend result [list $net [expr {$x + ($k - $fingers / 2.0) * $fingerpitch}] \
                [expr {$finger / 2}] up]
        }
    }
    return $result
}

# Draw a planned row with its bottom edge at y
proc draw_row {plan y} {
    global device tapwidth
    lassign $plan kind items width height
    set wells {}
    foreach item $items {
        lassign $item what x name body
        if {$what eq "tap"} {
            set top [expr {$y + $height}]
            if {$kind eq "p"} {
                rect ntap [expr {$x - $tapwidth / 2}] $y [expr {$x + $tapwidth / 2}] $top
                rect ntapc [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$x + 0.1}] [expr {$top - 0.2}]
            } else {
                rect ptap [expr {$x - $tapwidth / 2}] $y [expr {$x + $tapwidth / 2}] $top
                rect ptapc [expr {$x - 0.1}] [expr {$y + 0.2}] [expr {$x + 0.1}] [expr {$top - 0.2}]
            }
            rect metal1 [expr {$x - 0.15}] [expr {$y + 0.1}] [expr {$x + 0.15}] [expr {$top - 0.1}]
            rect metal2 [expr {$x - 0.1}] [expr {$y + 0.25}] [expr {$x + 0.1}] [expr {$top - 0.25}]
            rect via1 [expr {$x - 0.1}] [expr {$y + 0.3}] [expr {$x + 0.1}] [expr {$top - 0.3}]
            set left [expr {$x - $tapwidth / 2}]
            set right [expr {$x + $tapwidth / 2}]
        } elseif {$name eq "RZR"} {
            global resistor
            box values 0 0 0 0
            getcell $resistor child 0 0 parent [on_grid [expr {$x - 0.25}]]um [on_grid [expr {$y + 0.8}]]um
            foreach end {0.52 6.08} {
                rect metal2 [expr {$x - 0.1}] [expr {$y + $end - 0.15}] [expr {$x + 0.1}] [expr {$y + $end + 0.15}]
                rect via1 [expr {$x - 0.1}] [expr {$y + $end - 0.1}] [expr {$x + 0.1}] [expr {$y + $end + 0.1}]
            }
            set left [expr {$x - 1.0}]
            set right [expr {$x + 1.0}]
        } else {
            lassign [shape $name] type finger length fingers fingerpitch half
            box values 0 0 0 0
            getcell [cell_of $name] child 0 0 parent [on_grid $x]um [on_grid [expr {$y + $finger / 2}]]um
            set first [expr {$x - ($fingers - 1) * $fingerpitch / 2.0}]
            set last [expr {$x + ($fingers - 1) * $fingerpitch / 2.0}]

            # tie the fingers' gate contacts in metal1, then drop to metal2 below the row
            rect metal1 [expr {$first - 0.1}] [expr {$y - 0.32}] [expr {$last + 0.1}] [expr {$y - 0.12}]
            rect metal1 [expr {$first - 0.15}] [expr {$y - 0.95}] [expr {$first + 0.15}] [expr {$y - 0.12}]
            rect metal2 [expr {$first - 0.1}] [expr {$y - 0.9}] [expr {$first + 0.1}] [expr {$y - 0.6}]
            rect via1 [expr {$first - 0.1}] [expr {$y - 0.85}] [expr {$first + 0.1}] [expr {$y - 0.65}]
            set left [expr {$x - $half}]
            set right [expr {$x + $half}]
        }

        # collect the extent of each well
        if {$kind eq "p"} {
            if {[llength $wells] > 0 && [lindex $wells end 0] eq $body} {
                lset wells end 2 $right
            } else {
                lappend wells [list $body $left $right]
            }
        }
    }
    foreach well $wells {
        lassign $well body left right
        rect nwell [expr {$left - 0.6}] [expr {$y - 0.6}] [expr {$right + 0.6}] [expr {$y + $height + 0.6}]
    }
}

# Common-centroid order of unit groups on a grid of rows by columns
# Singles go to the centre pairs first, then every group takes one pair of
# slots, mirrored through the centre, in turn. A centre slot that is its own
# mirror holds a dummy.
proc centroid {rows columns singles groups fill} {
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dy [expr {($r - ($rows - 1) / 2.0) * 2.0}]
            set dx [expr {$c - ($columns - 1) / 2.0}]
            lappend slots [list [expr {$dx * $dx + $dy * $dy}] $r $c]
        }
    }
    set slots [lsort -real -index 0 $slots]
    array set grid {}
    set pairs {}
    foreach slot $slots {
        lassign $slot d r c
        if {[info exists grid($r,$c)]} continue
        set rm [expr {$rows - 1 - $r}]
        set cm [expr {$columns - 1 - $c}]
        set grid($r,$c) ""
        set grid($rm,$cm) ""
        lappend pairs [list $r $c $rm $cm]
    }
    set order {}
    foreach single $singles {lappend order $single}
    set remaining $groups
    while {[llength $remaining] > 0} {
        set next {}
        foreach {name count} $remaining {
            lappend order [list $name $name]
            if {$count > 2} {lappend next $name [expr {$count - 2}]}
        }
        set remaining $next
    }
    set index 0
    foreach pair $pairs {
        lassign $pair r c rm cm
        if {$r == $rm && $c == $cm} {
            set grid($r,$c) $fill
            continue
        }
        if {$index < [llength $order]} {
            lassign [lindex $order $index] a b
        } else {
            set a $fill
            set b $fill
        }
        set grid($r,$c) $a
        set grid($rm,$cm) $b
        incr index
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {lappend line $grid($r,$c)}
        lappend result $line
    }
    return $result
}

# Take the compensation resistor from the kit's KLayout PCell
# Magic writes no EXTBlock for its own rppd, so the PCell's GDS is read
# read-only and written back unchanged.
file mkdir build/layout
set pcell {
import os, sys
sys.path[:0] = [os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python", p)
                for p in ("", "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cp_rzr")
resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "5u", "b": 0})
top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
layout.write(sys.argv[1])
}
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
exec $python -c $pcell build/layout/cp_rzr.gds
gds readonly true
gds read build/layout/cp_rzr.gds
load cp
set resistor cp_rzr

# Rows from the bottom up
set plans {}

# nmos mirror array, down and replica groups interleaved, dummies at both ends
set narray [centroid 6 10 {{MND0 MNR0}} {MNDF 12 MNRF 12 MND3 8 MNR3 8 MND2 4 MNR2 4 MND1 2 MNR1 2} DUMN]
foreach line $narray {
    lappend plans [plan_row n [concat DUMN $line DUMN]]
}

# nmos switches, inverters and the compensation resistor
# The down steering pair and its replica switch stand together between dummies.
lappend plans [plan_row n {MNENB MNPREB MNTB0 MNTB1 MNTB2 MNTB3 MNSF MNS0 MNS1 MNS2 MNS3
    MNRSF MNRS0 MNRS1 MNRS2 MNRS3 MNSP DUSN MNDN MNDO MNRW DUSN MNE
    MNINC MNINP MNOUT MNZ RZR}]

# nmos of both amplifiers
lappend plans [plan_row n {MNABN MNAT MNAT MNA1 MNA2 MNAD2 MNAO2 MNAD1 MNAD3 MNAO1 MNAO3
    MNBBN MNBT MNBT MNBT MNBT MNB1 MNB2}]
lappend plans [plan_row n {MNBD2 MNBO2 MNBO2 MNBO2 MNBO2 MNBD1 MNBO1 MNBO1 MNBO1 MNBO1 MNBD3 MNBO3}]

# pmos switches and inverters, then the wells on sw and vbuf
# The up steering pair and its replica switch stand together between dummies.
lappend plans [plan_row p {MPENB MPPREB MPTB0 MPTB1 MPTB2 MPTB3 MPS MPSF MPS0 MPS1 MPS2 MPS3
    MPRSF MPRS0 MPRS1 MPRS2 MPRS3 MPSP MPINP DUSP MPUP MPUO MPRW DUSP
    MPE MPINC MPOUT MPZ}]

# pmos of both amplifiers
lappend plans [plan_row p {MPAD1 MPAD2 MPAO1 MPAO2 MPAD3 MPAO3 MPA1 MPA2 MPB1 MPB2}]
lappend plans [plan_row p {MPBD1 MPBO1 MPBO1 MPBO1 MPBO1 MPBD2 MPBO2 MPBD3 MPBO3 MPBO3 MPBO3 MPBO3}]

# pmos mirror array: reference, up and replica groups interleaved, amplifier tails outside
set parray [centroid 5 18 {{MPU0 MPR0} {MP0 MPABN}} \
    {MPUF 12 MPRF 12 MPU3 8 MPR3 8 MPU2 4 MPR2 4 MPU1 2 MPR1 2 MPAT 2 MPBBN 6 MPBT 24} DUMP]
foreach line $parray {
    lappend plans [plan_row p [concat DUMP $line DUMP]]
}

# Channels: drains and sources of the row below, then gates of the row above
set rowcount [llength $plans]
set channels {}
for {set i 0} {$i <= $rowcount} {incr i} {
    set low {}
    set high {}
    if {$i > 0} {
        foreach t [terminals [lindex $plans [expr {$i - 1}]]] {
            if {[lindex $t 3] eq "up"} {lappend low [lindex $t 0]}
        }
    }
    if {$i < $rowcount} {
        foreach t [terminals [lindex $plans $i]] {
            if {[lindex $t 3] eq "down"} {lappend high [lindex $t 0]}
        }
    }
    lappend channels [list [lsort -unique $low] [lsort -unique $high]]
}

# Row and track heights
set y 0.0
set rowy {}
set tracky {}
array set tracks {}
for {set i 0} {$i <= $rowcount} {incr i} {
    lassign [lindex $channels $i] low high
    set y [expr {$y + $margin}]
    set lowy {}
    foreach net $low {
        lappend lowy $net $y
        lappend tracks($net) [list $i low $y]
        set y [expr {$y + $pitch}]
    }
    set highy {}
    foreach net $high {
        lappend highy $net $y
        lappend tracks($net) [list $i high $y]
        set y [expr {$y + $pitch}]
    }
    lappend tracky [list $lowy $highy]
    set y [expr {$y + $margin}]
    if {$i < $rowcount} {
        lappend rowy $y
        set y [expr {$y + [lindex $plans $i 3] + $margin}]
    }
}
set top $y

# Terminal positions of every net
array set netx {}
foreach plan $plans {
    foreach t [terminals $plan] {lappend netx([lindex $t 0]) [lindex $t 1]}
}

# Capacitor heights, largest at the bottom, and the heights of their tabs
set capnets {iunit vdd vn ccz vbuf vss}
set caps {}
set jumps {}
set capy 2.0
foreach {size topnet bottomnet} {58 vbuf vss 40 vn ccz 20 iunit vdd} {
    set cy [expr {$capy + $size / 2.0 + 0.6}]
    lappend caps [list $size $cy $topnet $bottomnet]
    lappend jumps $bottomnet [expr {$cy - 4.0}] $topnet [expr {$cy + 4.0}]
    set capy [expr {$capy + $size + 4.0}]
}

# Trunks in metal4 for every net with more than one track
# Each trunk takes the free column of the trunk grid nearest the median of
# its terminals, longest trunks first.
set order {}
foreach net [array names tracks] {
    if {[llength $tracks($net)] < 2 && $net ni $capnets} continue
    set ys {}
    foreach t $tracks($net) {lappend ys [lindex $t 2]}
    foreach {jnet jy} $jumps {if {$jnet eq $net} {lappend ys $jy}}
    set ys [lsort -real $ys]
    set xs [lsort -real $netx($net)]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lappend order [list [expr {[lindex $ys end] - [lindex $ys 0]}] $net [lindex $ys 0] [lindex $ys end] $middle]
}
array set trunk {}
set placed {}
foreach entry [lsort -real -decreasing -index 0 $order] {
    lassign $entry length net low high middle
    set column [expr {round($middle / $trunkpitch)}]
    set found 0
    for {set step 0} {!$found} {incr step} {
        foreach candidate [list [expr {$column + $step}] [expr {$column - $step}]] {
            if {$candidate < 1} continue
            set found 1
            foreach other $placed {
                lassign $other ocolumn olow ohigh
                if {$ocolumn == $candidate && $olow < $high + 1.0 && $ohigh > $low - 1.0} {
                    set found 0
                    break
                }
            }
            if {$found} break
        }
    }
    set trunk($net) [expr {$candidate * $trunkpitch}]
    lappend placed [list $candidate $low $high]
}
set widest 0
foreach plan $plans {set widest [expr {max($widest, [lindex $plan 2])}]}
foreach net [array names trunk] {set widest [expr {max($widest, $trunk($net))}]}

# Draw rows, stubs and tracks
array set span {}
for {set i 0} {$i < $rowcount} {incr i} {
    set plan [lindex $plans $i]
    set yb [lindex $rowy $i]
    draw_row $plan $yb
    puts "cp: row $i at [on_grid $yb] um, [llength [lindex $plan 1]] items"
    lassign [lindex $tracky $i] dummy below
    lassign [lindex $tracky [expr {$i + 1}]] above dummy
    foreach t [terminals $plan] {
        lassign $t net x dy direction
        set from [expr {$yb + $dy}]
        if {$direction eq "down"} {
            set ty [dict get $below $net]
            set key "$i,high,$net"
        } else {
            set ty [dict get $above $net]
            set key "[expr {$i + 1}],low,$net"
        }
        rect metal2 [expr {$x - 0.1}] [expr {min($from, $ty)}] [expr {$x + 0.1}] [expr {max($from, $ty)}]
        rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        if {[info exists span($key)]} {
            lassign $span($key) ty0 x1 x2
            set span($key) [list $ty [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            set span($key) [list $ty $x $x]
        }
    }
}
foreach key [array names span] {
    lassign [split $key ,] channel group net
    lassign $span($key) ty x1 x2
    set x2 [expr {max($x2, $x1 + 0.3)}]
    if {[info exists trunk($net)]} {
        set x1 [expr {min($x1, $trunk($net))}]
        set x2 [expr {max($x2, $trunk($net))}]
        rect via3 [expr {$trunk($net) - 0.15}] [expr {$ty - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$ty + 0.15}]
    }
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}

# Capacitors beside the rows
set capx [expr {$widest + 6.0}]
foreach entry $caps {
    lassign $entry size cy topnet bottomnet
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    set cx [expr {$capx + $size / 2.0 + 0.6}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent [on_grid $cx]um [on_grid $cy]um
    set left [expr {$cx - $size / 2.0 - 0.6}]

    # bottom plate: metal5 tab to its trunk
    set jy [expr {$cy - 4.0}]
    rect metal5 [expr {$trunk($bottomnet) - 0.5}] [expr {$jy - 0.5}] [expr {$left + 0.5}] [expr {$jy + 0.5}]

    # top plate: TopMetal1 out of the plate, TopVia1 down to a metal5 tab
    set jy [expr {$cy + 4.0}]
    set vx [expr {$left - 4.0}]
    rect metal6 [expr {$vx - 1.0}] [expr {$jy - 1.0}] [expr {$cx - $size / 2.0 + 1.5}] [expr {$jy + 1.0}]
    rect via5 [expr {$vx - 0.5}] [expr {$jy - 0.5}] [expr {$vx + 0.5}] [expr {$jy + 0.5}]
    rect metal5 [expr {$trunk($topnet) - 0.5}] [expr {$jy - 0.5}] [expr {$vx + 0.5}] [expr {$jy + 0.5}]
}

# Trunks, from their lowest to their highest connection
foreach net [array names trunk] {
    set ys {}
    foreach t $tracks($net) {lappend ys [lindex $t 2]}
    foreach {jnet jy} $jumps {
        if {$jnet eq $net} {
            lappend ys $jy
            rect via4 [expr {$trunk($net) - 0.15}] [expr {$jy - 0.15}] [expr {$trunk($net) + 0.15}] [expr {$jy + 0.15}]
        }
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$trunk($net) - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$trunk($net) + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Guard ring of substrate taps around the cell
# The contact strips stop 1.2 um short of the corners, so that no two cut
# arrays meet.
set ringgap 2.0
select top cell
lassign [box values] cellx1 celly1 cellx2 celly2
set left [expr {$cellx1 - $ringgap - $tapwidth}]
set bottom [expr {$celly1 - $ringgap - $tapwidth}]
set right [expr {$cellx2 + $ringgap + $tapwidth}]
set ceiling [expr {$celly2 + $ringgap + $tapwidth}]
foreach {x1 y1 x2 y2} [list $left $bottom [expr {$left + $tapwidth}] $ceiling \
        [expr {$right - $tapwidth}] $bottom $right $ceiling] {
    set xc [expr {($x1 + $x2) / 2.0}]
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$xc - 0.1}] [expr {$y1 + 1.2}] [expr {$xc + 0.1}] [expr {$y2 - 1.2}]
    rect metal1 [expr {$xc - 0.15}] [expr {$y1 + 0.35}] [expr {$xc + 0.15}] [expr {$y2 - 0.35}]
}
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + $tapwidth}] \
        $left [expr {$ceiling - $tapwidth}] $right $ceiling] {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 1.2}] [expr {$yc - 0.1}] [expr {$x2 - 1.2}] [expr {$yc + 0.1}]
    rect metal1 [expr {$x1 + 0.35}] [expr {$yc - 0.15}] [expr {$x2 - 0.35}] [expr {$yc + 0.15}]
}

# strap the ring to the first tap of every nmos row, which is on vss
for {set i 0} {$i < $rowcount} {incr i} {
    lassign [lindex $plans $i] kind items width height
    if {$kind ne "n"} continue
    set firsttap [lindex $items 0]
    if {[lindex $firsttap 0] ne "tap" || [lindex $firsttap 3] ne "vss"} {
        error "cp: row $i does not begin with a vss tap"
    }
    set ym [expr {[lindex $rowy $i] + $height / 2.0}]
    rect metal1 [expr {$left + 0.35}] [expr {$ym - 0.2}] [expr {[lindex $firsttap 1] + 0.15}] [expr {$ym + 0.2}]
}
puts "cp: guard ring [on_grid $left] [on_grid $bottom] [on_grid $right] [on_grid $ceiling]"

# Port labels on each port's trunk, or on its one track
set index 1
foreach port {up upb dn dnb trim0 trim1 trim2 trim3 en pre_en vpre iunit vcp vz vdd vss} {
    if {[info exists trunk($port)]} {
        set x $trunk($port)
        set ys {}
        foreach t $tracks($port) {lappend ys [lindex $t 2]}
        set ty [lindex [lsort -real $ys] 0]
        box values [on_grid [expr {$x - 0.15}]] [on_grid [expr {$ty - 0.15}]] [on_grid [expr {$x + 0.15}]] [on_grid [expr {$ty + 0.15}]]
        label $port c metal4
    } else {
        set ty [lindex $tracks($port) 0 2]
        set key "[lindex $tracks($port) 0 0],[lindex $tracks($port) 0 1],$port"
        set x [lindex $span($key) 1]
        box values [on_grid [expr {$x - 0.15}]] [on_grid [expr {$ty - 0.15}]] [on_grid [expr {$x + 0.15}]] [on_grid [expr {$ty + 0.15}]]
        label $port c metal3
    }
    port make $index
    incr index
}

# Write the GDS
select top cell
puts "cp: [box values]"
gds write build/layout/cp.gds
quit -noprompt
