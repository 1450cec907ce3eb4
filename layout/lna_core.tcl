# Carrune LNA core layout

# Sizes
set mn_w      2.5
set mn_l      0.15
set mn1_nf    56
set mn2_nf    132
set mnc_nf    300
set mnc_rows  3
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
set cf_units  1
set rf_l      5.7
set rbn_l     20
set rbf_l     20

# Spacings and wire widths (um)
set well_ext  0.265
set ring_gap  1.0
set ring_sep  0.8
set well_gap  4.5
set dnw_margin 2.0
set strap_w   1.0
set join_w    0.8
set strap_pitch 4.0
set x_strap_w 1.2
set bar_w     1.2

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

# Snap to the manufacturing grid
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
        up [list [expr {$y + 0.1}] [expr {$y + $hw - 0.05}]] \
        lo [list [expr {$y - $hw + 0.05}] [expr {$y - 0.1}]]]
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

# Strap the gate rows, the inner stripes (upper bus) and the outer stripes (lower bus)
proc mos_wire {m {tie_ring 1}} {
    set nf [dict get $m nf]
    set xa [stripe $m 0]
    set xb [stripe $m $nf]
    foreach row {gt gb} {
        set yc [dict get $m $row]
        rect m1 $xa [expr {$yc - 0.16}] $xb [expr {$yc + 0.16}]
        via via1 [expr {$xa + 0.03}] [expr {$yc - 0.13}] [expr {$xb - 0.03}] [expr {$yc + 0.13}]
        rect m2 $xa [expr {$yc - 0.19}] $xb [expr {$yc + 0.19}]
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
    if {$tie_ring} {
        set x [dict get $m x]
        set fx [dict get $m fx]
        rect m2 [expr {$x - $fx - 0.16}] $l0 [expr {$x + $fx + 0.16}] $l1
        foreach side {-1 1} {
            set xr [expr {$x + $side * $fx}]
            via via1 [expr {$xr - 0.13}] [expr {$l0 + 0.06}] [expr {$xr + 0.13}] [expr {$l1 - 0.06}]
        }
    }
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

# Run a metal3 strap across metal2 buses, with a via2 row on each
proc strap {x0 x1 args} {
    set ys [concat {*}$args]
    rect m3 $x0 [tcl::mathfunc::min {*}$ys] $x1 [tcl::mathfunc::max {*}$ys]
    foreach bus $args {
        lassign $bus y0 y1
        via via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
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

# Place MN1 and MN2 side by side and MNC's rows on MN2, rings tied on metal1
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set mnc_row_nf [expr {$mnc_nf / $mnc_rows}]
set y_n 0.0
lassign [mos_cell $nfet $mn_w $mn_l $mn1_nf] c_mn1
lassign [mos_cell $nfet $mn_w $mn_l $mn2_nf] c_mn2
lassign [mos_cell $nfet $mn_w $mn_l $mnc_row_nf] c_mnc
lassign [fixed $c_mn1] - - fx_mn1 fy_mn
lassign [fixed $c_mn2] - - fx_mn2
lassign [fixed $c_mnc] - - fx_mnc
set x_mn1 0.0
set x_mn2 [expr {$x_mn1 + $fx_mn1 + $ring_sep + $fx_mn2}]
set x_mnc [expr {$x_mn2 - $fx_mn2 + $fx_mnc}]
set mn1 [mos_place MN1 $nfet n $mn_w $mn_l $mn1_nf $x_mn1 $y_n]
set mn2 [mos_place MN2 $nfet n $mn_w $mn_l $mn2_nf $x_mn2 $y_n]
rect m1 [expr {$x_mn1 + $fx_mn1 - 0.115}] [expr {$y_n - $fy_mn + 0.115}] [expr {$x_mn2 - $fx_mn2 + 0.115}] [expr {$y_n + $fy_mn - 0.115}]
set mnc {}
set x_below $x_mn2
set fx_below $fx_mn2
for {set row 1} {$row <= $mnc_rows} {incr row} {
    set y_mnc [expr {$y_n + $row * (2 * $fy_mn + $ring_sep)}]
    lappend mnc [mos_place MNC$row $nfet n $mn_w $mn_l $mnc_row_nf $x_mnc $y_mnc]
    set x0 [expr {max($x_below - $fx_below, $x_mnc - $fx_mnc) + 0.115}]
    set x1 [expr {min($x_below + $fx_below, $x_mnc + $fx_mnc) - 0.115}]
    rect m1 $x0 [expr {$y_mnc - $fy_mn - $ring_sep - 0.115}] $x1 [expr {$y_mnc - $fy_mn + 0.115}]
    set x_below $x_mnc
    set fx_below $fx_mnc
}
set mnc_top [expr {$y_mnc + $fy_mn}]

# Generate the upper row and the resistors
lassign [mos_cell $pfet $mp1_w $mp1_l $mp1_nf] c_mp1
lassign [mos_cell $nfet $mf_w $mf_l $mf_nf] c_mf
lassign [mos_cell $pfet $mpb_w $mpb_l $mpb_nf] c_mpb
lassign [fixed $c_mp1] - - fx_mp1 fy_mp1
lassign [fixed $c_mf] - - fx_mf fy_mf
lassign [fixed $c_mpb] - - fx_mpb fy_mpb
lassign [res_cell 5p73 $rf_l] c_rf fx_rf fy_rf
lassign [res_cell 0p35 $rbn_l] c_rbn fx_rbn fy_rbn
lassign [res_cell 0p35 $rbf_l] c_rbf fx_rbf fy_rbf

# Stack RF between MN1 and MP1, and clear MNC with MF's deep n-well
set y_rf [expr {$y_n + $fy_mn + $ring_gap + $fx_rf}]
set y_p1 [expr {$y_rf + $fx_rf + 1.5 + $fy_mp1}]
set y_p2 [expr {$mnc_top + $well_ext + 1.0 + 0.4 + $dnw_margin + $fy_mf}]
set y_p [expr {max($y_p1, $y_p2)}]

# Place MP1 over MN1, then MF and MPB at the well spacing
set x_mp1 [expr {$x_mn1 - $fx_mn1 + $fx_mp1}]
set mp1_well_right [expr {$x_mp1 + $fx_mp1 + $well_ext}]
set dnw_x0 [expr {$mp1_well_right + $well_gap + 0.4}]
set x_mf [expr {$dnw_x0 + $dnw_margin + $fx_mf}]
set dnw_x1 [expr {$x_mf + $fx_mf + $dnw_margin}]
set dnw_y0 [expr {$y_p - $fy_mf - $dnw_margin}]
set dnw_y1 [expr {$y_p + $fy_mf + $dnw_margin}]
set x_mpb [expr {$dnw_x1 + 0.4 + $well_gap + $well_ext + $fx_mpb}]
set mp1 [mos_place MP1 $pfet p $mp1_w $mp1_l $mp1_nf $x_mp1 $y_p]
set mf [mos_place MF $nfet n $mf_w $mf_l $mf_nf $x_mf $y_p]
set mpb [mos_place MPB $pfet p $mpb_w $mpb_l $mpb_nf $x_mpb $y_p]

# Draw the deep n-well around MF and tie its ring
box values [um $dnw_x0] [um $dnw_y0] [um $dnw_x1] [um $dnw_y1]
sky130::deep_nwell_draw
li_ring_metal [expr {$dnw_x0 - 0.03}] [expr {$dnw_y0 - 0.03}] [expr {$dnw_x1 + 0.03}] [expr {$dnw_y1 + 0.03}]

# Wire the devices
mos_wire $mn1
mos_wire $mn2
foreach row $mnc {
    mos_wire $row 0
}
mos_wire $mp1
mos_wire $mf
mos_wire $mpb

# Run the XN gate rows through MN1 and MN2, and join the other gates
lassign [gate_join $mn1 left] xn_j0 xn_j1
lassign [gate_join $mn2 right] - xn_right
foreach row {gt gb} {
    set yc [dict get $mn1 $row]
    rect m2 [stripe $mn1 $mn1_nf] [expr {$yc - 0.19}] [stripe $mn2 0] [expr {$yc + 0.19}]
}
foreach row $mnc {
    lassign [gate_join $row right] vbc_j0 vbc_j1
}
rect m2 $vbc_j0 [expr {[dict get [lindex $mnc 0] gb] - 0.19}] $vbc_j1 [expr {[dict get [lindex $mnc end] gt] + 0.19}]
gate_join $mp1 left
lassign [gate_join $mf left] yf_j0 yf_j1
lassign [gate_join $mpb right] vbp_j0 vbp_j1

puts "layout: devices placed, NMOS row at y $y_n, upper row at y [format %.2f $y_p]"

# Strap Y from MN1's drain to MP1's drain
lassign [strap_span $mn1 up $mp1 up] y_lo y_hi
set y_straps {}
for {set xs [expr {$y_lo + $strap_w / 2.0}]} {$xs + $strap_w / 2.0 <= $y_hi} {set xs [expr {$xs + $strap_pitch}]} {
    lappend y_straps $xs
    strap [expr {$xs - $strap_w / 2.0}] [expr {$xs + $strap_w / 2.0}] [dict get $mn1 up] [dict get $mp1 up]
}

# Strap N2 from MN2's drain to MNC's source, and on up to MPB's drain above them
set n2_straps {}
lassign [strap_span $mn2 up [lindex $mnc 0] lo] n_lo n_hi
lassign [strap_span $mn2 up $mpb up] p_lo p_hi
set n2_buses [list [dict get $mn2 up]]
foreach row $mnc {
    lappend n2_buses [dict get $row lo]
}
for {set xs [expr {$n_lo + $strap_w / 2.0}]} {$xs + $strap_w / 2.0 <= $n_hi} {set xs [expr {$xs + $strap_pitch}]} {
    lappend n2_straps $xs
    set x0 [expr {$xs - $strap_w / 2.0}]
    set x1 [expr {$xs + $strap_w / 2.0}]
    if {$x0 >= $p_lo && $x1 <= $p_hi} {
        strap $x0 $x1 {*}$n2_buses [dict get $mpb up]
    } else {
        strap $x0 $x1 {*}$n2_buses
    }
}

# Strap RFOUT from MNC to MF, between the N2 straps
set rfout_straps {}
set rfout_buses {}
foreach row $mnc {
    lappend rfout_buses [dict get $row up]
}
foreach {m bus} [list $mf lo] {
    lassign [strap_span [lindex $mnc 0] up $m $bus] s0 s1
    foreach xn $n2_straps {
        set xs [expr {$xn + $strap_pitch / 2.0}]
        set x0 [expr {$xs - $strap_w / 2.0}]
        set x1 [expr {$xs + $strap_w / 2.0}]
        if {$x0 >= $s0 && $x1 <= $s1} {
            strap $x0 $x1 {*}$rfout_buses [dict get $m $bus]
            lappend rfout_straps $xs
        }
    }
}
puts "layout: [llength $y_straps] Y, [llength $n2_straps] N2 and [llength $rfout_straps] RFOUT straps"

# Place RF with its Y end under the first Y strap that keeps it over MN1
set rf_end [res_end $rf_l]
foreach y_strap_rf $y_straps {
    if {$y_strap_rf - $rf_end - $fy_rf >= $x_mn1 - $fx_mn1} break
}
set x_rf [expr {$y_strap_rf - $rf_end}]
put $c_rf RF $x_rf $y_rf 90
ring_metal $x_rf $y_rf $fy_rf $fx_rf

# Take RF's X end up to MP1's gate row and its Y end to the strap
set rf_pad [expr {$fx_rf - 1.0}]
set xp [expr {$x_rf - $rf_end}]
via via1 [expr {$xp - 0.6}] [expr {$y_rf + 0.5}] [expr {$xp + 0.6}] [expr {$y_rf + $rf_pad}]
rect m2 [expr {$xp - 0.63}] [expr {$y_rf + 0.47}] [expr {$xp + 0.63}] [expr {[dict get $mp1 gb] + 0.19}]
set xp $y_strap_rf
via via1 [expr {$xp - 0.45}] [expr {$y_rf - $rf_pad}] [expr {$xp + 0.45}] [expr {$y_rf - 0.5}]
rect m2 [expr {$xp - 0.5}] [expr {$y_rf - $rf_pad - 0.03}] [expr {$xp + 0.5}] [expr {$y_rf + $rf_pad + 0.03}]
via via2 [expr {$xp - 0.45}] [expr {$y_rf + 0.5}] [expr {$xp + 0.45}] [expr {$y_rf + $rf_pad}]

# Tie RF's ring to MN1's ring
foreach dx {-1.5 1.5} {
    rect m1 [expr {$x_rf + $dx - 0.5}] [expr {$y_n + $fy_mn}] [expr {$x_rf + $dx + 0.5}] [expr {$y_rf - $fx_rf}]
}

# Place RBN beside MN1 with its XN end on the gate join
set rbn_end [res_end $rbn_l]
set x_rbn [expr {$xn_j0 - 1.0 - $fx_rbn}]
set y_rbn [expr {$y_n + $rbn_end}]
put $c_rbn RBN $x_rbn $y_rbn
ring_metal $x_rbn $y_rbn $fx_rbn $fy_rbn
via via1 [expr {$x_rbn - 0.13}] [expr {$y_n - 0.4}] [expr {$x_rbn + 0.13}] [expr {$y_n + 0.4}]
rect m2 [expr {$x_rbn - 0.16}] [expr {$y_n - 0.43}] $xn_j1 [expr {$y_n + 0.43}]
set y_vbn [expr {$y_rbn + $rbn_end}]
via via1 [expr {$x_rbn - 0.13}] [expr {$y_vbn - 0.6}] [expr {$x_rbn + 0.13}] [expr {$y_vbn + 0.6}]
rect m1 [expr {$x_rbn + $fx_rbn - 0.115}] [expr {$y_n - 1.0}] [expr {$x_mn1 - $fx_mn1 + 0.115}] [expr {$y_n - 0.5}]

# Place RBF in the gap between MP1 and the deep n-well, YF end low
set rbf_end [res_end $rbf_l]
set x_rbf [expr {($mp1_well_right + $dnw_x0 - 0.4) / 2.0}]
set y_yf [expr {$y_p - 0.6}]
set y_rbf [expr {$y_yf + $rbf_end}]
put $c_rbf RBF $x_rbf $y_rbf
ring_metal $x_rbf $y_rbf $fx_rbf $fy_rbf
via via1 [expr {$x_rbf - 0.13}] [expr {$y_yf - 0.3}] [expr {$x_rbf + 0.13}] [expr {$y_yf + 0.3}]
rect m2 [expr {$x_rbf - 0.16}] [expr {$y_yf - 0.33}] $yf_j1 [expr {$y_yf + 0.33}]
set y_vbf [expr {$y_rbf + $rbf_end}]
via via1 [expr {$x_rbf - 0.13}] [expr {$y_vbf - 0.6}] [expr {$x_rbf + 0.13}] [expr {$y_vbf + 0.6}]
rect m1 [expr {$x_rbf - 0.5}] $mnc_top [expr {$x_rbf + 0.5}] [expr {$y_rbf - $fy_rbf}]

# Tie VDD from MP1's ring to the deep n-well ring on metal3, and on to MPB on metal1
set xr [expr {$x_mp1 + $fx_mp1}]
set xl [expr {$dnw_x0 - 0.03}]
set b0 [expr {$y_p + 0.3}]
set b1 [expr {$y_p + 1.1}]
via via1 [expr {$xr - 0.13}] [expr {$b0 + 0.06}] [expr {$xr + 0.13}] [expr {$b1 - 0.06}]
rect m2 [expr {$xr - 0.16}] [expr {$b0 + 0.03}] [expr {$xr + 0.9}] [expr {$b1 - 0.03}]
via via2 [expr {$xr + 0.4}] [expr {$b0 + 0.06}] [expr {$xr + 0.8}] [expr {$b1 - 0.06}]
via via1 [expr {$xl - 0.13}] [expr {$b0 + 0.06}] [expr {$xl + 0.13}] [expr {$b1 - 0.06}]
rect m2 [expr {$xl - 0.9}] [expr {$b0 + 0.03}] [expr {$xl + 0.16}] [expr {$b1 - 0.03}]
via via2 [expr {$xl - 0.8}] [expr {$b0 + 0.06}] [expr {$xl - 0.4}] [expr {$b1 - 0.06}]
rect m3 [expr {$xr + 0.35}] $b0 [expr {$xl - 0.35}] $b1
set xd [expr {$dnw_x1 + 0.03}]
rect m1 [expr {$xd - 0.115}] [expr {$y_p - 0.5}] [expr {$x_mpb - $fx_mpb + 0.115}] [expr {$y_p + 0.5}]

# Take MF's drain bus out to the deep n-well ring
lassign [dict get $mf up] u0 u1
rect m2 [expr {[stripe $mf [expr {$mf_nf - 1}]] - 0.16}] $u0 [expr {$xd + 0.16}] $u1
via via1 [expr {$xd - 0.13}] [expr {$u0 + 0.06}] [expr {$xd + 0.13}] [expr {$u1 - 0.06}]

# Place CX below the NMOS row and join its top plates with the X bar
set mn_left [expr {$x_mn1 - $fx_mn1}]
set mn_right [expr {$x_mn2 + $fx_mn2}]
set x_cx [expr {($mn_left + $mn_right) / 2.0}]
set bar1 [expr {$y_n - $fy_mn - 0.265 - 1.0}]
set bar0 [expr {$bar1 - $bar_w}]
set y_cx [expr {$bar0 - 0.5 - $cx_unit / 2.0}]
set c_cx [makecell sky130_fd_pr__cap_mim_m3_1 w $cx_unit l $cx_unit nx $cx_units ny 1]
put $c_cx CX $x_cx $y_cx
set cx_plates [mim_plates $x_cx $y_cx $cx_unit $cx_unit $cx_units]
# Keep each riser under 3 um wide, so that it does not count as wide metal4.
foreach plate $cx_plates {
    lassign [mim_top $plate] t0 - t2 t3
    set tc [expr {($t0 + $t2) / 2.0}]
    rect m4 [expr {$tc - 1.0}] [expr {$t3 - 0.5}] [expr {$tc + 1.0}] [expr {$bar0 + 0.1}]
}
set cx_x0 [lindex $cx_plates 0 0]
set cx_x1 [lindex $cx_plates end 2]
rect m4 $cx_x0 $bar0 $cx_x1 $bar1

# Spread XN on metal3 from the CX bottom plates to the lower gate row
set gb_n [dict get $mn1 gb]
rect m3 [expr {min($cx_x0, $xn_j0)}] [expr {[lindex $cx_plates 0 3] - 1.0}] [expr {max($cx_x1, $xn_right)}] [expr {$gb_n + 0.19}]
via via2 [expr {$xn_j0 + 0.1}] [expr {$gb_n - 0.14}] [expr {$xn_right - 0.1}] [expr {$gb_n + 0.14}]

# Strap X from the bar to MP1's lower gate row
set gb_p [dict get $mp1 gb]
set v3_1 [expr {$y_p - $fy_mp1 - 0.5}]
set v3_0 [expr {$v3_1 - 0.7}]
foreach xs [lrange $y_straps 0 end-1] {
    set xs [expr {$xs + $strap_pitch / 2.0}]
    rect m4 [expr {$xs - $x_strap_w / 2.0}] $bar0 [expr {$xs + $x_strap_w / 2.0}] [expr {$v3_1 + 0.005}]
    via via3 [expr {$xs - 0.5}] $v3_0 [expr {$xs + 0.5}] $v3_1
    rect m3 [expr {$xs - 0.6}] [expr {$v3_0 - 0.03}] [expr {$xs + 0.6}] [expr {$gb_p + 0.19}]
    via via2 [expr {$xs - 0.5}] [expr {$gb_p - 0.14}] [expr {$xs + 0.5}] [expr {$gb_p + 0.14}]
}

# Place CF above MP1, flush with its right side, and run the Y straps into its bottom plate
set cf_plate_y0 [expr {$y_p + $fy_mp1 + 0.265 + 1.0}]
set y_cf [expr {$cf_plate_y0 + $cf_unit / 2.0 + 0.2}]
set x_cf [expr {$x_mp1 + $fx_mp1 - ($cf_unit + 1.86) / 2.0}]
set c_cf [makecell sky130_fd_pr__cap_mim_m3_1 w $cf_unit l $cf_unit nx $cf_units ny 1]
put $c_cf CF $x_cf $y_cf
set cf_plate [lindex [mim_plates $x_cf $y_cf $cf_unit $cf_unit $cf_units] 0]
lassign [dict get $mp1 up] - u1
foreach xs $y_straps {
    if {$xs - $strap_w / 2.0 > [lindex $cf_plate 0] + 0.5 && $xs + $strap_w / 2.0 < [lindex $cf_plate 2] - 2.0} {
        rect m3 [expr {$xs - $strap_w / 2.0}] $u1 [expr {$xs + $strap_w / 2.0}] [expr {$cf_plate_y0 + 0.5}]
    }
}

# Bring YF from CF's top plate down to MF's gate join
lassign [mim_top $cf_plate] t0 t1 t2 -
set yf_land [expr {[dict get $mf gt] + 0.6}]
rect m2 $yf_j0 [dict get $mf gt] $yf_j1 [expr {$yf_land + 0.7}]
via via2 [expr {$yf_j0 + 0.1}] $yf_land [expr {$yf_j1 - 0.1}] [expr {$yf_land + 0.6}]
rect m3 $yf_j0 [expr {$yf_land - 0.03}] [expr {$yf_j1 + 0.8}] [expr {$yf_land + 1.8}]
via via3 [expr {$yf_j0 + 0.05}] [expr {$yf_land + 1.0}] [expr {$yf_j1 + 0.75}] [expr {$yf_land + 1.6}]
set h0 [expr {$cf_plate_y0 - 1.0}]
set h1 [expr {$cf_plate_y0 - 0.4}]
rect m4 [expr {$t2 - 1.0}] $h0 $t2 [expr {$t1 + 0.5}]
rect m4 [expr {$t2 - 1.0}] $h0 [expr {$yf_j1 + 0.8}] $h1
rect m4 $yf_j0 [expr {$yf_land + 0.95}] [expr {$yf_j1 + 0.8}] $h1

# Label the ports in order
label_port VDD m1 [expr {$x_mpb + $fx_mpb - 0.115}] [expr {$y_p - 0.5}] [expr {$x_mpb + $fx_mpb + 0.115}] [expr {$y_p + 0.5}] 1
label_port VSS m1 [expr {$x_mn2 - 0.5}] [expr {$y_n - $fy_mn - 0.115}] [expr {$x_mn2 + 0.5}] [expr {$y_n - $fy_mn + 0.115}] 2
label_port X m4 $cx_x0 $bar0 [expr {$cx_x0 + 1.0}] $bar1 3
set xo [lindex $rfout_straps end]
set yo [expr {([lindex [dict get [lindex $mnc end] up] 1] + [lindex [dict get $mf lo] 0]) / 2.0}]
label_port RFOUT m3 [expr {$xo - 0.4}] [expr {$yo - 0.4}] [expr {$xo + 0.4}] [expr {$yo + 0.4}] 4
label_port VBN m2 [expr {$x_rbn - 0.16}] [expr {$y_vbn - 0.63}] [expr {$x_rbn + 0.16}] [expr {$y_vbn + 0.63}] 5
label_port VBC m2 $vbc_j0 [expr {$y_mnc - 0.4}] $vbc_j1 [expr {$y_mnc + 0.4}] 6
label_port VBP m2 $vbp_j0 [expr {$y_p - 0.4}] $vbp_j1 [expr {$y_p + 0.4}] 7
label_port VBF m2 [expr {$x_rbf - 0.16}] [expr {$y_vbf - 0.63}] [expr {$x_rbf + 0.16}] [expr {$y_vbf + 0.63}] 8

# Name the inner nets for probing
set xs [lindex $y_straps 0]
set ym [expr {([dict get $mn1 gt] + $y_rf - $fx_rf) / 2.0}]
label_net Y m3 [expr {$xs - 0.4}] [expr {$ym - 0.2}] [expr {$xs + 0.4}] [expr {$ym + 0.2}]
set xs [lindex $n2_straps 0]
set ym [expr {$y_n + $fy_mn + $ring_sep / 2.0}]
label_net N2 m3 [expr {$xs - 0.4}] [expr {$ym - 0.2}] [expr {$xs + 0.4}] [expr {$ym + 0.2}]
label_net XN m3 [expr {$x_cx - 0.4}] [expr {$bar0 - 0.2}] [expr {$x_cx + 0.4}] [expr {$bar0 + 0.2}]
label_net YF m3 $yf_j0 [expr {$yf_land + 0.1}] $yf_j1 [expr {$yf_land + 0.5}]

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
