# Carrune detector pair layout

# Sizes
set mf_w      3.5
set mf_l      0.18
set mt_w      4.0
set mt_l      0.18
set long_w    8.0
set long_l    2.0
set md_nf     2
set mk_nf     4
set ms_nf     14
set mp_w      4.0
set mn_w      2.0
set mc_w      1.0
set mj_w      0.84
set short_l   0.15
set ri_body   15.94
set ri_bodies 4
set ro_w      0.42
set ro_l      12.0
set cb_side   10.0
set cf_side   32.0
set unit      1.8

# Tap arrays of 4 x 4 units in a ring of dummies
set unit_dx   4.86
set unit_dy   3.4
set taps      4
set shunt_in  {4 4}
set series_out {{4 4} {3 4} {2 4}}
set exit_col  {I 2 O 4}

# Floor plan (um), spine on y = 0, input detector above, output detector below
set x_cb      0.0
set x_mt      7.6
set x_md      12.2
set x_mk      21.2
set x_ms      43.75
set x_f       68.5
set f_pitch   1.61
set f_order   {A B B A A B}
set x_gi      62.0
set shield_dx 1.0
set y_sw      10.0
set x_ri      52.3
set x_mj      64.5
set x_mn      67.0
set x_mc      69.5
set x_mp      73.0
set x_arr     44.8
set y_arr     15.1
set x_cf      24.6
set x_di      74.6
set x_detin   75.4
set x_en      76.3
set x_enb     77.2
set x_vdd     78.5
set x_vss    -7.7
set x_strap   41.5
set y_top     47.4

# Tracks between the spine and the switches (centre y, top half)
set y_vn      5.25
set y_idet    5.95
set y_si      6.65
set y_enb     7.35
set y_en      8.72
set y_di      9.6
set y_vdd     11.0
set y_detin   12.6
set y_vss     13.4

# Find the output folder
if {[info exists env(LAYOUT_OUT)]} {
    set out $env(LAYOUT_OUT)
} else {
    set out [pwd]
}
file mkdir $out
cd $out

# Start from nothing, because Magic would read back an earlier run's cells.
file delete {*}[glob -nocomplain det_pair.mag det_pair.gds sky130_fd_pr__*.mag]
load det_pair
box values 0 0 0 0

