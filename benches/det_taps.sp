* Carrune detector pair tap ratio bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Detector pair enabled, fed with the bias cell's detector current
xdut vdd 0 port port idet en en_b detin detout det_pair
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
ven_b en_b 0 dc 0
iidet vdd idet dc 10u

* One 50-ohm source drives both taps at the input's DC level
vsrc src 0 dc 0.84 ac 1
rport src port 50

.control
save v(xdut.gi) v(xdut.go) v(detin) v(detout) v(idet)
op
print v(detin) v(detout) v(idet)
ac lin 1 1e9 1e9
let tap_ratio_db = db(v(xdut.gi) / v(xdut.go))
print tap_ratio_db
.endc
.end
