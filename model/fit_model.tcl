#!/usr/bin/env tclsh
# Carrune model fit and check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]

# Fit limits
# The cubic is fitted where the fifth-order term is still small, and the model
# refuses a fit whose residuals show that it was not.
set cubic_top_dbm -20
set cubic_residual_db 0.02
set square_law_residual_db 0.2

proc fail {message} {
    puts stderr "fit_model: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so there is no corner to fit (run the bench through signoff)"
    }
    return $::env($name)
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path has no value of $name"
    }
    return [dict get $figures $name]
}

proc guarded {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

proc check_range {name value low high unit} {
    puts [format "fit: %s = %.6g %s (physical range %.6g to %.6g)" $name $value $unit $low $high]
    if {!($value >= $low && $value <= $high)} {
        fail [format "%s = %.6g %s lies outside %.6g to %.6g %s" $name $value $unit $low $high $unit]
    }
}

proc run_logged {folder log args} {
    puts "fit_model: running [join $args]"
    if {[catch {exec -ignorestderr {*}$args >& [file join $folder $log]} message]} {
        fail "[lindex $args 0] failed ($message), see [file join $folder $log]"
    }
}

# Set up the run folder
set folder [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner [need_env SIGNOFF_CORNER]
puts "fit_model: corner $corner in $folder"

# Write the circuit of the block runs
# The top level and the harness are the benches' own, less their includes of the
# core schematic and of the top level, which the netlist and this file replace.
set circuit [open [file join $folder circuit.spice] w]
puts $circuit "* Carrune circuit for the model fit, written by model/fit_model.tcl"
puts $circuit ".include $header"
puts $circuit ".include $netlist"
foreach {source skip} [list spice/carrune.spice {^\.include lna_core\.spice} \
                           benches/harness.spice {^\.include \.\./spice/carrune\.spice}] {
    set found 0
    foreach line [guarded {sweep::read_lines [file join $root $source] fit_model}] {
        if {[regexp $skip $line]} {
            set found 1
            continue
        }
        puts $circuit $line
    }
    if {!$found} {
        fail "$source no longer has the include line that the fit replaces"
    }
}
close $circuit

set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $init

# Run the transistor blocks side by side
# Each deck is one single-threaded ngspice. The chain's sweep is split between
# model_chain and model_sweep, so that the three decks take about equal times.
cd $folder
set runs {}
foreach deck {model_chain model_sweep model_detectors} {
    file copy -force [file join $root benches $deck.sp] $deck.sp
    puts "fit_model: running ngspice -b $deck.sp"
    if {[catch {open "|ngspice -b $deck.sp >& $deck.log" w} channel]} {
        fail "ngspice could not start for $deck.sp ($channel)"
    }
    lappend runs $deck $channel
}
foreach {deck channel} $runs {
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $deck.sp ($message), see [file join $folder $deck.log]"
    }
    puts "fit_model: $deck.sp finished"
}

# Join the two halves of the chain sweep
set upper [guarded {model_fit::read_rows chain_sweep_upper.txt 2}]
set sweep_file [open chain_sweep.txt a]
foreach row $upper {
    puts $sweep_file [join $row " "]
}
close $sweep_file
set chain [guarded {model_fit::read_figures model_chain.log}]
set detectors [guarded {model_fit::read_figures model_detectors.log}]

# Fit the cubic on the fundamental
set cubic [guarded {model_fit::fit_cubic [model_fit::read_rows chain_sweep.txt 2] $cubic_top_dbm $cubic_residual_db}]
set a1 [dict get $cubic a1]
set a3 [dict get $cubic a3]
foreach point [dict get $cubic residuals] {
    lassign $point level fundamental residual
    set gain [expr {20.0 * log10($fundamental / [model_fit::available $level])}]
    if {$level <= [dict get $cubic top_dbm]} {
        puts [format "fit: cubic at %.0f dBm, transistor gain %.4f dB, residual %+.4f dB" $level $gain $residual]
    } else {
        puts [format "fit: above the fit at %.0f dBm, transistor gain %.4f dB, cubic %+.4f dB off" \
            $level $gain [expr {-$residual}]]
    }
}
puts [format "cubic_residual_db = %.5f" [dict get $cubic worst_db]]
puts [format "cubic_top_dbm = %.1f" [dict get $cubic top_dbm]]

# Fit each detector's square law on its tap amplitude
set rows [guarded {model_fit::read_rows detector_sweep.txt 5}]
foreach {side column rf_column tap} {in 1 3 0.9375 out 2 4 0.1875} {
    set quiet [figure $detectors ${side}_quiet_v model_detectors.log]
    set points [lmap row $rows {list [expr {$tap * [lindex $row $rf_column]}] [lindex $row $column]}]
    set law [guarded {model_fit::fit_square_law $points $quiet}]
    set detector_slope($side) [dict get $law slope]
    foreach row $rows point [dict get $law residuals] {
        puts [format "fit: %s detector at %.0f dBm, shift %.4f mV, residual %+.4f dB" \
            $side [lindex $row 0] [expr {1e3 * ([lindex $point 1] - $quiet)}] [lindex $point 2]]
    }
    puts [format "detector_${side}_residual_db = %.5f" [dict get $law worst_db]]
    if {[dict get $law worst_db] > $square_law_residual_db} {
        fail [format "the %s detector departs from the square law by %.3f dB, more than %.2f dB" \
            $side [dict get $law worst_db] $square_law_residual_db]
    }
}

# Check every parameter against its physical range
set supply $::env(SIGNOFF_VDD)
set noise_density [figure $chain noise_density model_chain.log]
set rfin_ratio [figure $chain rfin_ratio model_chain.log]
set rfout_dc [figure $chain rfout_dc_v model_chain.log]
set in_quiet [figure $detectors in_quiet_v model_detectors.log]
set out_quiet [figure $detectors out_quiet_v model_detectors.log]
set replica [expr {1e-6 * [figure $detectors replica_ua model_detectors.log]}]
set kt0_rs [expr {1.380649e-23 * 290.0 * 50.0}]
set transistor_nf [expr {10.0 * log10(1.0 + $noise_density ** 2 / $kt0_rs)}]

check_range a1_gain_db [expr {20.0 * log10(max($a1, 1e-12))}] 0 40 dB
check_range a3 $a3 -1e4 0 V/V^3
check_range cubic_iip3_dbm [expr {10.0 * log10(4.0 / 3.0 * $a1 / max(abs($a3), 1e-12) / 0.1)}] -30 30 dBm
check_range noise_figure_db $transistor_nf 0 10 dB
check_range rfin_ratio $rfin_ratio 0.5 1.5 ""
check_range rfout_dc $rfout_dc 0.1 [expr {$supply - 0.1}] V
check_range det_in_quiet $in_quiet 0.1 [expr {$supply - 0.1}] V
check_range det_out_quiet $out_quiet 0.1 [expr {$supply - 0.1}] V
check_range det_in_slope $detector_slope(in) 0.1 100 V/V^2
check_range det_out_slope $detector_slope(out) 0.1 100 V/V^2
check_range replica_amps $replica 1e-6 100e-6 A

# Run the model in Icarus with the fitted parameters
set parameters [list \
    A1 $a1 A3 $a3 NOISE_DENSITY $noise_density RFIN_RATIO $rfin_ratio RFOUT_DC $rfout_dc \
    DET_IN_QUIET $in_quiet DET_OUT_QUIET $out_quiet \
    DET_IN_SLOPE $detector_slope(in) DET_OUT_SLOPE $detector_slope(out) REPLICA_AMPS $replica]
set overrides {}
foreach {name value} $parameters {
    lappend overrides [format "-Pmodel_tb.%s=%.10g" $name $value]
}
run_logged $folder iverilog.log iverilog -g2012 {*}$overrides -o model_tb.vvp \
    [file join $root benches model_tb.sv] [file join $root model carrune.sv] \
    [file join $root rtl carrune_ctrl.sv]
run_logged $folder model_tb.log vvp -n model_tb.vvp
set model [guarded {model_fit::read_figures model_tb.log}]
foreach line [guarded {sweep::read_lines model_tb.log fit_model}] {
    if {[string match "model:*" $line]} {
        puts $line
    }
}

# Extrapolate the model's two-tone sweep
guarded {model_fit::twotone_sweep model_tb.log model_twotone.txt}
set intercept [guarded {iip3::find [iip3::read_sweep model_twotone.txt] "model at $corner"}]

# Report
set transistor_gain [figure $chain ac_gain_db model_chain.log]
set model_gain [figure $model model_gain_db model_tb.log]
set model_detector_gain [figure $model model_detector_gain_db model_tb.log]
puts [format "a1 = %.6f" $a1]
puts [format "a3 = %.6f" $a3]
puts [format "noise_density_nv = %.6f" [expr {1e9 * $noise_density}]]
puts [format "transistor_gain_db = %.4f" $transistor_gain]
puts [format "transistor_nf_db = %.4f" $transistor_nf]
puts [format "model_gain_db = %.4f" $model_gain]
puts [format "model_nf_db = %.4f" [figure $model model_nf_db model_tb.log]]
puts [format "model_detector_error_db = %.4f" [expr {$model_detector_gain - $model_gain}]]
puts [format "iip3_slope = %.4f" [dict get $intercept im3_slope]]
puts [format "gain_error_db = %.4f" [expr {$model_gain - $transistor_gain}]]
puts [format "iip3_dbm = %.4f" [dict get $intercept iip3_dbm]]