# Snap to the manufacturing grid
proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc um {v} {
    return "[format %.3f [grid $v]]um"
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Draw the input side as written and the output side mirrored about y = 0
set side 1

proc mrect {layer x0 y0 x1 y1} {
    global side
    rect $layer $x0 [expr {$side * $y0}] $x1 [expr {$side * $y1}]
}

# Paint a via with its lower and upper metal laps
proc via {kind x0 y0 x1 y1} {
    set laps {via1 {m1 0.03 m2 0.03} via2 {m2 0.045 m3 0.025} via3 {m3 0.03 m4 0.005}}
    foreach {metal lap} [dict get $laps $kind] {
        mrect $metal [expr {$x0 - $lap}] [expr {$y0 - $lap}] [expr {$x1 + $lap}] [expr {$y1 + $lap}]
    }
    mrect $kind $x0 $y0 $x1 $y1
}

# Stack vias from one metal to another at a point, with pads that meet the area rules
proc stack {x y from to} {
    set size {1 0.26 2 0.28 3 0.32}
    set pad {1 0.34 2 0.4 3 0.5 4 0.5}
    for {set m $from} {$m < $to} {incr m} {
        set h [expr {[dict get $size $m] / 2.0}]
        foreach k [list $m [expr {$m + 1}]] {
            set p [expr {[dict get $pad $k] / 2.0}]
            mrect m$k [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        mrect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Run wires along x or y with a given width
proc hwire {layer y x0 x1 w} {
    mrect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 w} {
    mrect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# Generate, measure and place kit devices
proc makecell {dev args} {
    return [magic::gencell_makecell sky130::$dev {*}$args]
}

proc fixed {cell} {
    return [lmap v [cellname property $cell FIXED_BBOX] {expr {$v * 0.005}}]
}

proc put {cell name x y {orient 0}} {
    global side
    if {$side < 0} {
        set orient [dict get {0 v v 0 270 270v 90 90v} $orient]
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um [expr {$side * $y}]]
    identify $name
}

# Label nets and ports on a piece of metal
proc label_net {name layer x0 y0 x1 y1} {
    mrect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

proc label_port {name layer x0 y0 x1 y1 index} {
    label_net $name $layer $x0 $y0 $x1 $y1
    port make $index
}

# Cover a stretch of guard-ring local interconnect with contacted metal1
proc ring_tie {x0 y0 x1 y1} {
    if {$x1 - $x0 > $y1 - $y0} {
        mrect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
    } else {
        mrect m1 [expr {$x0 - 0.03}] [expr {$y0 - 0.06}] [expr {$x1 + 0.03}] [expr {$y1 + 0.06}]
    }
    mrect viali $x0 $y0 $x1 $y1
}

# Widen an unused gate contact pad to the metal1 area rule
proc pad_fill {x y} {
    mrect m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# Tie a vertical ring side to a metal2 bus that crosses it
proc side_tie {x y0 y1} {
    ring_tie [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    via via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
}

# Strap a vertical metal1 stripe to a metal2 bus over a y range
proc stripe_via {x y0 y1} {
    via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Land on the VN strap, whose metal1 sits 0.145 um from the stripe ends
proc strap_via {x} {
    global gate_row
    mrect m1 [expr {$x - 0.16}] [expr {$gate_row - 0.13}] [expr {$x + 0.16}] [expr {$gate_row + 0.13}]
    mrect m2 [expr {$x - 0.13}] [expr {$gate_row - 0.16}] [expr {$x + 0.13}] [expr {$gate_row + 0.16}]
    mrect via1 [expr {$x - 0.13}] [expr {$gate_row - 0.13}] [expr {$x + 0.13}] [expr {$gate_row + 0.13}]
}

# Generate the cells
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
set c_mf [makecell $nlvt w $mf_w l $mf_l nf 1 guard 1 topc 1 botc 0]
set c_mt [makecell $nlvt w $mt_w l $mt_l nf 1 guard 1]
set c_md [makecell $nfet w $long_w l $long_l nf $md_nf guard 1]
set c_mk [makecell $nfet w $long_w l $long_l nf $mk_nf guard 1]
set c_ms [makecell $nfet w $long_w l $long_l nf $ms_nf guard 1]
set c_mj [makecell $nlvt w $mj_w l $short_l nf 1 guard 1 topc 1 botc 0]
set c_mn [makecell $nfet w $mn_w l $short_l nf 1 guard 1]
set c_mc [makecell $nfet w $mc_w l $short_l nf 1 guard 1]
set c_mp [makecell $pfet w $mp_w l $short_l nf 1 guard 1]
set c_ri [makecell sky130_fd_pr__res_high_po_0p35 l $ri_body nx $ri_bodies snake 1 guard 1]
set c_ro [makecell sky130_fd_pr__res_generic_nd w $ro_w l $ro_l guard 1]
# The generator centres RO's terminal contacts 0.27 um beyond each end of its body.
set ro_end [expr {$ro_l / 2.0 + 0.27}]
set c_cb [makecell $mim w $cb_side l $cb_side]
set c_cf [makecell $mim w $cf_side l $cf_side wmax $cf_side lmax $cf_side]
set c_unit [makecell $mim w $unit l $unit wmin $unit lmin $unit]

# Ring half widths, and the finger pitch of the long devices from them
lassign [fixed $c_mt] - - mt_fx
lassign [fixed $c_md] - - md_fx
lassign [fixed $c_mk] - - mk_fx
lassign [fixed $c_ms] - - ms_fx
set long_pitch [grid [expr {2 * ($ms_fx - $md_fx) / ($ms_nf - $md_nf)}]]
puts "layout: long-device finger pitch $long_pitch um"

proc long_stripe {x nf i} {
    global long_pitch
    return [expr {$x - $nf * $long_pitch / 2.0 + $i * $long_pitch}]
}

# Riser of a sink drain bus, between its last drain and the next source
proc sink_riser {who} {
    global x_ms ms_nf long_pitch
    if {$who eq "I"} {
        return [expr {[long_stripe $x_ms $ms_nf 12] + $long_pitch / 2.0}]
    }
    return [expr {[long_stripe $x_ms $ms_nf 14] - $long_pitch / 2.0}]
}

# Place the spine: bias stack, sinks and followers
put $c_cb CB $x_cb 0
put $c_mt MT $x_mt 0
put $c_md MD $x_md 0
put $c_mk MK $x_mk 0
put $c_ms MS $x_ms 0
set k 0
foreach who $f_order {
    set x [expr {$x_f + ($k - 2.5) * $f_pitch}]
    if {$who eq "A"} {
        put $c_mf MFI$k $x 0
    } else {
        put $c_mf MFO$k $x 0 v
    }
    incr k
}
puts "layout: spine placed, sinks at x $x_ms, followers at x $x_f"

# Wire the spine's shared parts
set long_hw [expr {$long_w / 2.0}]
set gate_row [expr {$long_hw + 0.275}]
set vss_hw 0.9

# Run the VSS bus along the spine, from the rail to the sinks
hwire m2 0 $x_vss [expr {$x_ms + $ms_fx + 0.3}] [expr {2 * $vss_hw}]
vwire m3 $x_vss [expr {-$y_vss - 0.3}] [expr {$y_vss + 0.3}] 1.0
for {set y -0.6} {$y <= 0.6} {set y [expr {$y + 0.6}]} {
    via via2 [expr {$x_vss - 0.35}] [expr {$y - 0.14}] [expr {$x_vss + 0.35}] [expr {$y + 0.14}]
}

# Tie the sources of MD and the sinks to the bus
foreach i {0 2} {
    stripe_via [long_stripe $x_md $md_nf $i] [expr {-$vss_hw + 0.1}] [expr {$vss_hw - 0.1}]
}
for {set i 1} {$i < $ms_nf} {incr i 2} {
    stripe_via [long_stripe $x_ms $ms_nf $i] [expr {-$vss_hw + 0.1}] [expr {$vss_hw - 0.1}]
}

# Tie the rings of the spine to the bus on their vertical sides
foreach {x fx} [list $x_mt $mt_fx $x_md $md_fx $x_mk $mk_fx $x_ms $ms_fx] {
    side_tie [expr {$x - $fx}] -0.7 0.7
    side_tie [expr {$x + $fx}] -0.7 0.7
}

# Tie the follower rings to the sink ring under the gate corridor
set f_left [expr {$x_f - 3 * $f_pitch}]
set f_right [expr {$x_f + 3 * $f_pitch}]
ring_tie [expr {$f_left - 0.085}] -0.15 [expr {$f_left + 0.085}] 0.15
ring_tie [expr {$f_right - 0.085}] -0.15 [expr {$f_right + 0.085}] 0.15
rect m1 [expr {$x_ms + $ms_fx}] -0.15 $f_left 0.15

# Bring the CB bottom plate to the bus past its right end
set cb_half [expr {$cb_side / 2.0}]
rect m3 [expr {$x_cb + $cb_half + 0.9}] -0.7 [expr {$x_cb + $cb_half + 1.6}] 0.7
via via2 [expr {$x_cb + $cb_half + 1.1}] -0.5 [expr {$x_cb + $cb_half + 1.4}] 0.5

# Tie MT's gate to its drain, and widen its unused lower gate contact
pad_fill $x_mt [expr {-$mt_w / 2.0 - 0.275}]
rect m1 [expr {$x_mt + 0.03}] 1.8 [expr {$x_mt + 0.35}] [expr {$mt_w / 2.0 + 0.39}]

# Take MT's source to the VN strap on metal2
set x_mts [expr {$x_mt - 0.235}]
stripe_via $x_mts 1.3 1.56
vwire m2 $x_mts 1.27 [expr {$gate_row + 0.16}] 0.26
strap_via $x_mts

puts "layout: spine wired"

# Draw one detector, mirrored for the output side
proc detector {who} {
    global side c_cf c_mc c_mj c_mn c_mp c_ri c_ro ro_end cb_half cf_side f_left f_order f_pitch \
        gate_row long_pitch x_strap mc_w md_nf mk_nf mn_w mp_w ms_fx ms_nf shield_dx \
        x_cb x_cf x_detin x_di x_en x_enb x_f x_gi x_mc x_md x_mj x_mk x_mn x_mp x_ms \
        x_mt x_mts x_ri x_vdd x_vss y_arr y_detin y_di y_en y_enb y_idet y_si y_sw \
        y_vdd y_vn y_vss

    # VN strap across the gate rows of MD, MK and the sinks
    hwire m1 $gate_row [expr {$x_mts - 0.16}] [expr {$x_ms + $ms_fx + 0.4}] 0.26

    # MD's drain up to the strap
    set xd [long_stripe $x_md $md_nf 1]
    stripe_via $xd 2.37 2.63
    vwire m2 $xd 2.34 [expr {$gate_row + 0.16}] 0.26
    strap_via $xd

    # Put MK's channel ends on an EN_B bus, fed from the EN_B track
    set k0 [long_stripe $x_mk $mk_nf 0]
    set k1 [long_stripe $x_mk $mk_nf $mk_nf]
    hwire m2 2.5 [expr {$k0 - 0.16}] [expr {$k1 + 0.16}] 1.8
    for {set i 0} {$i <= $mk_nf} {incr i} {
        stripe_via [long_stripe $x_mk $mk_nf $i] 1.66 3.34
    }
    set xk [expr {$x_mk + $long_pitch / 2.0}]
    stack $xk 2.5 2 3
    vwire m3 $xk 2.5 $y_enb 0.4
    stack $xk $y_enb 2 3

    # Gather this side's sink drains on their own bus
    set first [expr {$who eq "I" ? 0 : 2}]
    set last $first
    for {set i $first} {$i <= $ms_nf} {incr i 4} {
        stripe_via [long_stripe $x_ms $ms_nf $i] 1.66 3.34
        set last $i
    }
    set xs_end [sink_riser $who]
    set xb1 [expr {max($xs_end, [long_stripe $x_ms $ms_nf $last]) + 0.35}]
    hwire m2 2.5 [expr {[long_stripe $x_ms $ms_nf $first] - 0.16}] $xb1 1.8
    stack $xs_end 2.5 2 3
    vwire m3 $xs_end 2.5 $y_si 0.4
    stack $xs_end $y_si 2 3
    hwire m2 $y_si $xs_end [expr {$x_mn - 0.235}] 0.3

    # VN track from the strap's end to the precharge switch
    set xv [expr {$x_ms + $ms_fx + 0.25}]
    strap_via $xv
    vwire m2 $xv [expr {$gate_row - 0.16}] [expr {$y_vn + 0.15}] 0.26
    hwire m2 $y_vn [expr {$xv - 0.13}] [expr {$x_mc + 0.235 + 0.2}] 0.3

    # IDET track from CB's top plate to the resistor
    # The metal3 landing sits 1.34 um clear of CB's MIM layer (capm.11).
    set xc [expr {$x_cb - 0.73}]
    set yc [expr {$cb_half + 1.75}]
    vwire m4 $xc [expr {$cb_half - 0.5}] [expr {$yc + 0.25}] 0.6
    stack $xc $yc 3 4
    stack [expr {$xc + 0.6}] $yc 2 3
    mrect m3 [expr {$xc - 0.25}] [expr {$yc - 0.25}] [expr {$xc + 0.85}] [expr {$yc + 0.25}]
    vwire m2 [expr {$xc + 0.6}] $y_idet $yc 0.4
    hwire m2 $y_idet [expr {$xc + 0.4}] [expr {$x_ri + 6.42 + 0.2}] 0.3

    # MT's drain and gate to the IDET track (input side only)
    if {$who eq "I"} {
        set xg [expr {$x_mt + 0.26}]
        stripe_via $xg 2.0 2.26
        vwire m2 $xg 1.97 [expr {$y_idet + 0.15}] 0.26
    }

    # Strap this side's follower fingers to their source, drain and gate buses
    set k 0
    set mine {}
    foreach c $f_order {
        if {($c eq "A") == ($who eq "I")} {
            lappend mine [expr {$x_f + ($k - 2.5) * $f_pitch}]
        }
        incr k
    }
    set bx0 [expr {$f_left - 0.3}]
    hwire m2 1.15 $bx0 [expr {$x_di + 0.3}] 0.4
    hwire m2 0.45 $bx0 [expr {$x_detin + 0.3}] 0.4
    foreach x $mine {
        via via1 [expr {$x + 0.105}] 1.02 [expr {$x + 0.365}] 1.28
        via via1 [expr {$x - 0.365}] 0.32 [expr {$x - 0.105}] 0.58
        mrect m1 [expr {$x - 0.16}] 1.74 [expr {$x + 0.16}] 2.0
        mrect via1 [expr {$x - 0.13}] 1.74 [expr {$x + 0.13}] 2.0
        mrect m2 [expr {$x - 0.13}] 1.71 [expr {$x + 0.13}] 3.1
    }
    hwire m2 2.95 [expr {$x_gi - 0.3}] [expr {[lindex $mine end] + 0.13}] 0.4

    # Gate corridor from the follower bus up to the tap array, shielded on both sides
    stack $x_gi 2.95 2 3
    vwire m3 $x_gi 2.95 12.0 0.6
    stack $x_gi 11.8 3 4
    set y_bar [expr {$y_arr + 1.7}]
    vwire m4 $x_gi 11.8 [expr {$y_bar + 0.25}] 0.6
    # The shields take VSS from the metal1 tie between the sink and follower rings.
    foreach dx [list -$shield_dx $shield_dx] {
        set xs [expr {$x_gi + $dx}]
        vwire m3 $xs 1.3 11.9 0.4
        vwire m4 $xs 11.3 13.7 0.4
        via via3 [expr {$xs - 0.16}] 11.4 [expr {$xs + 0.16}] 11.8
        stack $xs 1.5 1 3
        vwire m1 $xs 0 1.5 0.32
    }

    # Switches: gate kick cancel, sink switch, precharge, drain switch
    put $c_mj MJ$who $x_mj $y_sw
    put $c_mn MN$who $x_mn $y_sw
    put $c_mc MC$who $x_mc $y_sw
    put $c_mp MP$who $x_mp $y_sw

    # Unused gate contacts
    pad_fill $x_mn [expr {$y_sw + $mn_w / 2.0 + 0.275}]
    pad_fill $x_mc [expr {$y_sw + $mc_w / 2.0 + 0.275}]
    pad_fill $x_mp [expr {$y_sw + $mp_w / 2.0 + 0.32}]

    # Put MJ's ends on EN_B and its gate on the corridor
    set yj0 [expr {$y_sw - 0.575}]
    mrect m1 [expr {$x_mj - 0.35}] [expr {$yj0 - 0.4}] [expr {$x_mj + 0.35}] [expr {$yj0 - 0.17}]
    mrect m1 [expr {$x_mj - 0.35}] [expr {$yj0 - 0.4}] [expr {$x_mj - 0.12}] $yj0
    mrect m1 [expr {$x_mj + 0.12}] [expr {$yj0 - 0.4}] [expr {$x_mj + 0.35}] $yj0
    stripe_via $x_mj [expr {$yj0 - 0.43}] [expr {$yj0 - 0.17}]
    vwire m2 $x_mj $y_enb [expr {$yj0 - 0.14}] 0.26
    set yjg [expr {$y_sw + 0.54}]
    mrect m1 [expr {$x_mj - 0.16}] [expr {$yjg - 0.13}] [expr {$x_mj + 0.16}] [expr {$yjg + 0.13}]
    mrect via1 [expr {$x_mj - 0.13}] [expr {$yjg - 0.13}] [expr {$x_mj + 0.13}] [expr {$yjg + 0.13}]
    hwire m2 $yjg $x_gi [expr {$x_mj + 0.16}] 0.32
    stack $x_gi $yjg 2 3

    # Take MN's source to the sink drain track, its drain to DETIN and its lower gate to EN
    set xl [expr {$x_mn - 0.235}]
    set xr [expr {$x_mn + 0.235}]
    stripe_via $xl 9.17 9.43
    stack $xl 9.3 2 3
    vwire m3 $xl $y_si 9.3 0.4
    stack $xl $y_si 2 3
    stripe_via $xr 10.57 10.83
    vwire m2 $xr 10.54 $y_detin 0.26
    set yng [expr {$y_sw - $mn_w / 2.0 - 0.275}]
    mrect m1 [expr {$x_mn - 0.16}] [expr {$yng - 0.13}] [expr {$x_mn + 0.16}] [expr {$yng + 0.13}]
    mrect via1 [expr {$x_mn - 0.13}] [expr {$yng - 0.13}] [expr {$x_mn + 0.13}] [expr {$yng + 0.13}]
    hwire m2 $y_en [expr {$x_mn - 0.16}] [expr {$x_en + 0.2}] 0.3
    stack $x_en $y_en 2 3

    # Take MC's drain to DETIN, its source to VN and its lower gate to EN_B
    set xl [expr {$x_mc - 0.235}]
    set xr [expr {$x_mc + 0.235}]
    stripe_via $xl 10.15 10.41
    vwire m2 $xl 10.12 $y_detin 0.26
    stripe_via $xr 9.55 9.81
    stack $xr 9.68 2 3
    vwire m3 $xr $y_vn 9.68 0.4
    stack $xr $y_vn 2 3
    # The gate leaves on metal1 below the stripes, so that its stack clears the EN track.
    set ycg [expr {$y_sw - $mc_w / 2.0 - 0.275}]
    set xcg [expr {$x_mc - 0.83}]
    mrect m1 [expr {$xcg - 0.17}] [expr {$ycg - 0.115}] [expr {$x_mc + 0.145}] [expr {$ycg + 0.075}]
    stack $xcg 9.25 1 3
    vwire m3 $xcg $y_enb 9.25 0.4
    stack $xcg $y_enb 2 3

    # Take MP's source and n-well ring to VDD, its drain to DI and its lower gate to EN_B
    set xl [expr {$x_mp - 0.235}]
    set xr [expr {$x_mp + 0.235}]
    stripe_via $xl 10.87 11.13
    hwire m2 $y_vdd [expr {$xl - 0.16}] [expr {$x_vdd + 0.3}] 0.32
    stack $x_vdd $y_vdd 2 3
    lassign [fixed $c_mp] - - mp_fx
    side_tie [expr {$x_mp + $mp_fx}] 10.7 11.3
    stripe_via $xr 9.47 9.73
    hwire m2 $y_di [expr {$xr - 0.16}] [expr {$x_di + 0.2}] 0.32
    stack $x_di $y_di 2 3
    set ypg [expr {$y_sw - $mp_w / 2.0 - 0.32}]
    mrect m1 [expr {$x_mp - 0.16}] [expr {$y_enb - 0.13}] [expr {$x_mp + 0.16}] [expr {$ypg + 0.115}]
    mrect via1 [expr {$x_mp - 0.13}] [expr {$y_enb - 0.13}] [expr {$x_mp + 0.13}] [expr {$y_enb + 0.13}]

    # EN_B track from the rail to MK
    hwire m2 $y_enb [expr {$xk - 0.2}] [expr {$x_enb + 0.2}] 0.3
    stack $x_enb $y_enb 2 3

    # DI and DETIN risers from the follower buses
    stack $x_di 1.15 2 3
    vwire m3 $x_di 1.15 $y_di 0.4
    stack $x_detin 0.45 2 3
    vwire m3 $x_detin 0.45 $y_detin 0.4
    stack $x_detin $y_detin 2 3

    # Place the gate resistor with its tap end towards the corridor
    if {$who eq "I"} {
        put $c_ri RI $x_ri $y_sw 270
        set xe [expr {$x_ri + 6.42}]
        set ye_tap [expr {$y_sw + 1.245}]
        set ye_idet [expr {$y_sw - 1.245}]
        foreach ye [list $ye_tap $ye_idet] {
            mrect viali [expr {$xe - 0.9}] [expr {$ye - 0.085}] [expr {$xe + 0.9}] [expr {$ye + 0.085}]
            mrect m1 [expr {$xe - 0.96}] [expr {$ye - 0.145}] [expr {$xe + 0.96}] [expr {$ye + 0.145}]
        }
        lassign [fixed $c_ri] - - r_fx r_fy
        set r_top [expr {$y_sw + $r_fx}]
        set r_x0 [expr {$x_ri - $r_fy}]
    } else {
        set xe [expr {$x_ri + 6.42}]
        set x_ro [expr {$xe - $ro_end}]
        set ye_tap [expr {$y_sw + 1.245}]
        put $c_ro RO $x_ro $ye_tap 270
        set ye_idet $ye_tap
        set xe_idet [expr {$x_ro - $ro_end}]
        lassign [fixed $c_ro] - - r_fx r_fy
        set r_top [expr {$ye_tap + $r_fx}]
        set r_x0 [expr {$x_ro - $r_fy}]
    }
    mrect m1 [expr {$xe - 0.16}] [expr {$ye_tap - 0.16}] [expr {$xe + 0.16}] [expr {$ye_tap + 0.16}]
    stripe_via $xe [expr {$ye_tap - 0.13}] [expr {$ye_tap + 0.13}]
    hwire m2 $ye_tap [expr {$xe - 0.16}] $x_gi 0.32
    stack $x_gi $ye_tap 2 3
    set xi [expr {$who eq "I" ? $xe : $xe_idet}]
    stack $xi $ye_idet 1 3
    vwire m3 $xi $y_idet $ye_idet 0.4
    stack $xi $y_idet 2 3

    # VSS track from the rail to the drain switch
    hwire m2 $y_vss $x_vss [expr {$x_mp + 0.3}] 0.8
    via via2 [expr {$x_vss - 0.35}] [expr {$y_vss - 0.14}] [expr {$x_vss + 0.35}] [expr {$y_vss + 0.14}]

    # Return the shunt taps' current to the spine bus beside the filter capacitor.
    # The strap narrows to a neck where it passes between the two MIM layers, to
    # keep 1.34 um from both (capm.11).
    set y_neck [expr {$y_vss - 0.4}]
    mrect m3 [expr {$x_strap - 1.0}] 0 [expr {$x_strap + 1.0}] [expr {$y_neck - 0.6}]
    mrect m3 [expr {$x_strap - 0.2}] [expr {$y_neck - 0.6}] [expr {$x_strap + 0.2}] $y_neck
    via via2 [expr {$x_strap - 0.9}] 0.2 [expr {$x_strap + 0.9}] 0.75

    # Tie the rings of the switches and the resistor up to the VSS track
    foreach {x half} [list $x_mj 1.05 $x_mn [expr {$mn_w / 2.0 + 0.785}] $x_mc [expr {$mc_w / 2.0 + 0.785}]] {
        set yt [expr {$y_sw + $half}]
        ring_tie [expr {$x - 0.3}] [expr {$yt - 0.085}] [expr {$x + 0.3}] [expr {$yt + 0.085}]
        mrect m1 [expr {$x - 0.16}] $yt [expr {$x + 0.16}] [expr {$y_vss + 0.13}]
        stripe_via $x [expr {$y_vss - 0.13}] [expr {$y_vss + 0.13}]
    }
    set xr0 [expr {$r_x0 + 2.0}]
    ring_tie $xr0 [expr {$r_top - 0.085}] [expr {$xr0 + 1.0}] [expr {$r_top + 0.085}]
    mrect m1 [expr {$xr0 + 0.34}] $r_top [expr {$xr0 + 0.66}] [expr {$y_vss + 0.13}]
    stripe_via [expr {$xr0 + 0.5}] [expr {$y_vss - 0.13}] [expr {$y_vss + 0.13}]

    # Place the filter capacitor, top plate to DETIN and bottom plate to the VSS track
    set y_cf [expr {$y_vss + 0.6 + $cf_side / 2.0 + 0.2}]
    put $c_cf CF$who $x_cf $y_cf
    set xt 37.9
    hwire m2 $y_detin [expr {$xt - 0.3}] [expr {$x_detin + 0.2}] 0.4
    vwire m4 $xt $y_detin [expr {$y_cf - $cf_side / 2.0 + 0.6}] 0.6
    stack $xt $y_detin 3 4
    stack [expr {$xt + 0.7}] $y_detin 2 3
    mrect m3 [expr {$xt - 0.25}] [expr {$y_detin - 0.25}] [expr {$xt + 0.95}] [expr {$y_detin + 0.25}]
    set xb0 [expr {$x_cf - $cf_side / 2.0}]
    set xb1 [expr {$xt - 1.5}]
    mrect m3 $xb0 [expr {$y_vss - 0.4}] $xb1 [expr {$y_cf - $cf_side / 2.0}]
    via via2 [expr {$xb0 + 0.2}] [expr {$y_vss - 0.14}] [expr {$xb1 - 0.2}] [expr {$y_vss + 0.14}]

    # Draw the tap array with its ring of dummies
    tap_array $who

    puts "layout: detector $who drawn"
}

# Unit positions of the tap arrays
proc unit_x {c} {
    global x_arr unit_dx
    return [expr {$x_arr + $c * $unit_dx}]
}

proc unit_y {r} {
    global y_arr unit_dy
    return [expr {$y_arr + $r * $unit_dy}]
}

# Find the bottom-plate net of a real unit, T for the side's RF net and S for VSS
proc unit_net {who r c} {
    global shunt_in series_out
    if {$who eq "I"} {
        return [expr {[list $r $c] eq $shunt_in ? "S" : "T"}]
    }
    return [expr {[list $r $c] in $series_out ? "T" : "S"}]
}

# The RF net leaves from its exit unit's plate, between the MIM layer and the plate contact
proc exit_x {who} {
    global exit_col
    return [expr {[unit_x [dict get $exit_col $who]] + 0.9}]
}

proc tap_array {who} {
    global c_unit taps x_gi x_strap y_top y_vss
    set last [expr {$taps + 1}]
    set n 0
    set d 0
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c <= $last} {incr c} {
            set x [unit_x $c]
            set y [unit_y $r]
            set dummy [expr {$r == 0 || $c == 0 || $r == $last || $c == $last}]
            if {$dummy} {
                put $c_unit D${who}[incr d] $x $y
                # Short each dummy's top plate to its bottom plate.
                mrect m4 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 1.4}] [expr {$y + 0.3}]
            } else {
                put $c_unit CT${who}[incr n] $x $y
                # Same top-plate stubs on every unit, half way into each gap
                mrect m4 [expr {$x - 1.03}] [expr {$y - 1.7}] [expr {$x - 0.43}] [expr {$y + 1.7}]
            }
        }
    }

    # Tap bar between the first real row and the dummies, and the corridor below it
    set y_bar [expr {[unit_y 0] + 1.7}]
    mrect m4 [expr {[unit_x 1] - 1.03}] [expr {$y_bar - 0.25}] [expr {[unit_x $taps] - 0.43}] [expr {$y_bar + 0.25}]

    # Bottom-plate bridges in the gaps between units of one net
    set ring {}
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c <= $last} {incr c} {
            set dummy [expr {$r == 0 || $c == 0 || $r == $last || $c == $last}]
            dict set ring $r,$c [expr {$dummy ? "D" : [unit_net $who $r $c]}]
        }
    }
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c <= $last} {incr c} {
            set here [dict get $ring $r,$c]
            set x [unit_x $c]
            set y [unit_y $r]
            if {$c < $last} {
                set right [dict get $ring $r,[expr {$c + 1}]]
                set same [expr {$here eq $right || ($here in {D S} && $right in {D S} && ($here eq "S" || $right eq "S"))}]
                # Leave the gap under the corridor open.
                set corridor [expr {$r == 0 && abs($x + 2.62 - $x_gi) < 0.5}]
                if {$same && !$corridor} {
                    mrect m3 [expr {$x + 1.8}] [expr {$y - 0.6}] [expr {$x + 3.06}] [expr {$y + 0.6}]
                }
            }
            if {$r < $last} {
                set up [dict get $ring [expr {$r + 1}],$c]
                set same [expr {$here eq $up || ($here in {D S} && $up in {D S} && ($here eq "S" || $up eq "S"))}]
                if {$same && $here ne "D" || ($here eq "D" && $up eq "D")} {
                    mrect m3 [expr {$x + 0.5}] [expr {$y + 1.05}] [expr {$x + 1.5}] [expr {$y + 2.35}]
                }
            }
        }
    }

    # RF net out under the outer dummy row on metal2, because metal3 there would sit
    # closer than 1.34 um to a dummy's MIM layer (capm.11).
    set xo [exit_x $who]
    set yo [unit_y $taps]
    via via2 [expr {$xo - 0.14}] [expr {$yo - 0.3}] [expr {$xo + 0.14}] [expr {$yo + 0.3}]
    vwire m2 $xo $yo [expr {$y_top - 0.3}] 0.4
    via via2 [expr {$xo - 0.14}] [expr {$y_top - 0.6}] [expr {$xo + 0.14}] [expr {$y_top - 0.3}]
    mrect m3 [expr {$xo - 0.3}] [expr {$y_top - 0.7}] [expr {$xo + 0.3}] $y_top

    # Dummy ring's lower row on one metal3 bar, down to the VSS track and the strap
    set y_neck [expr {$y_vss - 0.4}]
    set x_bar [expr {[unit_x 0] - 1.83}]
    mrect m3 $x_bar $y_neck [expr {[unit_x $last] + 1.83}] [expr {[unit_y 0] - 1.1}]
    mrect m3 [expr {$x_strap - 0.2}] $y_neck $x_bar [expr {$y_vss + 0.2}]
    for {set c 0} {$c <= $last} {incr c} {
        set x [unit_x $c]
        via via2 [expr {$x - 0.8}] [expr {$y_vss - 0.14}] [expr {$x + 0.8}] [expr {$y_vss + 0.14}]
    }
}

detector I
set side -1
detector O
set side 1

# Rails for VDD, EN and EN_B on the right edge
foreach {x w} [list $x_en 0.4 $x_enb 0.4 $x_vdd 1.0] {
    vwire m3 $x [expr {-$y_vss - 0.3}] [expr {$y_vss + 0.3}] $w
}

# Label the ports in order
label_port VDD m3 [expr {$x_vdd - 0.5}] [expr {$y_vss - 1.0}] [expr {$x_vdd + 0.5}] $y_vss 1
label_port VSS m2 [expr {$x_strap - 0.5}] -0.3 [expr {$x_strap + 0.5}] 0.3 2
set xo [exit_x I]
label_port RFX m3 [expr {$xo - 0.3}] [expr {$y_top - 0.6}] [expr {$xo + 0.3}] $y_top 3
set xo [exit_x O]
label_port RFO m3 [expr {$xo - 0.3}] [expr {-$y_top}] [expr {$xo + 0.3}] [expr {-$y_top + 0.6}] 4
label_port IDET m2 1.0 [expr {$y_idet - 0.15}] 2.0 [expr {$y_idet + 0.15}] 5
label_port EN m3 [expr {$x_en - 0.2}] [expr {$y_vss - 1.0}] [expr {$x_en + 0.2}] $y_vss 6
label_port EN_B m3 [expr {$x_enb - 0.2}] [expr {$y_vss - 1.0}] [expr {$x_enb + 0.2}] $y_vss 7
label_port DETIN m3 [expr {$x_detin - 0.2}] 11.0 [expr {$x_detin + 0.2}] 11.6 8
label_port DETOUT m3 [expr {$x_detin - 0.2}] -11.6 [expr {$x_detin + 0.2}] -11.0 9

# Name the inner nets for probing
set y_bar [expr {$y_arr + 1.7}]
label_net GI m4 [expr {$x_gi - 0.3}] [expr {$y_bar - 0.25}] [expr {$x_gi + 0.3}] [expr {$y_bar + 0.25}]
label_net GO m4 [expr {$x_gi - 0.3}] [expr {-$y_bar - 0.25}] [expr {$x_gi + 0.3}] [expr {-$y_bar + 0.25}]
label_net VN m2 [expr {$x_ms + $ms_fx + 0.12}] [expr {$y_vn - 0.15}] [expr {$x_ms + $ms_fx + 0.38}] [expr {$y_vn + 0.15}]
label_net DI m3 [expr {$x_di - 0.2}] 4.0 [expr {$x_di + 0.2}] 4.6
label_net DO m3 [expr {$x_di - 0.2}] -4.6 [expr {$x_di + 0.2}] -4.0
set xs_si [sink_riser I]
set xs_so [sink_riser O]
label_net SI m3 [expr {$xs_si - 0.2}] 4.8 [expr {$xs_si + 0.2}] 5.4
label_net SO m3 [expr {$xs_so - 0.2}] -5.4 [expr {$xs_so + 0.2}] -4.8

# Write the cells and the GDS
select top cell
set bbox [lmap v [select bbox] {expr {$v * 0.005}}]
puts "layout: det_pair is [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
writeall force
# Write the GDS before the full DRC, which leaves a CIF style behind that drops the poly resistor implant.
cif ostyle gdsii
gds write det_pair
puts "layout: wrote [file join [pwd] det_pair.gds]"

# Run the full-rule DRC
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout: DRC errors $errors"
foreach {why boxes} [drc listall why] {
    puts "layout:   [llength $boxes] x $why"
    foreach b [lrange $boxes 0 5] {
        puts "layout:     at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
quit -noprompt
