# Carrune LNA core layout

# Sizes
set mn_w      2.5
set mn_l      0.15
set mn1_nf    56
set mn2_nf    132
set mnr_nf    8
set mnc_nf    300
set mnc_side_nf 50
set mnrc_nf   24
set mp1_w     4.0
set mp1_l     0.35
set mp1_nf    28
set mf_w      2.8
set mf_l      0.25
set mf_nf     30
set mpb_w     5.0
set mpb_l     0.5
set mpb_nf    30
set cx_unit   23
set cx_units  6
set cf_unit   23
set cpr_unit  54
set rf_l      5.7
set rbn_l     10
set rbf_l     20
set rpr_l     24

# Spacings and wire widths (um)
set well_ext  0.265
set ring_sep  0.8
set well_gap  4.5
set dnw_margin 2.0
set strap_w   1.0
set strap_pitch 4.0
set join_w    0.8
set xn_strap_w 0.7
set x_riser_w 1.0
set bar_w     1.2

# Rails and straps
# The metal2 rails carry metal3 bars, and metal4 where no signal metal is near, to
# bring the rails' current density towards the PDK maintainers' estimated limits
# (0.65 mA/um on metal2, 1.5 mA/um on metal3 and metal4).
set rail_w    6.0
set supply_strap_w 1.0

# Find the output folder
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
} else {
    set out [pwd]
}
file mkdir $out
cd $out

# Start from nothing, because Magic would read back an earlier run's cells.
file delete {*}[glob -nocomplain lna_core.mag lna_core.gds sky130_fd_pr__*.mag]
load lna_core
box values 0 0 0 0

proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc um {v} {
    return "[format %.3f [grid $v]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Paint a via with its lower and upper metal laps
proc via {kind x0 y0 x1 y1} {
    set laps {via1 {m1 0.03 m2 0.03} via2 {m2 0.045 m3 0.025} via3 {m3 0.03 m4 0.005}}
    foreach {metal lap} [dict get $laps $kind] {
        rect $metal [expr {$x0 - $lap}] [expr {$y0 - $lap}] [expr {$x1 + $lap}] [expr {$y1 + $lap}]
    }
    rect $kind $x0 $y0 $x1 $y1
}

# Generate, measure and place kit devices
proc makecell {dev args} {
    return [magic::gencell_makecell sky130::$dev {*}$args]
}

proc fixed {cell} {
    return [lmap v [cellname property $cell FIXED_BBOX] {expr {$v * 0.005}}]
}

proc put {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Label nets and ports on a piece of metal
proc label_net {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc label_port {name layer x0 y0 x1 y1 index} {
    label_net $name $layer $x0 $y0 $x1 $y1
    port make $index
}

# The generator's gate contact rows sit this far beyond the channel edge.
set gate_offset {n 0.275 p 0.32}

# Generate a MOS cell and find its finger pitch
proc mos_cell {dev w l nf} {
    set cell [makecell $dev w $w l $l nf $nf guard 1]
    # Measure the finger pitch against a two-finger cell of the same size.
    set probe [makecell $dev w $w l $l nf 2 guard 1]
    lassign [fixed $cell] x0 - x1
    lassign [fixed $probe] p0 - p1
    cellname delete $probe
    set pitch [grid [expr {(($x1 - $x0) - ($p1 - $p0)) / ($nf - 2)}]]
    return [list $cell $pitch]
}

# Place a MOS cell and return its wiring grid
proc mos_place {name dev type w l nf x y} {
    global gate_offset
    lassign [mos_cell $dev $w $l $nf] cell pitch
    put $cell $name $x $y
    lassign [fixed $cell] - - fx fy
    ring_metal $x $y $fx $fy
    set hw [expr {$w / 2.0}]
    set yg [expr {$hw + [dict get $gate_offset $type] + 0.045}]
    return [dict create x $x y $y nf $nf pitch $pitch hw $hw fx $fx fy $fy \
        xs0 [expr {$x - $nf * $pitch / 2.0}] \
        gt [expr {$y + $yg}] gb [expr {$y - $yg}] \
        up [list [expr {$y + 0.1}] [expr {$y + $hw - 0.35}]] \
        lo [list [expr {$y - $hw + 0.35}] [expr {$y - 0.1}]]]
}

proc stripe {m i} {
    return [expr {[dict get $m xs0] + $i * [dict get $m pitch]}]
}

# Find the x span of the upper (odd stripes) or lower (even stripes) bus
proc bus_span {m bus} {
    set nf [dict get $m nf]
    if {$bus eq "up"} {
        set first 1
        set last [expr {$nf % 2 ? $nf : $nf - 1}]
    } else {
        set first 0
        set last [expr {$nf % 2 ? $nf - 1 : $nf}]
    }
    return [list [expr {[stripe $m $first] - 0.16}] [expr {[stripe $m $last] + 0.16}]]
}

# Find where straps can land on buses of several devices
proc strap_span {args} {
    set x0 -1e9
    set x1 1e9
    foreach {m bus} $args {
        lassign [bus_span $m $bus] a b
        set x0 [expr {max($x0, $a + 0.5)}]
        set x1 [expr {min($x1, $b - 0.5)}]
    }
    return [list $x0 $x1]
}


# Join both gate rows just outside the ring and return the join's x span
proc gate_join {m side} {
    global join_w
    set width $join_w
    set x [dict get $m x]
    set fx [dict get $m fx]
    if {$side eq "left"} {
        set j1 [expr {$x - $fx - 0.45}]
        set j0 [expr {$j1 - $width}]
        set xa $j0
        set xb [stripe $m 0]
    } else {
        set j0 [expr {$x + $fx + 0.45}]
        set j1 [expr {$j0 + $width}]
        set xa [stripe $m [dict get $m nf]]
        set xb $j1
    }
    set gt [dict get $m gt]
    set gb [dict get $m gb]
    rect m2 $xa [expr {$gt - 0.19}] $xb [expr {$gt + 0.19}]
    rect m2 $xa [expr {$gb - 0.19}] $xb [expr {$gb + 0.19}]
    rect m2 $j0 [expr {$gb - 0.19}] $j1 [expr {$gt + 0.19}]
    return [list $j0 $j1]
}


# Cover a guard ring's local interconnect with contacted metal1
proc ring_metal {x y fx fy} {
    li_ring_metal [expr {$x - $fx}] [expr {$y - $fy}] [expr {$x + $fx}] [expr {$y + $fy}]
}

proc li_ring_metal {x0 y0 x1 y1} {
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y0 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x0 + 0.115}] [expr {$y1 + 0.115}]
    rect m1 [expr {$x1 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
    rect viali [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y0 + 0.085}]
    rect viali [expr {$x0 + 0.4}] [expr {$y1 - 0.085}] [expr {$x1 - 0.4}] [expr {$y1 + 0.085}]
    rect viali [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x0 + 0.085}] [expr {$y1 - 0.4}]
    rect viali [expr {$x1 - 0.085}] [expr {$y0 + 0.4}] [expr {$x1 + 0.085}] [expr {$y1 - 0.4}]
}

# Generate a resistor and return its ring half sizes
proc res_cell {variant l} {
    set cell [makecell sky130_fd_pr__res_high_po_$variant l $l guard 1]
    lassign [fixed $cell] - - fx fy
    return [list $cell $fx $fy]
}

# Find the end contact centre along the body
proc res_end {l} {
    return [expr {$l / 2.0 + 1.0}]
}

# List the bottom plates of a MIM array as the generator draws them
proc mim_plates {xc yc w l n} {
    set pitch [expr {$w + 3.06}]
    set first [expr {$xc - ($n * $pitch - 1.2) / 2.0}]
    set plates {}
    for {set k 0} {$k < $n} {incr k} {
        set x0 [expr {$first + $k * $pitch}]
        lappend plates [list $x0 [expr {$yc - $l / 2.0 - 0.2}] [expr {$x0 + $w + 1.86}] [expr {$yc + $l / 2.0 + 0.2}]]
    }
    return $plates
}

# Find a unit's top plate from its bottom plate
proc mim_top {plate} {
    lassign $plate x0 y0 x1 y1
    return [list [expr {$x0 + 0.395}] [expr {$y0 + 0.4}] [expr {$x1 - 1.46}] [expr {$y1 - 0.4}]]
}


# Place a block of a shared row, with no ring of its own, stripe 0 at x0
proc block_place {name dev type w l nf x0 y pitch} {
    global gate_offset
    set cell [makecell $dev w $w l $l nf $nf guard 0]
    put $cell $name [expr {$x0 + $nf * $pitch / 2.0}] $y
    set hw [expr {$w / 2.0}]
    set yg [expr {$hw + [dict get $gate_offset $type] + 0.045}]
    return [dict create x [expr {$x0 + $nf * $pitch / 2.0}] y $y nf $nf pitch $pitch hw $hw xs0 $x0 \
        gt [expr {$y + $yg}] gb [expr {$y - $yg}] \
        up [list [expr {$y + 0.1}] [expr {$y + $hw - 0.35}]] \
        lo [list [expr {$y - $hw + 0.35}] [expr {$y - 0.1}]]]
}

# Strap the gate contacts from the first block's first finger to the last block's last
# Below 0.26 um of length the generator puts even fingers' contacts at the bottom
# and odd ones at the top, so each metal1 row covers exactly its own contacts.
proc gate_rows {first last} {
    set p [dict get $first pitch]
    set s0 [stripe $first 0]
    set s1 [stripe $last [dict get $last nf]]
    set spans [list gt [expr {$s0 + 1.5 * $p - 0.165}] [expr {$s1 - 0.5 * $p + 0.165}] \
                    gb [expr {$s0 + 0.5 * $p - 0.165}] [expr {$s1 - 1.5 * $p + 0.165}]]
    foreach {row xa xb} $spans {
        set yc [dict get $first $row]
        rect m1 $xa [expr {$yc - 0.16}] $xb [expr {$yc + 0.16}]
    }
    return $spans
}

# Take a metal1 gate row up to metal2 over a span
proc gate_tap {yc x0 x1} {
    via via1 [expr {$x0 + 0.03}] [expr {$yc - 0.13}] [expr {$x1 - 0.03}] [expr {$yc + 0.13}]
    rect m2 $x0 [expr {$yc - 0.19}] $x1 [expr {$yc + 0.19}]
}

# Take both gate rows up to metal2 at one end and on to a join
proc gate_ends {m spans side join} {
    foreach {row xa xb} $spans {
        set yc [dict get $m $row]
        if {$side eq "left"} {
            gate_tap $yc $xa [expr {$xa + 0.8}]
            rect m2 $join [expr {$yc - 0.19}] [expr {$xa + 0.8}] [expr {$yc + 0.19}]
        } else {
            gate_tap $yc [expr {$xb - 0.8}] $xb
            rect m2 [expr {$xb - 0.8}] [expr {$yc - 0.19}] $join [expr {$yc + 0.19}]
        }
    }
}

# Take a block's odd stripes to its drain bus and its even ones to the source bus
# A dummy takes every stripe to the source bus.
proc block_stripes {m {dummy 0}} {
    set nf [dict get $m nf]
    lassign [dict get $m up] u0 u1
    lassign [dict get $m lo] l0 l1
    if {!$dummy} {
        lassign [bus_span $m up] a b
        rect m2 $a $u0 $b $u1
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [stripe $m $i]
        if {$i % 2 && !$dummy} {
            via via1 [expr {$xc - 0.13}] [expr {$u0 + 0.06}] [expr {$xc + 0.13}] [expr {$u1 - 0.06}]
        } else {
            via via1 [expr {$xc - 0.13}] [expr {$l0 + 0.06}] [expr {$xc + 0.13}] [expr {$l1 - 0.06}]
        }
    }
}

# Run a source bus under a row of blocks
proc source_bus {first last} {
    lassign [dict get $first lo] l0 l1
    rect m2 [expr {[stripe $first 0] - 0.16}] $l0 [expr {[stripe $last [dict get $last nf]] + 0.16}] $l1
}

# Tie a dummy's gate contacts to its own stripes on metal1
proc dummy_gates {m} {
    set p [dict get $m pitch]
    set y [dict get $m y]
    set hw [dict get $m hw]
    for {set i 0} {$i < [dict get $m nf]} {incr i} {
        set s [stripe $m $i]
        if {$i % 2} {
            set t [stripe $m [expr {$i + 1}]]
            rect m1 [expr {$s + 0.5 * $p - 0.165}] [expr {$y + $hw + 0.16}] [expr {$t + 0.115}] [expr {$y + $hw + 0.39}]
            rect m1 [expr {$t - 0.115}] [expr {$y + $hw - 0.05}] [expr {$t + 0.115}] [expr {$y + $hw + 0.39}]
        } else {
            rect m1 [expr {$s - 0.115}] [expr {$y - $hw - 0.39}] [expr {$s + 0.5 * $p + 0.165}] [expr {$y - $hw - 0.16}]
            rect m1 [expr {$s - 0.115}] [expr {$y - $hw - 0.39}] [expr {$s + 0.115}] [expr {$y - $hw + 0.05}]
        }
    }
}

# Draw a tap ring with contacted metal1 on its centre line
proc tap_ring {x0 y0 x1 y1 {type p}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    if {$type eq "p"} {
        sky130::guard_ring_draw psc psd
    } else {
        sky130::guard_ring_draw nsc nsd
    }
    li_ring_metal $x0 $y0 $x1 $y1
}

# Run a vertical metal3 strap with a via2 onto each metal2 span that it lands on
proc vstrap {x0 x1 y0 y1 args} {
    rect m3 $x0 $y0 $x1 $y1
    foreach span $args {
        lassign $span a b
        via via2 [expr {$x0 + 0.05}] [expr {$a + 0.05}] [expr {$x1 - 0.05}] [expr {$b - 0.05}]
    }
}

# Tie a guard ring to the source bus at one side only, so that no current runs in it
proc ring_tie {m side} {
    set x [dict get $m x]
    set fx [dict get $m fx]
    lassign [dict get $m lo] l0 l1
    set xr [expr {$side eq "left" ? $x - $fx : $x + $fx}]
    set xs [stripe $m [expr {$side eq "left" ? 0 : [dict get $m nf]}]]
    rect m2 [expr {min($xr, $xs) - 0.16}] $l0 [expr {max($xr, $xs) + 0.16}] $l1
    via via1 [expr {$xr - 0.13}] [expr {$l0 + 0.06}] [expr {$xr + 0.13}] [expr {$l1 - 0.06}]
}

# Wire a ringed device: gate rows, drain bus on odd stripes, source bus on even ones
# With rows left or right, the gates reach metal2 only at that end, for a join there.
proc dev_wire {m {rows full}} {
    set nf [dict get $m nf]
    set xa [stripe $m 0]
    set xb [stripe $m $nf]
    foreach row {gt gb} {
        set yc [dict get $m $row]
        rect m1 $xa [expr {$yc - 0.16}] $xb [expr {$yc + 0.16}]
        switch $rows {
            full {gate_tap $yc $xa $xb}
            left {gate_tap $yc $xa [expr {$xa + 0.8}]}
            right {gate_tap $yc [expr {$xb - 0.8}] $xb}
        }
    }
    lassign [dict get $m up] u0 u1
    lassign [dict get $m lo] l0 l1
    rect m2 {*}[lindex [bus_span $m up] 0] $u0 {*}[lindex [bus_span $m up] 1] $u1
    rect m2 {*}[lindex [bus_span $m lo] 0] $l0 {*}[lindex [bus_span $m lo] 1] $l1
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [stripe $m $i]
        if {$i % 2} {
            via via1 [expr {$xc - 0.13}] [expr {$u0 + 0.06}] [expr {$xc + 0.13}] [expr {$u1 - 0.06}]
        } else {
            via via1 [expr {$xc - 0.13}] [expr {$l0 + 0.06}] [expr {$xc + 0.13}] [expr {$l1 - 0.06}]
        }
    }
}

