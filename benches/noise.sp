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
* The port resistor is noiseless, so all of inoise is the chip's own. The sweep
* steps by 50 MHz from 100 MHz, so its 19th point is 1 GHz. The spectra are in
* noise1, while the analysis leaves its integrated plot current.
* KLU, set for every deck of this configuration, does not support the noise analysis.
option sparse
noise v(rfout) vsrc lin 39 1e8 2e9 1
setplot noise1
let source = 4 * 1.380649e-23 * 290 * 50
let nf_curve = 10 * log10(1 + inoise_spectrum^2 / source)
let nf_db = nf_curve[18]
let nf_frequency_ghz = frequency[18] / 1e9
print nf_db nf_frequency_ghz

* Keep the band for the datasheet plot
wrdata noise_sweep.txt nf_curve
.endc
.end
