* Carrune bias start-up bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Slow supply ramp first, then a fast one; the port stays quiet
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
vsrc src 0 dc 0
rport src port 50

.control
save v(vdd) v(k_vdd) i(vdd) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[id]

* Slow ramp: 1 ms to the corner supply, then 50 us
* Settling counts until both the reference and the supply current stay within 2%.
tran 100n 1.05m
let reference = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let leg = @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
let final = reference[length(reference) - 1]
let supply_current = i(vdd)
let supply_final = supply_current[length(supply_current) - 1]
let outside = ((abs(reference / final - 1) gt 0.02) + (abs(supply_current / supply_final - 1) gt 0.02) gt 0) * (time gt 1m)
let settle_us = abs(vecmax(1e6 * (time - 1m) * outside))
let ibias_ua = final * 1e6
let start_leg_pct = 100 * abs(leg[length(leg) - 1]) / final
meas tran idd avg i(vdd) from=1.04m to=1.05m
let idd_ma = -idd * 1e3
let iref_ua = ibias_ua
print settle_us ibias_ua start_leg_pct iref_ua idd_ma

* Fast ramp: 1 us to the corner supply, then 19 us
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 0 1u $&supply ]
tran 2n 20u
let reference = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let leg = @m.xdut.xbias.xm2.msky130_fd_pr__nfet_01v8[id]
let final = reference[length(reference) - 1]
let supply_current = i(vdd)
let supply_final = supply_current[length(supply_current) - 1]
let outside = ((abs(reference / final - 1) gt 0.02) + (abs(supply_current / supply_final - 1) gt 0.02) gt 0) * (time gt 1u)
let settle_fast_us = abs(vecmax(1e6 * (time - 1u) * outside))
let ibias_ua = final * 1e6
let start_leg_pct = 100 * abs(leg[length(leg) - 1]) / final
meas tran idd avg i(vdd) from=19u to=20u
let idd_ma = -idd * 1e3
let iref_ua = ibias_ua
print settle_fast_us ibias_ua start_leg_pct iref_ua idd_ma
.endc
.end