# List strap centres at a pitch inside a span, clear of keep-out spans
proc strap_sites {x0 x1 pitch width {keep_out {}}} {
    set sites {}
    for {set x [expr {$x0 + $width / 2.0}]} {$x + $width / 2.0 <= $x1} {set x [expr {$x + $pitch}]} {
        set clear 1
        foreach span $keep_out {
            lassign $span a b
            if {$x + $width / 2.0 > $a && $x - $width / 2.0 < $b} {
                set clear 0
            }
        }
        if {$clear} {
            lappend sites $x
        }
    }
    return $sites
}

# Row of MN1, MN2 and the VBN reference
# MN2 sits in two halves about the centre with MNR between them, MN1 in two halves
# at the ends, so the three share one centroid, and a dummy pair closes each end.
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
lassign [mos_cell $nfet $mn_w $mn_l 4] probe_cell pn
cellname delete $probe_cell
set y_n 0.0
set row_plan [list DL 2 MN1A [expr {$mn1_nf / 2}] MN2A [expr {$mn2_nf / 2}] MNR $mnr_nf \
    MN2B [expr {$mn2_nf / 2}] MN1B [expr {$mn1_nf / 2}] DR 2]
set s 0
foreach {name nf} $row_plan {
    set blk($name) [block_place $name $nfet n $mn_w $mn_l $nf [expr {$s * $pn}] $y_n $pn]
    incr s $nf
}
set row_nf $s
set row_x0 [expr {-0.57}]
set row_x1 [expr {$row_nf * $pn + 0.57}]
set row_fy 2.035
set x_mid [expr {$row_nf * $pn / 2.0}]
tap_ring $row_x0 [expr {$y_n - $row_fy}] $row_x1 [expr {$y_n + $row_fy}]

# Wire the row: one source bus, a drain bus per block, XN joined outside the ring
source_bus $blk(DL) $blk(DR)
foreach name {MN1A MN2A MNR MN2B MN1B} {
    block_stripes $blk($name)
}
foreach name {DL DR} {
    block_stripes $blk($name) 1
    dummy_gates $blk($name)
}
set xn_left [list [expr {$row_x0 - 0.45 - $join_w}] [expr {$row_x0 - 0.45}]]
set xn_right [list [expr {$row_x1 + 0.45}] [expr {$row_x1 + 0.45 + $join_w}]]
# XN runs in metal1 along the row, because metal2 there would face the drain buses.
set xn_left_rows [gate_rows $blk(MN1A) $blk(MN2A)]
set mnr_rows [gate_rows $blk(MNR) $blk(MNR)]
set xn_right_rows [gate_rows $blk(MN2B) $blk(MN1B)]
gate_ends $blk(MN1A) $xn_left_rows left [lindex $xn_left 0]
gate_ends $blk(MN1B) $xn_right_rows right [lindex $xn_right 1]
set gt_n [dict get $blk(MNR) gt]
set gb_n [dict get $blk(MNR) gb]
foreach join [list $xn_left $xn_right] {
    rect m2 [lindex $join 0] [expr {$gb_n - 0.19}] [lindex $join 1] [expr {$gt_n + 0.19}]
}

# VSS rail under the row, and the row's source straps down to it
set rail_n1 [expr {$y_n - $row_fy - 0.565}]
set rail_n0 [expr {$rail_n1 - $rail_w}]
set core_x0 [expr {[lindex $xn_left 0] - 4.0}]
set core_x1 [expr {[lindex $xn_right 1] + 4.0}]
rect m2 $core_x0 $rail_n0 $core_x1 $rail_n1
lassign [dict get $blk(MNR) lo] l0 l1
set mnr_keep [list [list [expr {[stripe $blk(MNR) 0] - 0.3}] [expr {[stripe $blk(MNR) $mnr_nf] + 0.3}]]]
set vss_straps {}
for {set k 4} {$k < $row_nf} {incr k 8} {
    set xs [expr {$k * $pn}]
    if {$xs + 0.5 > [lindex $mnr_keep 0 0] && $xs - 0.5 < [lindex $mnr_keep 0 1]} {
        continue
    }
    lappend vss_straps $xs
    vstrap [expr {$xs - $supply_strap_w / 2.0}] [expr {$xs + $supply_strap_w / 2.0}] [expr {$rail_n0 + 0.1}] [expr {$l1 - 0.15}] \
        [list $l0 [expr {$l1 - 0.2}]] [list [expr {$rail_n0 + 0.1}] [expr {$rail_n1 - 0.1}]]
}

# Tie the row's ring to the rail at one point
set xt [expr {$row_x0 + 2.0}]
rect m1 [expr {$xt - 0.3}] [expr {$rail_n1 - 0.5}] [expr {$xt + 0.3}] [expr {$y_n - $row_fy}]
via via1 [expr {$xt - 0.25}] [expr {$rail_n1 - 0.45}] [expr {$xt + 0.25}] [expr {$rail_n1 - 0.1}]

# Dummies of the other rows tie their rings the same way, so the rings carry no current.
puts "layout: NMOS row of $row_nf fingers, [llength $vss_straps] VSS straps"

# Straps of the VBN reference: NR up to MNRC, INB across MNR's gate rows
set x_nr [expr {[stripe $blk(MNR) 2] - 0.1}]
set x_inb [expr {[stripe $blk(MNR) 6] + 0.1}]
set mnr_up [dict get $blk(MNR) up]
set gt_mnr [list [expr {$gt_n - 0.19}] [expr {$gt_n + 0.19}]]
set gb_mnr [list [expr {$gb_n - 0.19}] [expr {$gb_n + 0.19}]]

