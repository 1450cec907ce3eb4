* Carrune tone bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param pin_dbm=-30

.include harness.spice

* Supply ramp with the 50-ohm port quiet, then a 1 GHz tone from the held operating point
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 sin(0 0 1e9 0)
rport src port 50
vk_pin k_pin 0 {pin_dbm}

.control
save v(rfout) v(rfin) v(k_pin) v(k_vdd) i(vdd) v(xdut.xcore.xn) v(xdut.xcore.yf) v(xdut.xcore.vbp) v(xdut.inb)
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* Ramp at a coarse step, since the port is quiet until the tone
* The bias settles within about 4 us of the ramp's start at every corner
* (startup bench), so 6 us leaves 2 us of margin. A 10 ns step resolves the
* settling drift of bias and coupling nodes, which moves on the scale of 0.3 us;
* oscillation at RF is the stability bench's to find.
tran 10n 6u

* Idle state at the end of the ramp
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=5.99u
meas tran idd avg i(vdd) from=5.9u to=5.99u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Settling of bias and coupling nodes over the last 200 ns of the ramp
meas tran xn_pp pp v(xdut.xcore.xn) from=5.79u to=5.99u
meas tran yf_pp pp v(xdut.xcore.yf) from=5.79u to=5.99u
meas tran vbp_pp pp v(xdut.xcore.vbp) from=5.79u to=5.99u
meas tran out_pp pp v(rfout) from=5.79u to=5.99u
let settle_mv = 1e3 * max(max(xn_pp, yf_pp), max(vbp_pp, out_pp))
print settle_mv
let pin = v(k_pin)[0]

* Hold the supply at its final value, and start the tone from that operating point
* The tone transient starts from the operating point at the held supply, so the
* reference and supply currents are printed again from it under the same names:
* both the ramp's and the operating point's must hold their rows, and a dead
* operating point fails them.
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
let amplitude = 2 * sqrt(0.1 * 10^(pin / 10))
alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
tran 20p 15n
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=0
meas tran idd find i(vdd) at=0
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Fundamental at RFOUT over ten periods, after five for the RF path to settle
let phase = 2 * pi * 1e9 * time
let in_phase = v(rfout) * cos(phase)
let quadrature = v(rfout) * sin(phase)
meas tran out_i integ in_phase from=5n to=15n
meas tran out_q integ quadrature from=5n to=15n
let vout = 2 / 10n * sqrt(out_i^2 + out_q^2)
let vav = sqrt(0.1 * 10^(tran1.pin / 10))
let gain_db = 20 * log10(vout / vav)
print gain_db
.endc
.end
