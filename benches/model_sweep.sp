* Carrune model fit, upper half of the chain sweep
.include circuit.spice

* Supply ramp for the idle state, then a noiseless 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 ac 1 sin(0 0 1e9 0)
rport src port 50 noisy=0

.control
tran 2n 8u

* Hold the supply at its final value for every later analysis
let supply = v(k_vdd)[length(v(k_vdd)) - 1]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
op

* Single-tone sweep from -24 dBm, as in model_chain.sp
save v(rfout)
echo "# available power per level (dBm), RFOUT fundamental amplitude (V)" > chain_sweep_upper.txt
foreach level -24 -22 -20 -18 -16 -14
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
  echo "$level $&fundamental" >> chain_sweep_upper.txt
end
.endc
.end