# Place RBN over the row, its INB end on the INB strap and its XN end over XN
lassign [res_cell 0p35 $rbn_l] c_rbn fx_rbn fy_rbn
set rbn_end [res_end $rbn_l]
set y_rbn [expr {$y_n + $row_fy + 0.8 + $fx_rbn}]
set x_rbn [expr {$x_inb + $rbn_end}]
put $c_rbn RBN $x_rbn $y_rbn 90
ring_metal $x_rbn $y_rbn $fy_rbn $fx_rbn
set x_xn_rbn [expr {$x_rbn + $rbn_end}]
foreach xe [list $x_inb $x_xn_rbn] {
    via via1 [expr {$xe - 0.4}] [expr {$y_rbn - 0.13}] [expr {$xe + 0.4}] [expr {$y_rbn + 0.13}]
    rect m2 [expr {$xe - 0.43}] [expr {$y_rbn - 0.19}] [expr {$xe + 0.43}] [expr {$y_rbn + 0.19}]
}
gate_tap $gt_n [expr {$x_xn_rbn - 0.43}] [expr {$x_xn_rbn + 0.43}]
vstrap [expr {$x_xn_rbn - 0.4}] [expr {$x_xn_rbn + 0.4}] [expr {$gt_n - 0.19}] [expr {$y_rbn + 0.19}] \
    [list [expr {$y_rbn - 0.19}] [expr {$y_rbn + 0.19}]] $gt_mnr

# Cascode rows: MNC halves and MNRC in the first, MNC in two more above
set y_c1 [expr {$y_rbn + $fx_rbn + 0.8 + $row_fy}]
set c1_nf [expr {2 * $mnc_side_nf + $mnrc_nf + 4}]
set c1_x0 [expr {$x_mid - $c1_nf * $pn / 2.0}]
set mnca [block_place MNCA $nfet n $mn_w $mn_l $mnc_side_nf $c1_x0 $y_c1 $pn]
set mnrc [block_place MNRC $nfet n $mn_w $mn_l $mnrc_nf [expr {$c1_x0 + ($mnc_side_nf + 2) * $pn}] $y_c1 $pn]
set mncb [block_place MNCB $nfet n $mn_w $mn_l $mnc_side_nf [expr {$c1_x0 + ($mnc_side_nf + $mnrc_nf + 4) * $pn}] $y_c1 $pn]
set c1_rx0 [expr {$c1_x0 - 0.57}]
set c1_rx1 [expr {$c1_x0 + $c1_nf * $pn + 0.57}]
tap_ring $c1_rx0 [expr {$y_c1 - $row_fy}] $c1_rx1 [expr {$y_c1 + $row_fy}]
foreach m [list $mnca $mnrc $mncb] {
    block_stripes $m
    source_bus $m $m
}
set mnc_rows_nf [expr {($mnc_nf - 2 * $mnc_side_nf) / 2}]
set y_c2 [expr {$y_c1 + 2 * $row_fy + $ring_sep}]
set y_c3 [expr {$y_c2 + 2 * $row_fy + $ring_sep}]
set mnc2 [mos_place MNC2 $nfet n $mn_w $mn_l $mnc_rows_nf $x_mid $y_c2]
set mnc3 [mos_place MNC3 $nfet n $mn_w $mn_l $mnc_rows_nf $x_mid $y_c3]
dev_wire $mnc2
dev_wire $mnc3
set mnc_top [expr {$y_c3 + $row_fy}]

# Join the cascode gates on the right, outside the rings
set vbc_j0 [expr {$c1_rx1 + 0.45}]
set vbc_j1 [expr {$vbc_j0 + $join_w}]
foreach {row xa xb} [gate_rows $mnca $mncb] {
    gate_tap [dict get $mnca $row] $xa $xb
    rect m2 $xb [expr {[dict get $mnca $row] - 0.19}] $vbc_j1 [expr {[dict get $mnca $row] + 0.19}]
}
foreach m [list $mnc2 $mnc3] {
    set xb [stripe $m [dict get $m nf]]
    foreach row {gt gb} {
        set yc [dict get $m $row]
        rect m2 $xb [expr {$yc - 0.19}] $vbc_j1 [expr {$yc + 0.19}]
    }
}
rect m2 $vbc_j0 [expr {[dict get $mnca gb] - 0.19}] $vbc_j1 [expr {[dict get $mnc3 gt] + 0.19}]

# Tie the cascode rows' rings to each other and to the NMOS row's ring
set xt [expr {$x_mid - 20.0}]
foreach {ya yb} [list [expr {$y_n + $row_fy}] [expr {$y_c1 - $row_fy}] \
        [expr {$y_c1 + $row_fy}] [expr {$y_c2 - $row_fy}] [expr {$y_c2 + $row_fy}] [expr {$y_c3 - $row_fy}]] {
    rect m1 [expr {$xt - 0.3}] [expr {$ya - 0.115}] [expr {$xt + 0.3}] [expr {$yb + 0.115}]
}

# NR and INB straps between MNR and MNRC
vstrap [expr {$x_nr - 0.4}] [expr {$x_nr + 0.4}] [lindex $mnr_up 0] [lindex [dict get $mnrc lo] 1] \
    $mnr_up [dict get $mnrc lo]
gate_tap $gt_n [expr {$x_inb - 0.43}] [expr {$x_inb + 0.43}]
gate_tap $gb_n [expr {$x_inb - 0.43}] [expr {$x_inb + 0.43}]
vstrap [expr {$x_inb - 0.4}] [expr {$x_inb + 0.4}] [expr {$gb_n - 0.19}] [lindex [dict get $mnrc up] 1] \
    $gb_mnr $gt_mnr [list [expr {$y_rbn - 0.19}] [expr {$y_rbn + 0.19}]] [dict get $mnrc up]
puts "layout: cascode rows at y [format %.2f $y_c1] to [format %.2f $y_c3]"

# Generate the upper devices and the resistors
lassign [mos_cell $pfet $mp1_w $mp1_l [expr {$mp1_nf / 2}]] c_mp1
lassign [mos_cell $nfet $mf_w $mf_l $mf_nf] c_mf
lassign [mos_cell $pfet $mpb_w $mpb_l $mpb_nf] c_mpb
lassign [mos_cell $pfet $mpb_w $mpb_l 1] c_mpr
lassign [fixed $c_mp1] - - fx_mp1 fy_mp1
lassign [fixed $c_mf] - - fx_mf fy_mf
lassign [fixed $c_mpb] - - fx_mpb fy_mpb
lassign [fixed $c_mpr] - - fx_mpr fy_mpr
lassign [res_cell 5p73 $rf_l] c_rf fx_rf fy_rf

# Place RF and MP1's halves over MN1's halves, at the ends of the row
set rf_end [res_end $rf_l]
set y_rf [expr {$y_n + $row_fy + 1.0 + $fx_rf}]
set y_mp1 [expr {$y_rf + $fx_rf + 1.5 + $fy_mp1}]
set x_mp1a [dict get $blk(MN1A) x]
set x_mp1b [dict get $blk(MN1B) x]
set mp1a [mos_place MP1A $pfet p $mp1_w $mp1_l [expr {$mp1_nf / 2}] $x_mp1a $y_mp1]
set mp1b [mos_place MP1B $pfet p $mp1_w $mp1_l [expr {$mp1_nf / 2}] $x_mp1b $y_mp1]
dev_wire $mp1a left
dev_wire $mp1b right
ring_tie $mp1a right
ring_tie $mp1b left

