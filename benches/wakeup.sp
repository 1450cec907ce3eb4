* Carrune wake-up and shut-down bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param pin_dbm=-30

.include harness.spice

* Supply up, PD released at 1 us and driven high again at 14 us
vdd vdd 0 dc {vdd}
vpd drive_pd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u 0 14u 0 14.01u {vdd})
rpd drive_pd pd 1k

* 1 GHz tone over the two readings only, gated by vgate
vgate gate 0 dc 0 pwl(0 0 1 0)
bsrc src 0 v = v(gate) * {2 * sqrt(0.1 * 10^(pin_dbm / 10))} * sin(2 * pi * 1e9 * time)
rport src port 50
vk_pin k_pin 0 {pin_dbm}

.control
save vdd#branch v(rfout) v(src) k_pin

* Gate the tone on from 4.8 to 5 us and from 12.8 to 13 us after PD falls
* Every point of the gate is a breakpoint, so the gate holds the step at 20 ps while
* the tone is on and lets the long quiet stretches run at coarse steps. Its first
* and last points in each window are 0.
let points = 2000
let index = vector(2 * points)
let half = floor(index / 2)
let odd = index - 2 * half
let second = half ge points / 2
let times = 5.8u + 200p * half + second * (8u - 200p * points / 2)
let inside = 1 - (half eq 0) - (half eq points / 2 - 1) - (half eq points / 2) - (half eq points - 1)
let gate_pwl = (1 - odd) * times + odd * inside
alter @vgate[pwl] = gate_pwl

tran 20p 15.1u 0 50n
let pin = v(k_pin)[0]
let vav = sqrt(0.1 * 10^(pin / 10))
let phase = 2 * pi * 1e9 * time
let in_phase = v(rfout) * cos(phase)
let quadrature = v(rfout) * sin(phase)

* Readings 5 us after PD falls
meas tran idd_wake avg i(vdd) from=5.9u to=6.0u
meas tran wake_i integ in_phase from=5.9u to=6.0u
meas tran wake_q integ quadrature from=5.9u to=6.0u

* Settled readings, 13 us after PD falls
meas tran idd_settled avg i(vdd) from=13.9u to=14.0u
meas tran settled_i integ in_phase from=13.9u to=14.0u
meas tran settled_q integ quadrature from=13.9u to=14.0u

* Current 1 us after PD rises
meas tran idd_off find i(vdd) at=15.01u

let idd_ma = -idd_settled * 1e3
let wake_gain_db = 20 * log10(2 / 100n * sqrt(wake_i^2 + wake_q^2) / vav)
let settled_gain_db = 20 * log10(2 / 100n * sqrt(settled_i^2 + settled_q^2) / vav)
let wake_gain_error_db = wake_gain_db - settled_gain_db
let wake_idd_error_pct = 100 * (idd_wake / idd_settled - 1)
let off_idd_ua = -idd_off * 1e6
print idd_ma settled_gain_db wake_gain_error_db wake_idd_error_pct off_idd_ua
.endc
.end
