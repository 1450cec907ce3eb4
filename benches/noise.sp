* Carrune noise bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp for the idle state, then a noiseless 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 ac 1
rport src port 50 noisy=0

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let idd_ma = -i(vdd) * 1e3
print iref_ua idd_ma

* Noise figure against a 50-ohm source at 290 K, whatever the circuit temperature
* The port resistor is noiseless, so all of inoise is the chip's own.
noise v(rfout) vsrc lin 1 1e9 1e9 1
let source = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source)
print nf_db
.endc
.end