# Place MPB, MPR and MF over the cascode rows, MF in its deep n-well at the well spacing
set y_p [expr {$mnc_top + $well_ext + 1.0 + 0.4 + $dnw_margin + $fy_mf}]
set mp1b_well_left [expr {$x_mp1b - $fx_mp1 - $well_ext}]
set dnw_x1 [expr {$mp1b_well_left - $well_gap - 0.4}]
set x_mf [expr {$dnw_x1 - $dnw_margin - $fx_mf}]
set dnw_x0 [expr {$x_mf - $fx_mf - $dnw_margin}]
set dnw_y0 [expr {$y_p - $fy_mf - $dnw_margin}]
set dnw_y1 [expr {$y_p + $fy_mf + $dnw_margin}]
set x_mpb [expr {$dnw_x0 - 0.4 - $well_gap - $well_ext - $fx_mpb}]
set x_mpr [expr {$x_mpb - $fx_mpb - 2.0 - $fx_mpr}]
set mf [mos_place MF $nfet n $mf_w $mf_l $mf_nf $x_mf $y_p]
set mpb [mos_place MPB $pfet p $mpb_w $mpb_l $mpb_nf $x_mpb $y_p]
set mpr [mos_place MPR $pfet p $mpb_w $mpb_l 1 $x_mpr $y_p]
box values [um $dnw_x0] [um $dnw_y0] [um $dnw_x1] [um $dnw_y1]
sky130::deep_nwell_draw
li_ring_metal [expr {$dnw_x0 - 0.03}] [expr {$dnw_y0 - 0.03}] [expr {$dnw_x1 + 0.03}] [expr {$dnw_y1 + 0.03}]
dev_wire $mf
dev_wire $mpb
dev_wire $mpr
ring_tie $mf left
ring_tie $mpb left
ring_tie $mpr left
set upper_top [expr {max($dnw_y1 + 0.4, $y_p + $fy_mpb)}]
puts "layout: MP1 halves at y [format %.2f $y_mp1], upper row at y [format %.2f $y_p]"

# N2 straps from MN2 through the cascode sources to MPB's drain
proc raised {span} {
    return [list [expr {[lindex $span 0] + 0.15}] [lindex $span 1]]
}
set n2_buses_left [list [raised [dict get $blk(MN2A) up]] [dict get $mnca lo] [dict get $mnc2 lo] [dict get $mnc3 lo]]
set n2_buses_right [list [raised [dict get $blk(MN2B) up]] [dict get $mncb lo] [dict get $mnc2 lo] [dict get $mnc3 lo]]
lassign [strap_span $blk(MN2A) up $mnca lo $mnc2 lo] nl0 nl1
lassign [strap_span $blk(MN2B) up $mncb lo $mnc2 lo] nr0 nr1
lassign [strap_span $mpb up] pb0 pb1
set keep [list [list [expr {$x_xn_rbn - 0.9}] [expr {$x_xn_rbn + 0.9}]] [list [expr {$x_nr - 1.0}] [expr {$x_inb + 1.0}]]]
set n2_straps [concat [strap_sites $nl0 $nl1 $strap_pitch $strap_w $keep] [strap_sites $nr0 $nr1 $strap_pitch $strap_w $keep]]
set mpb_up [dict get $mpb up]
foreach xs $n2_straps {
    set buses [expr {$xs < $x_mid ? $n2_buses_left : $n2_buses_right}]
    set y1 [lindex [dict get $mnc3 lo] 1]
    if {$xs - $strap_w / 2.0 >= $pb0 && $xs + $strap_w / 2.0 <= $pb1} {
        lappend buses $mpb_up
        set y1 [lindex $mpb_up 1]
    }
    vstrap [expr {$xs - $strap_w / 2.0}] [expr {$xs + $strap_w / 2.0}] [lindex $buses 0 0] $y1 {*}$buses
}

# RFOUT straps from the cascode drains to MF's source, between the N2 straps
lassign [strap_span $mf lo] f0 f1
set rfout_straps {}
foreach xn $n2_straps {
    set xs [expr {$xn + $strap_pitch / 2.0}]
    set row1 [expr {$xs < $x_mid ? $mnca : $mncb}]
    lassign [strap_span $row1 up $mnc2 up] r0 r1
    if {$xs - $strap_w / 2.0 < $r0 || $xs + $strap_w / 2.0 > $r1} {
        continue
    }
    set buses [list [dict get $row1 up] [dict get $mnc2 up] [dict get $mnc3 up]]
    set y1 [lindex [dict get $mnc3 up] 1]
    if {$xs - $strap_w / 2.0 >= $f0 && $xs + $strap_w / 2.0 <= $f1} {
        lappend buses [dict get $mf lo]
        set y1 [lindex [dict get $mf lo] 1]
    }
    vstrap [expr {$xs - $strap_w / 2.0}] [expr {$xs + $strap_w / 2.0}] [lindex $buses 0 0] $y1 {*}$buses
    lappend rfout_straps $xs
}
puts "layout: [llength $n2_straps] N2 and [llength $rfout_straps] RFOUT straps"


# VDD rail over the upper row, with the Y link on metal4 above it
set rail_p0 [expr {$upper_top + 1.5}]
set rail_p1 [expr {$rail_p0 + $rail_w}]
rect m2 $core_x0 $rail_p0 $core_x1 $rail_p1
set rail_p [list [expr {$rail_p0 + 0.1}] [expr {$rail_p1 - 0.1}]]
set y_link0 [expr {$rail_p0 + 2.5}]
set y_link1 [expr {$y_link0 + 1.0}]

# Strap a device bus up to the VDD rail
proc vdd_strap {xs width bus} {
    global rail_p0 rail_p1 rail_p
    vstrap [expr {$xs - $width / 2.0}] [expr {$xs + $width / 2.0}] [lindex $bus 0] [expr {$rail_p1 - 0.1}] $bus $rail_p
}

# Y straps from each MN1 half through its MP1 half to the Y link, VDD straps between them
# The Y straps start 2.5 um in from the row's end, to keep X's riser clear of Y.
set y_straps {}
set vdd_straps {}
foreach {half side sign} [list $mp1a A 1 $mp1b B -1] {
    set edge [expr {$x_mid - $sign * $x_mid}]
    foreach dx {6.7 9.7} {
        set xs [expr {$edge + $sign * $dx}]
        set bottom [raised [dict get $blk(MN1$side) up]]
        vstrap [expr {$xs - $strap_w / 2.0}] [expr {$xs + $strap_w / 2.0}] [lindex $bottom 0] $y_link1 \
            $bottom [dict get $half up]
        via via3 [expr {$xs - 0.4}] [expr {$y_link0 + 0.1}] [expr {$xs + 0.4}] [expr {$y_link1 - 0.1}]
        lappend y_straps $xs
    }
    foreach dx {8.2 11.2} {
        set xs [expr {$edge + $sign * $dx}]
        vdd_strap $xs 0.8 [dict get $half lo]
        lappend vdd_straps $xs
    }
}
set link_x0 [expr {min([lindex $y_straps 0], [lindex $y_straps 1]) - 0.5}]
set link_x1 [expr {max([lindex $y_straps 2], [lindex $y_straps 3]) + 0.5}]
rect m4 $link_x0 $y_link0 $link_x1 $y_link1

# VDD straps of the upper row, clear of the N2 and RFOUT straps that land there
proc clear_of {xs} {
    set spans {}
    foreach x $xs {
        lappend spans [list [expr {$x - 1.3}] [expr {$x + 1.3}]]
    }
    return $spans
}
lassign [strap_span $mpb lo] a b
foreach xs [strap_sites [expr {$a + 1.0}] $b 3.0 0.8 [clear_of $n2_straps]] {
    vdd_strap $xs 0.8 [dict get $mpb lo]
    lappend vdd_straps $xs
}

