* Carrune production-test bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param pin_dbm=-26

* Tap ratio kin/kout of the drawn detector pair at 1 GHz and tt (RC extraction, row
* tap_ratio of signoff/det_pair.toml), and the fixed match constant, in dB
.param tap_ratio_db=14.813
.param match_db=0.30

.include harness.spice

* Tighten the Newton tolerances
* The tone shifts the detector outputs by 0.2 to 1.5 mV on nodes near 0.64 V, and
* the default reltol of 1e-3 lets each Newton solution stop up to 0.6 mV short, so
* the figure would move with the step (doc/notes/detector-bench-tolerance.md).
.option reltol=1e-5 vntol=1e-9

* Supply ramp, tester drives on the mode pins (detector mode), quiet 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtest_en drive_en 0 dc {vdd} pwl(0 0 1u {vdd})
rtest_en drive_en test_en 1k
vtest_sel drive_sel 0 dc 0
rtest_sel drive_sel test_sel 1k
vsrc src 0 dc 0 ac 1 sin(0 0 1e9 0)
rport src port 50
vk_pin k_pin 0 {pin_dbm}
vk_tap k_tap 0 {tap_ratio_db}
vk_match k_match 0 {match_db}

* Gain error of one reading pair, formed from both pins for the noise analysis
* The gains are set to -1/(input shift) and 1/(output shift) once the tone has
* been read, so the pins' correlated noise cancels as it does in the formula.
eerror_in error_in 0 atest_a 0 -1
eerror error error_in atest_b 0 1

.control
save atest_a atest_b rfout port src k_vdd k_pin k_tap k_match vdd#branch
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* Ramp at a coarse step, since the port is quiet until the tone reading
* The input stage's bias settles with a time constant of about 0.3 us, so the
* ramp runs to 12 us, where the detector outputs are settled.
tran 10n 12u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=12u
meas tran idd avg i(vdd) from=11u to=12u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Take the no-tone reading from the settled ramp, as a tester reads it
meas tran in_quiet avg v(atest_a) from=11u to=12u
meas tran out_quiet avg v(atest_b) from=11u to=12u
let pin = v(k_pin)[0]
let tap_ratio = v(k_tap)[0]
let match_constant = v(k_match)[0]

* Hold the supply and the mode pin at their final values for every later analysis
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vtest_en[pwl] = [ 0 $&supply 1 $&supply ]

* Read the tone after a 1.0 us dwell, averaged over its last 100 periods
* The detectors follow within 0.3 us, and the tone moves the input stage's bias
* with a time constant of about 0.3 us (XN behind RBN, whose CX the inverter
* multiplies), so the figure still creeps down after the detectors have settled.
* At 1.0 us it reads within 0.015 dB of its value at 2 to 3 us. At these
* tolerances the figure agrees within 0.01 dB from a 10 to a 50 ps step.
let amplitude = 2 * sqrt(0.1 * 10^(pin / 10))
alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
tran 40p 1.0u
meas tran in_tone avg v(atest_a) from=0.9u to=1.0u
meas tran out_tone avg v(atest_b) from=0.9u to=1.0u
let phase = 2 * pi * 1e9 * time
let in_phase = v(rfout) * cos(phase)
let quadrature = v(rfout) * sin(phase)
meas tran out_i integ in_phase from=0.99u to=1.0u
meas tran out_q integ quadrature from=0.99u to=1.0u
let vav = sqrt(0.1 * 10^(tran1.pin / 10))
let tone_gain = 20 * log10(2 / 10n * sqrt(out_i^2 + out_q^2) / vav)

* Normal-mode .ac gain of the same sample
alter vtest_en dc = 0
alter @vtest_en[pwl] = [ 0 0 1 0 ]
ac lin 1 1e9 1e9
let ac_gain = db(2 * v(rfout) / v(src))
let zin = 50 * v(port) / (v(src) - v(port))
let match_term_db = db(1 + (zin - 50) / (zin + 50))

* Tester's gain and its parts
* Each analysis opens a new plot (tran1 ramp and no-tone reading, tran2 tone, ac1
* normal mode), so the readings are taken from theirs by name.
let in_shift_mv = 1e3 * (tran2.in_tone - tran1.in_quiet)
let out_shift_mv = 1e3 * (tran2.out_tone - tran1.out_quiet)
let detector_gain_db = tran1.tap_ratio + 10 * log10(out_shift_mv / in_shift_mv) + tran1.match_constant
let gain_error_db = detector_gain_db - ac_gain
let compression_db = tran2.tone_gain - ac_gain
let remainder_db = gain_error_db - (tran1.match_constant - match_term_db) - compression_db
print in_shift_mv out_shift_mv detector_gain_db ac_gain gain_error_db match_term_db compression_db remainder_db

* Pin noise in detector mode with no tone, as the gain error of the readings
* KLU, set for every deck of this configuration, does not support the noise
* analysis, so the sparse solver takes over here.
let supply_noise = tran1.supply
alter vtest_en dc = $&supply_noise
alter @vtest_en[pwl] = [ 0 $&supply_noise 1 $&supply_noise ]
alter @vsrc[sin] = [ 0 0 1e9 0 ]
let gain_in = -1 / (in_shift_mv * 1e-3)
let gain_out = 1 / (out_shift_mv * 1e-3)
alter @eerror_in[gain] = $&gain_in
alter @eerror[gain] = $&gain_out
option sparse
save onoise_spectrum
noise v(error) vsrc dec 20 0.01 1e10
setplot previous

* Reading windows of the datasheet's production test
let quiet_window = 20m
let tone_wait = 10u
let tone_window = 20m

* Weight the spectrum by the difference of the two window averages and integrate
let spacing = quiet_window / 2 + tone_wait + tone_window / 2
let quiet_response = sin(pi * frequency * quiet_window) / (pi * frequency * quiet_window)
let tone_response = sin(pi * frequency * tone_window) / (pi * frequency * tone_window)
let response = quiet_response^2 + tone_response^2 - 2 * quiet_response * tone_response * cos(2 * pi * frequency * spacing)
let weighted = onoise_spectrum^2 * response * frequency
let points = length(weighted)
let log_step = ln(frequency[1, points - 1]) - ln(frequency[0, points - 2])
let slices = (weighted[1, points - 1] + weighted[0, points - 2]) / 2 * log_step
let reading_sigma_db = 10 / ln(10) * sqrt(mean(slices) * length(slices))
let reading_error_db = abs(ac2.gain_error_db) + 3 * reading_sigma_db
print reading_sigma_db reading_error_db
.endc
.end
