* Carrune tone bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param pin_dbm=-30
.param tone_start=6u

.include harness.spice

* Supply ramp, then a 1 GHz tone from the 50-ohm port once the bias has settled
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 sin(0 {2*sqrt(0.1*10**(pin_dbm/10))} 1e9 {tone_start})
rport src port 50
vk_pin k_pin 0 {pin_dbm}

.control
save v(rfout) v(rfin) v(k_pin) v(k_vdd) i(vdd) v(xdut.xcore.xn) v(xdut.xcore.yf) v(xdut.xcore.vbp) v(xdut.inb)
save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20p 6.015u

* Idle state just before the tone
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=5.99u
meas tran idd avg i(vdd) from=5.9u to=5.99u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Settling of bias and coupling nodes over the 200 ns before the tone
meas tran xn_pp pp v(xdut.xcore.xn) from=5.79u to=5.99u
meas tran yf_pp pp v(xdut.xcore.yf) from=5.79u to=5.99u
meas tran vbp_pp pp v(xdut.xcore.vbp) from=5.79u to=5.99u
meas tran out_pp pp v(rfout) from=5.79u to=5.99u
let settle_mv = 1e3 * max(max(xn_pp, yf_pp), max(vbp_pp, out_pp))
print settle_mv

* Fundamental at RFOUT over ten periods, after five for the RF path to settle
let phase = 2 * pi * 1e9 * (time - 6u)
let in_phase = v(rfout) * cos(phase)
let quadrature = v(rfout) * sin(phase)
meas tran out_i integ in_phase from=6.005u to=6.015u
meas tran out_q integ quadrature from=6.005u to=6.015u
meas tran pin find v(k_pin) at=6u
let vout = 2 / 10n * sqrt(out_i^2 + out_q^2)
let vav = sqrt(0.1 * 10^(pin / 10))
let gain_db = 20 * log10(vout / vav)
print gain_db
.endc
.end
