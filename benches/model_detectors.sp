* Carrune model fit, detectors and bias replica
.include circuit.spice

* Tighten the Newton tolerances, as in the detector bench
* The default reltol lets the no-tone operating point stop 5 uV from its solution,
* more than 1% of the shift at -30 dBm.
.option reltol=1e-5 vntol=1e-9

* Supply ramp, tester drives on the mode pins (detector mode), quiet 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtest_en drive_en 0 dc {vdd} pwl(0 0 1u {vdd})
rtest_en drive_en test_en 1k
vtest_sel drive_sel 0 dc 0
rtest_sel drive_sel test_sel 1k
vsrc src 0 dc 0 sin(0 0 1e9 0)
rport src port 50

* Tester force of 0.9 V on ATEST_A, off until bias mode
vforce force 0 dc 0.9
rforce force atest_a 1e12

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 6u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=6u
let iref_ua = iref * 1e6
print iref_ua

* Hold the supply and the mode pin at their final values
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vtest_en[pwl] = [ 0 $&supply 1 $&supply ]
set held_supply = $&supply

* No-tone levels
op
let in_quiet_v = v(atest_a)
let out_quiet_v = v(atest_b)
print in_quiet_v out_quiet_v

* Tone levels, read once the detectors have settled, with the RF amplitudes
echo "# power (dBm), ATEST_A (V), ATEST_B (V), RFIN and RFOUT fundamentals (V)" > detector_sweep.txt
foreach level -30 -22
  let amplitude = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
  tran 20p 450n
  meas tran in_tone avg v(atest_a) from=400n to=450n
  meas tran out_tone avg v(atest_b) from=400n to=450n
  let phase = 2 * pi * 1e9 * time
  let rfin_cos = v(rfin) * cos(phase)
  let rfin_sin = v(rfin) * sin(phase)
  let rfout_cos = v(rfout) * cos(phase)
  let rfout_sin = v(rfout) * sin(phase)
  meas tran rfin_i integ rfin_cos from=440n to=450n
  meas tran rfin_q integ rfin_sin from=440n to=450n
  meas tran rfout_i integ rfout_cos from=440n to=450n
  meas tran rfout_q integ rfout_sin from=440n to=450n
  let rfin_amplitude = 2 / 10n * sqrt(rfin_i^2 + rfin_q^2)
  let rfout_amplitude = 2 / 10n * sqrt(rfout_i^2 + rfout_q^2)
  echo "detector: $level dBm, ATEST_A $&in_tone V, ATEST_B $&out_tone V"
  echo "$level $&in_tone $&out_tone $&rfin_amplitude $&rfout_amplitude" >> detector_sweep.txt
end

* Bias mode with the force connected
alter @vsrc[sin] = [ 0 0 1e9 0 ]
alter vtest_sel dc = $held_supply
alter rforce 1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let replica_ua = (i(vforce) + 0.9 / 10e6) * 1e6
print iref_ua replica_ua
.endc
.end