# Land MF's drain on a strap midway between each pair of RFOUT straps, so that its
# 4.4 mA at ff_hot spreads over enough via2 cuts on the two-row drain bus.
lassign [strap_span $mf up] a b
set mf_sites {}
foreach xr $rfout_straps {
    foreach xs [list [expr {$xr - $strap_pitch / 2.0}] [expr {$xr + $strap_pitch / 2.0}]] {
        if {$xs - 0.55 >= $a && $xs + 0.55 <= $b && $xs ni $mf_sites} {
            lappend mf_sites $xs
        }
    }
}
foreach xs $mf_sites {
    vdd_strap $xs 1.1 [dict get $mf up]
    lappend vdd_straps $xs
}
puts "layout: [llength $mf_sites] MF drain straps"
vdd_strap [stripe $mpr 0] 0.6 [dict get $mpr lo]

# Tie the deep n-well ring to the VDD rail at one point
set xt [expr {$dnw_x1 - 1.0}]
rect m1 [expr {$xt - 0.3}] [expr {$dnw_y1 - 0.1}] [expr {$xt + 0.3}] [expr {$rail_p0 + 0.6}]
via via1 [expr {$xt - 0.25}] [expr {$rail_p0 + 0.1}] [expr {$xt + 0.25}] [expr {$rail_p0 + 0.55}]
puts "layout: VDD rail at y [format %.2f $rail_p0], [llength $vdd_straps] VDD straps"

# Place RF in the left wing, its Y end on the outer Y strap and its X end on MP1A's gate join
lassign [gate_join $mp1a left] x_join0 x_join1
lassign [gate_join $mp1b right] x_joinb0 x_joinb1
set x_rf [expr {[lindex $y_straps 1] - $rf_end}]
put $c_rf RF $x_rf $y_rf 90
ring_metal $x_rf $y_rf $fy_rf $fx_rf
set rf_pad [expr {$fx_rf - 1.0}]
set xp [expr {$x_rf - $rf_end}]
via via1 [expr {$xp - 0.6}] [expr {$y_rf + 0.5}] [expr {$xp + 0.6}] [expr {$y_rf + $rf_pad}]
rect m2 [expr {min($xp - 0.63, $x_join0)}] [expr {$y_rf + 0.47}] [expr {$xp + 0.63}] [expr {[dict get $mp1a gb] + 0.19}]
set xp [lindex $y_straps 1]
via via1 [expr {$xp - 0.45}] [expr {$y_rf - $rf_pad}] [expr {$xp + 0.45}] [expr {$y_rf - 0.5}]
rect m2 [expr {$xp - 0.5}] [expr {$y_rf - $rf_pad - 0.03}] [expr {$xp + 0.5}] [expr {$y_rf + $rf_pad + 0.03}]
via via2 [expr {$xp - 0.45}] [expr {$y_rf + 0.5}] [expr {$xp + 0.45}] [expr {$y_rf + $rf_pad}]

# Tie MPR as a diode and take IPB up from its gate join
lassign [gate_join $mpr left] ipb_j0 ipb_j1
set s1 [stripe $mpr 1]
rect m2 [expr {$s1 - 0.16}] [lindex [dict get $mpr up] 1] [expr {$s1 + 0.16}] [dict get $mpr gt]
set x_ipb [expr {($ipb_j0 + $ipb_j1) / 2.0}]
set mpr_join [list [expr {[dict get $mpr gb] - 0.19}] [expr {[dict get $mpr gt] + 0.19}]]

# Take VBP up from MPB's gate join and YF up from MF's, toward the resistors over the rail
lassign [gate_join $mpb right] vbp_j0 vbp_j1
set x_vbp [expr {($vbp_j0 + $vbp_j1) / 2.0}]
set mpb_join [list [expr {[dict get $mpb gb] - 0.19}] [expr {[dict get $mpb gt] + 0.19}]]
lassign [gate_join $mf left] yf_j0 yf_j1
set x_yf [expr {($yf_j0 + $yf_j1) / 2.0}]
set mf_join [list [expr {[dict get $mf gb] - 0.19}] [expr {[dict get $mf gt] + 0.19}]]

# Place RPR and RBF in a row over the rail, IPB and YF ends on their straps
lassign [res_cell 0p35 $rpr_l] c_rpr fx_rpr fy_rpr
lassign [res_cell 0p35 $rbf_l] c_rbf fx_rbf fy_rbf
set rpr_end [res_end $rpr_l]
set rbf_end [res_end $rbf_l]
set y_a [expr {$rail_p1 + 0.8 + $fx_rpr}]
set x_rpr [expr {$x_ipb + $rpr_end}]
set x_rbf [expr {$x_yf + $rbf_end}]
put $c_rpr RPR $x_rpr $y_a 90
put $c_rbf RBF $x_rbf $y_a 90
ring_metal $x_rpr $y_a $fy_rpr $fx_rpr
ring_metal $x_rbf $y_a $fy_rbf $fx_rbf
set head [list [expr {$y_a - 0.19}] [expr {$y_a + 0.19}]]
set x_vbp_end [expr {$x_rpr + $rpr_end}]
set x_vbf [expr {$x_rbf + $rbf_end}]
foreach xe [list $x_ipb $x_vbp_end $x_yf $x_vbf] {
    via via1 [expr {$xe - 0.4}] [expr {$y_a - 0.13}] [expr {$xe + 0.4}] [expr {$y_a + 0.13}]
    rect m2 [expr {$xe - 0.43}] [expr {$y_a - 0.19}] [expr {$xe + 0.43}] [expr {$y_a + 0.19}]
}
vstrap [expr {$x_ipb - 0.3}] [expr {$x_ipb + 0.3}] [lindex $mpr_join 0] [expr {$y_a + 0.19}] $mpr_join $head
vstrap [expr {$x_vbp - 0.3}] [expr {$x_vbp + 0.3}] [lindex $mpb_join 0] [expr {$y_a + 0.19}] $mpb_join $head
rect m2 [expr {min($x_vbp, $x_vbp_end) - 0.43}] [expr {$y_a - 0.19}] [expr {max($x_vbp, $x_vbp_end) + 0.43}] [expr {$y_a + 0.19}]
vstrap [expr {$x_yf - 0.3}] [expr {$x_yf + 0.3}] [lindex $mf_join 0] [expr {$y_a + 0.19}] $mf_join $head

# Place CPR and CF over the resistors
set y_b0 [expr {$y_a + $fx_rpr + 1.0}]
set cf_w [expr {$cf_unit + 1.86}]
set cpr_w [expr {$cpr_unit + 1.86}]
set x_cf [expr {$x_yf + 1.8 + $cf_w / 2.0}]
set x_cpr [expr {$x_yf - 1.8 - $cpr_w / 2.0}]
set y_cf [expr {$y_b0 + $cf_unit / 2.0 + 0.2}]
set y_cpr [expr {$y_b0 + $cpr_unit / 2.0 + 0.2}]
put [makecell sky130_fd_pr__cap_mim_m3_1 w $cf_unit l $cf_unit nx 1 ny 1] CF $x_cf $y_cf
put [makecell sky130_fd_pr__cap_mim_m3_1 w $cpr_unit l $cpr_unit nx 1 ny 1] CPR $x_cpr $y_cpr
set cf_plate [lindex [mim_plates $x_cf $y_cf $cf_unit $cf_unit 1] 0]
set cpr_plate [lindex [mim_plates $x_cpr $y_cpr $cpr_unit $cpr_unit 1] 0]

