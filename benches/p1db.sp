* Carrune compression bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp for the idle state, then 1 GHz tones from the 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 sin(0 0 1e9 0)
rport src port 50

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Hold the supply at its final value for every later analysis
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let idd_ma = -i(vdd) * 1e3
print iref_ua idd_ma

* Power sweep, each level a transient from the operating point
* The fundamental is taken over 35 to 40 ns, after the 100 pF block and the
* coupling nodes have followed any shift of the DC levels.
save v(rfout)
echo "sweep 1ghz" > p1db_sweep.txt
foreach level -30 -24 -20 -17 -14 -12 -10 -8 -6
  let amplitude = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
  tran 5p 40n
  let vav = sqrt(0.1 * 10^($level / 10))
  let phase = 2 * pi * 1e9 * time
  let in_phase = v(rfout) * cos(phase)
  let quadrature = v(rfout) * sin(phase)
  meas tran out_i integ in_phase from=35n to=40n
  meas tran out_q integ quadrature from=35n to=40n
  let gain = 20 * log10(2 / 5n * sqrt(out_i^2 + out_q^2) / vav)
  echo "curve: $level dBm in, gain $&gain dB"
  echo "$level $&gain" >> p1db_sweep.txt
end
.endc
.end
