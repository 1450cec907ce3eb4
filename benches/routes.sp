* Carrune supply-route bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp, quiet port, route resistances as constant nodes
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0
rport src port 50
vk_rvdd k_rvdd 0 {r_core_vdd}
vk_rvss k_rvss 0 {r_core_vss}

.control
save v(vdd) v(xdut.vdd_core) v(xdut.vss_core) v(k_rvdd) v(k_rvss) @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* Core current with the estimated routes
tran 10n 6u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=6u
let route_drop = v(vdd) - v(xdut.vdd_core)
meas tran drop avg route_drop from=5.5u to=6u
meas tran rise avg v(xdut.vss_core) from=5.5u to=6u
let iref_ua = iref * 1e6
let core_ma = drop / v(k_rvdd)[0] * 1e3
let vss_rise_mv = rise * 1e3
print iref_ua core_ma vss_rise_mv

* Core current with ten times the estimated ground route
let rvss = 10 * v(k_rvss)[0]
alterparam r_core_vss = $&rvss
reset
tran 10n 6u
let route_drop = v(vdd) - v(xdut.vdd_core)
meas tran drop avg route_drop from=5.5u to=6u
meas tran rise avg v(xdut.vss_core) from=5.5u to=6u
let core_10x_ma = drop / v(k_rvdd)[0] * 1e3
let vss_rise_10x_mv = rise * 1e3
let core_shift_pct = 100 * (core_10x_ma / tran1.core_ma - 1)
print core_10x_ma vss_rise_10x_mv core_shift_pct
.endc
.end
