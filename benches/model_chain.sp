* Carrune model fit, chain in normal mode
.include circuit.spice

* Supply ramp for the idle state, then a noiseless 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 ac 1 sin(0 0 1e9 0)
rport src port 50 noisy=0

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
let iref_ua = iref * 1e6
print iref_ua

* Hold the supply at its final value for every later analysis
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let rfout_dc_v = v(rfout)
print iref_ua rfout_dc_v

* Small-signal gain on the available voltage, and RFIN over it
ac lin 1 1e9 1e9
let ac_gain_db = db(2 * v(rfout) / v(src))
let rfin_ratio = mag(2 * v(rfin) / v(src))
print ac_gain_db rfin_ratio

* Input noise on the available-voltage plane
* The port resistor is noiseless, so inoise is the chip's own noise referred to
* the source's open-circuit voltage, which is twice the available voltage.
* KLU, set for every deck of this configuration, does not support the noise
* analysis, so the sparse solver takes over for it alone.
option sparse
noise v(rfout) vsrc lin 1 1e9 1e9 1
let noise_density = inoise_spectrum / 2
print noise_density
option klu

* Single-tone sweep, each level a transient from the operating point
* The fundamental is read over 35 to 40 ns, as in the compression bench. The levels
* from -24 dBm up run in model_sweep.sp, side by side with this deck.
save v(rfout)
echo "# available power per level (dBm), RFOUT fundamental amplitude (V)" > chain_sweep.txt
foreach level -40 -36 -33 -30 -28 -26
  let amplitude = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
  tran 5p 40n
  let phase = 2 * pi * 1e9 * time
  let in_phase = v(rfout) * cos(phase)
  let quadrature = v(rfout) * sin(phase)
  meas tran out_i integ in_phase from=35n to=40n
  meas tran out_q integ quadrature from=35n to=40n
  let fundamental = 2 / 5n * sqrt(out_i^2 + out_q^2)
  echo "sweep: $level dBm, fundamental $&fundamental V"
  echo "$level $&fundamental" >> chain_sweep.txt
end
.endc
.end