# Bring YF into CF's top plate, and VBP from CPR's top plate down to RPR
lassign [mim_top $cf_plate] t0 t1 t2 t3
set yt [expr {$t1 + 2.0}]
rect m3 [expr {$x_yf - 0.3}] [expr {$y_a - 0.19}] [expr {$x_yf + 0.3}] [expr {$yt + 0.6}]
via via3 [expr {$x_yf - 0.25}] $yt [expr {$x_yf + 0.25}] [expr {$yt + 0.5}]
rect m4 [expr {$x_yf - 0.3}] [expr {$yt - 0.05}] [expr {$t0 + 1.0}] [expr {$yt + 0.55}]
lassign [mim_top $cpr_plate] p0 p1 p2 p3
set xv [expr {$x_vbp_end}]
rect m4 [expr {$xv - 0.5}] [expr {$y_a - 0.3}] [expr {$xv + 0.5}] [expr {$p1 + 1.0}]
via via3 [expr {$xv - 0.4}] [expr {$y_a - 0.2}] [expr {$xv + 0.4}] [expr {$y_a + 0.3}]
rect m3 [expr {$xv - 0.43}] [expr {$y_a - 0.25}] [expr {$xv + 0.43}] [expr {$y_a + 0.35}]
via via2 [expr {$xv - 0.3}] [expr {$y_a - 0.14}] [expr {$xv + 0.3}] [expr {$y_a + 0.14}]

# Take CF's bottom plate down to the Y link, and CPR's down to the VDD rail
proc free_site {x0 x1 taken {width 1.0}} {
    foreach xs [strap_sites $x0 $x1 0.5 $width [clear_of $taken]] {
        return $xs
    }
    error "layout: no free strap site between $x0 and $x1"
}
set taken [concat $vdd_straps $y_straps $x_ipb $x_vbp $x_yf $x_vbp_end $x_vbf]
set xs [free_site [expr {[lindex $cf_plate 0] + 3.0}] [expr {[lindex $cf_plate 2] - 3.0}] $taken]
rect m3 [expr {$xs - 0.5}] $y_link0 [expr {$xs + 0.5}] [expr {[lindex $cf_plate 1] + 0.5}]
via via3 [expr {$xs - 0.4}] [expr {$y_link0 + 0.1}] [expr {$xs + 0.4}] [expr {$y_link1 - 0.1}]
set cf_y_strap $xs
foreach side {0 1} {
    set x0 [expr {$side ? ([lindex $cpr_plate 0] + [lindex $cpr_plate 2]) / 2.0 : [lindex $cpr_plate 0] + 2.0}]
    set xs [free_site $x0 [expr {$x0 + 20.0}] $taken]
    vstrap [expr {$xs - 0.5}] [expr {$xs + 0.5}] [expr {$rail_p0 + 0.1}] [expr {[lindex $cpr_plate 1] + 0.5}] $rail_p
}
puts "layout: resistors at y [format %.2f $y_a], CF and CPR from y [format %.2f $y_b0]"

# Place CX under the VSS rail and join its top plates with the X bar
set bar1 [expr {$rail_n0 - 0.8}]
set bar0 [expr {$bar1 - $bar_w}]
set y_cx [expr {$bar0 - 0.5 - $cx_unit / 2.0}]
put [makecell sky130_fd_pr__cap_mim_m3_1 w $cx_unit l $cx_unit nx $cx_units ny 1] CX $x_mid $y_cx
set cx_plates [mim_plates $x_mid $y_cx $cx_unit $cx_unit $cx_units]
# Keep each riser under 3 um wide, so that it does not count as wide metal4.
foreach plate $cx_plates {
    lassign [mim_top $plate] t0 - t2 t3
    set tc [expr {($t0 + $t2) / 2.0}]
    rect m4 [expr {$tc - 1.0}] [expr {$t3 - 0.5}] [expr {$tc + 1.0}] [expr {$bar0 + 0.1}]
}
set cx_x0 [lindex $cx_plates 0 0]
set cx_x1 [lindex $cx_plates end 2]
rect m4 $cx_x0 $bar0 $cx_x1 $bar1

# Join the bottom plates (XN) with short bridges
set plate_top [lindex $cx_plates 0 3]
foreach a [lrange $cx_plates 0 end-1] b [lrange $cx_plates 1 end] {
    rect m3 [expr {[lindex $a 2] - 0.3}] [expr {$plate_top - 1.2}] [expr {[lindex $b 0] + 0.3}] [expr {$plate_top - 0.2}]
}

# XN straps from the lower gate rows down to the plates, between the VSS straps
# XN is narrowed to a few straps, since every square micron of it on VSS adds to the input capacitance.
set gb_span [list [expr {$gb_n - 0.19}] [expr {$gb_n + 0.19}]]
set xn_straps {}
set sites {}
for {set k 8} {$k < $row_nf} {incr k 8} {
    set xs [expr {$k * $pn}]
    if {$xs > [stripe $blk(MN2A) [dict get $blk(MN2A) nf]] - 1.0 && $xs < [stripe $blk(MN2B) 0] + 1.0} {
        continue
    }
    foreach plate $cx_plates {
        if {$xs > [lindex $plate 0] + 2.0 && $xs < [lindex $plate 2] - 2.0} {
            lappend sites $xs
        }
    }
}
foreach xs [lmap {a b} $sites {set a}] {
    gate_tap $gb_n [expr {$xs - $xn_strap_w / 2.0}] [expr {$xs + $xn_strap_w / 2.0}]
    vstrap [expr {$xs - $xn_strap_w / 2.0}] [expr {$xs + $xn_strap_w / 2.0}] [expr {$plate_top - 0.5}] [lindex $gb_span 1] $gb_span
    lappend xn_straps $xs
}

# X risers from the bar to MP1's gate joins, outside the row
foreach {half join side} [list $mp1a [list $x_join0 $x_join1] left $mp1b [list $x_joinb0 $x_joinb1] right] {
    if {$side eq "left"} {
        set xr0 [expr {$core_x0 + 0.3}]
        set xr1 [expr {$xr0 + $x_riser_w}]
    } else {
        set xr1 [expr {$core_x1 - 0.3}]
        set xr0 [expr {$xr1 - $x_riser_w}]
    }
    set yb [dict get $half gb]
    rect m4 $xr0 $bar0 $xr1 [expr {$yb + 0.35}]
    via via3 [expr {$xr0 + 0.1}] [expr {$yb - 0.25}] [expr {$xr1 - 0.1}] [expr {$yb + 0.25}]
    rect m3 [expr {min($xr0, [lindex $join 0])}] [expr {$yb - 0.3}] [expr {max($xr1, [lindex $join 1])}] [expr {$yb + 0.3}]
    via via2 [expr {[lindex $join 0] + 0.1}] [expr {$yb - 0.14}] [expr {[lindex $join 1] - 0.1}] [expr {$yb + 0.14}]
}
puts "layout: CX at y [format %.2f $y_cx], [llength $xn_straps] XN straps"

# Supply bars over the rails
# Metal3 and metal4 have about a third of metal2's sheet resistance, so bars on them
# take most of the rail current. A bar stops short of every signal strap that crosses
# its rail, and keeps bar_gap from X and Y metal, to avoid adding capacitance to them.
set bar_gap 1.3

