# Model testbench tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_fit.tcl]
set work [file join $root build tests model_tb]
file mkdir $work

# Run the testbench on a model with round parameters
# a1 = 10 (20 dB), a3 = -40 (IIP3 10 log10(4/3 a1/|a3| / 0.1 V^2) = 5.23 dBm) and
# an input noise equal to the source's own (3.01 dB), equal detector slopes.
set kt0_rs [expr {1.380649e-23 * 290.0 * 50.0}]
set overrides [list -Pmodel_tb.A1=10 -Pmodel_tb.A3=-40 -Pmodel_tb.NOISE_DENSITY=[expr {sqrt($kt0_rs)}] \
    -Pmodel_tb.RFIN_RATIO=1 -Pmodel_tb.DET_IN_SLOPE=2.5 -Pmodel_tb.DET_OUT_SLOPE=2.5]
puts "model_tb.test: running the model testbench in $work"
exec iverilog -g2012 {*}$overrides -o [file join $work model_tb.vvp] \
    [file join $root benches model_tb.sv] [file join $root model carrune.sv] \
    [file join $root rtl carrune_ctrl.sv] 2>@1
exec vvp -n [file join $work model_tb.vvp] > [file join $work model_tb.log]
set figures [model_fit::read_figures [file join $work model_tb.log]]

model_fit::twotone_sweep [file join $work model_tb.log] [file join $work twotone.txt]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Known answers
# A factor of 2 in gain, noise power or a3 moves these by 6, 3 and 3 dB.
test gain "gain 20 dB to 0.001 dB" -body {
    near [dict get $figures model_gain_db] 20.0 0.001
} -result 1

test noise "noise figure 3.01 dB to 0.1 dB" -body {
    near [dict get $figures model_nf_db] 3.01 0.1
} -result 1

test iip3 "IIP3 5.23 dBm to 0.05 dB through the intercept proc" -body {
    near [dict get [iip3::find [iip3::read_sweep [file join $work twotone.txt]] model] iip3_dbm] 5.23 0.05
} -result 1

# The known-answer model's taps are the unit ratios (13.98 dB) with equal detectors, so the
# formula's 14.813 dB tap ratio and 0.30 dB match constant add 1.13 dB to its gain.
test detector "tester's formula gives the gain plus its constants over the unit ratio" -body {
    near [dict get $figures model_detector_gain_db] 21.13 0.05
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
