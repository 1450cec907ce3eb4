* Carrune power-down current bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply up, PD driven high, detector mode asked for on the test pins
* Power-down must override the test modes, so their current would show here.
vdd vdd 0 dc {vdd}
vsrc src 0 dc 0
rport src port 50
vpd drive_pd 0 dc {vdd}
rpd drive_pd pd 1k
vtest_en drive_en 0 dc {vdd}
rtest_en drive_en test_en 1k

.control
* Take the current from the operating point
* A transient would still be charging the 100 pF block through MP1's subthreshold
* current after tens of microseconds. In power-down every bias node is switched to
* a rail, so the reference has one state and the operating point is unique.
op
let pd_idd_ua = -i(vdd) * 1e6
let rfout_pd_v = v(rfout)
let atest_pd_v = max(abs(v(atest_a)), abs(v(atest_b)))
let select_v = max(v(xdut.det_en), v(xdut.mux_det))
let mirror_gate_v = v(xdut.xbias.vp)
print pd_idd_ua rfout_pd_v atest_pd_v select_v mirror_gate_v
.endc
.end