# Cut keep-out spans from a span and return the pieces longer than 2 um
proc open_spans {x0 x1 keep_out} {
    set spans [list [list $x0 $x1]]
    foreach cut $keep_out {
        lassign $cut a b
        set left {}
        foreach span $spans {
            lassign $span s0 s1
            if {$a > $s0} {
                lappend left [list $s0 [expr {min($s1, $a)}]]
            }
            if {$b < $s1} {
                lappend left [list [expr {max($s0, $b)}] $s1]
            }
        }
        set spans $left
    }
    set long {}
    foreach span $spans {
        if {[lindex $span 1] - [lindex $span 0] > 2.0} {
            lappend long $span
        }
    }
    return $long
}

# List the keep-out spans about straps of one width
proc keep_out {xs width} {
    global bar_gap
    return [lmap x $xs {list [expr {$x - $width / 2.0 - $bar_gap}] [expr {$x + $width / 2.0 + $bar_gap}]}]
}

# Paint a metal3 bar on a rail with a full via2 array, and a metal4 bar on it if asked
# The via2 array stops 0.5 um short of the bar's ends, so that it either merges with a
# strap's own array or clears it by the cut spacing.
proc supply_bar {x0 y0 x1 y1 {upper 1}} {
    via via2 [expr {$x0 + 0.5}] [expr {$y0 + 0.1}] [expr {$x1 - 0.5}] [expr {$y1 - 0.1}]
    rect m3 $x0 $y0 $x1 $y1
    if {$upper} {
        via via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        rect m4 $x0 $y0 $x1 $y1
    }
}

# Join the VSS straps between XN straps, and carry the last group on to the port
# A bar ends at the outer edge of the straps beside an XN strap, no nearer to it than
# they are. VSS gets no metal4, because metal4 there added 0.7 fF to X and 0.9 fF to
# XN in extraction and cost S11 at ff_hot.
set groups {}
set group {}
foreach xs [lsort -real $vss_straps] {
    foreach xn $xn_straps {
        if {[llength $group] && $xn > [lindex $group end] && $xn < $xs} {
            lappend groups $group
            set group {}
        }
    }
    lappend group $xs
}
lappend groups $group
set vss_bars 0
foreach group $groups {
    set a [expr {[lindex $group 0] - $supply_strap_w / 2.0}]
    set b [expr {[lindex $group end] + $supply_strap_w / 2.0}]
    if {$group eq [lindex $groups end]} {
        set b [expr {$core_x1 - 0.3 - $x_riser_w - $bar_gap}]
    }
    if {$b - $a > $supply_strap_w + 0.01} {
        supply_bar $a [expr {$rail_n0 + 1.5}] $b [expr {$rail_n1 - 0.1}] 0
        incr vss_bars
    }
}

# Bars on the VDD rail above and below the Y link, and a full stack past its end
set vdd_signal [concat [keep_out [list $x_ipb $x_vbp $x_yf] 0.6] [keep_out $cf_y_strap 1.0]]
set vdd_x0 [expr {[tcl::mathfunc::min {*}$vdd_straps] - 0.4}]
set vdd_x1 [expr {$link_x1 + $bar_gap}]
set vdd_bars 1
foreach span [open_spans $vdd_x0 $vdd_x1 $vdd_signal] {
    supply_bar [lindex $span 0] [expr {$y_link1 + $bar_gap}] [lindex $span 1] [expr {$rail_p1 - 0.1}] 0
    incr vdd_bars
}
foreach span [open_spans $vdd_x0 $vdd_x1 [concat $vdd_signal [keep_out $y_straps $strap_w]]] {
    supply_bar [lindex $span 0] [expr {$rail_p0 + 0.1}] [lindex $span 1] [expr {$y_link0 - $bar_gap}] 0
    incr vdd_bars
}
supply_bar $vdd_x1 [expr {$rail_p0 + 0.1}] [expr {$core_x1 - 0.3}] [expr {$rail_p1 - 0.1}]
puts "layout: $vss_bars VSS bars, $vdd_bars VDD bars"

# Label the ports in order
label_port VDD m2 [expr {$core_x1 - 3.0}] $rail_p0 [expr {$core_x1 - 1.0}] $rail_p1 1
label_port VSS m2 [expr {$core_x1 - 3.0}] $rail_n0 [expr {$core_x1 - 1.0}] $rail_n1 2
label_port X m4 $cx_x0 $bar0 [expr {$cx_x0 + 1.0}] $bar1 3
set xo [lindex $rfout_straps end]
set yo [expr {([lindex [dict get $mnc3 up] 1] + [lindex [dict get $mf lo] 0]) / 2.0}]
label_port RFOUT m3 [expr {$xo - 0.4}] [expr {$yo - 0.4}] [expr {$xo + 0.4}] [expr {$yo + 0.4}] 4
set yi [expr {($y_rbn + $y_c1) / 2.0 + 0.3}]
label_port INB m3 [expr {$x_inb - 0.4}] [expr {$yi - 0.3}] [expr {$x_inb + 0.4}] [expr {$yi + 0.3}] 5
set yi [expr {($rail_p1 + $y_a) / 2.0}]
label_port IPB m3 [expr {$x_ipb - 0.3}] [expr {$yi - 0.2}] [expr {$x_ipb + 0.3}] [expr {$yi + 0.2}] 6
label_port VBC m2 $vbc_j0 [expr {$y_c2 - 0.4}] $vbc_j1 [expr {$y_c2 + 0.4}] 7
label_port VBF m2 [expr {$x_vbf - 0.43}] [expr {$y_a - 0.19}] [expr {$x_vbf + 0.43}] [expr {$y_a + 0.19}] 8

# Name the inner nets for probing
set xs [lindex $y_straps 0]
set ym [expr {$y_mp1 - 3.5}]
label_net Y m3 [expr {$xs - 0.4}] [expr {$ym - 0.2}] [expr {$xs + 0.4}] [expr {$ym + 0.2}]
set xs [lindex $n2_straps 0]
set ym [expr {$y_c1 + $row_fy + $ring_sep / 2.0}]
label_net N2 m3 [expr {$xs - 0.4}] [expr {$ym - 0.2}] [expr {$xs + 0.4}] [expr {$ym + 0.2}]
set xs [lindex $xn_straps 0]
set ym [expr {($rail_n0 + $bar1) / 2.0}]
label_net XN m3 [expr {$xs - 0.3}] [expr {$ym - 0.2}] [expr {$xs + 0.3}] [expr {$ym + 0.2}]
set ym [expr {($upper_top + $rail_p0) / 2.0}]
label_net YF m3 [expr {$x_yf - 0.3}] [expr {$ym - 0.2}] [expr {$x_yf + 0.3}] [expr {$ym + 0.2}]
label_net VBP m3 [expr {$x_vbp - 0.3}] [expr {$ym - 0.2}] [expr {$x_vbp + 0.3}] [expr {$ym + 0.2}]
set ym [expr {($y_rbn + $y_c1) / 2.0 + 0.3}]
label_net NR m3 [expr {$x_nr - 0.4}] [expr {$ym - 0.3}] [expr {$x_nr + 0.4}] [expr {$ym + 0.3}]

# Write the cells and the GDS
select top cell
set bbox [lmap v [select bbox] {expr {$v * 0.005}}]
puts "layout: lna_core is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
writeall force
# Write the GDS before the full DRC, which leaves a CIF style behind that drops the poly resistor implant.
cif ostyle gdsii
gds write lna_core
puts "layout: wrote [file join [pwd] lna_core.gds]"

# Run the full-rule DRC
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: DRC errors $errors"
foreach {why boxes} [drc listall why] {
    puts "layout:   [llength $boxes] x $why"
    foreach b [lrange $boxes 0 2] {
        puts "layout:     at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
quit -noprompt
