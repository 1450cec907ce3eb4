* Carrune test-mode bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp, quiet port, tester force of 0.9 V on both analog test pins
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0
rport src port 50
vforce_a atest_a 0 dc 0.9
vforce_b atest_b 0 dc 0.9
vtest_en drive_en 0 dc {vdd} pwl(0 0 1u {vdd})
rtest_en drive_en test_en 1e12
vtest_sel drive_sel 0 dc {vdd} pwl(0 0 1u {vdd})
rtest_sel drive_sel test_sel 1e12

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* Mode pins open: the decoder must sit in normal mode and both pins float
* PD and GAIN_LO are left open by the harness, so all four pins are open here.
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
meas tran det_en_v find v(xdut.det_en) at=8u
meas tran mux_det_v find v(xdut.mux_det) at=8u
meas tran mux_bias_v find v(xdut.mux_bias) at=8u
meas tran bias_off_v find v(xdut.bias_off) at=8u
meas tran step_lo_v find v(xdut.step_lo) at=8u
meas tran leak_a find i(vforce_a) at=8u
meas tran leak_b find i(vforce_b) at=8u
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
let enable_v = det_en_v
if mux_det_v gt enable_v
  let enable_v = mux_det_v
end
if mux_bias_v gt enable_v
  let enable_v = mux_bias_v
end
if bias_off_v gt enable_v
  let enable_v = bias_off_v
end
if step_lo_v gt enable_v
  let enable_v = step_lo_v
end
let open_normal = enable_v lt 0.1 * supply
* The pin current is the force current less what the 10 Mohm meter takes
let chip_a = leak_a + 0.9 / 10e6
let chip_b = leak_b + 0.9 / 10e6
let leak_ua = 1e6 * abs(chip_a)
if abs(chip_b) gt abs(chip_a)
  let leak_ua = 1e6 * abs(chip_b)
end
print iref_ua idd_ma enable_v open_normal leak_ua

* Bias mode: the current into the forced ATEST_A is the reference replica
alter rtest_en 1k
alter rtest_sel 1k
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
meas tran replica avg i(vforce_a) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
let replica_ua = (replica + 0.9 / 10e6) * 1e6
let replica_error_pct = 100 * (replica_ua / iref_ua - 1)
print iref_ua idd_ma replica_ua replica_error_pct
.endc
.end
