* Carrune supply power bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp, quiet port; the mode pins are open first, then driven to detector mode
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0
rport src port 50
vtest_en drive_en 0 dc {vdd} pwl(0 0 1u {vdd})
rtest_en drive_en test_en 1e12
vtest_sel drive_sel 0 dc 0
rtest_sel drive_sel test_sel 1e12

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* Normal mode, mode pins open
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
let normal_mw = idd_ma * supply
print iref_ua idd_ma normal_mw

* Detector mode, TEST_EN driven high through 1 kohm
alter rtest_en 1k
alter rtest_sel 1k
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
let detector_mw = idd_ma * tran1.supply
print iref_ua idd_ma detector_mw

* Larger of the two modes
let power_mw = max(tran1.normal_mw, detector_mw)
print power_mw
.endc
.end
