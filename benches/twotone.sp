* Carrune two-tone intermodulation bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp, then two tones 2 MHz apart from the 50-ohm port
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vtone_low src src_mid dc 0 sin(0 0 1000e6 0)
vtone_high src_mid 0 dc 0 sin(0 0 1002e6 0)
rport src port 50

.control
* Ramp at a coarse step, since both tones are off
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10n 6u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=6u
meas tran idd avg i(vdd) from=5.5u to=6u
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

* Tighten the tolerances for the tone levels
* With the default vntol of 1 uV, the IM3 products at -30 dBm per tone (about
* 70 uV) moved by up to 2 dB between steps of 5, 10 and 20 ps, and those at
* -42 dBm moved by 0.7 dB between reltol 1e-3 and 1e-5. At these values the
* three steps agree within 0.02 dB.
option vntol=1e-9 reltol=1e-5

* Level sweep, each level a transient from the held operating point
* Every product of the tones lies on the 2 MHz grid, so a window of whole beat
* periods separates them exactly. The window is two beat periods, from 100 ns to
* 1.1 us, weighted by 1 - 0.75 cos over its length. That weight leaks nothing
* between the even 1 MHz bins where the products lie, and it cancels what a
* linear drift of the tones would leak into the IM3 bins. The drift is the bias
* of XN and VBN settling, with a time constant near 1.2 us, to the DC shift that
* the tones cause.
save v(rfout)
echo "# pin_dbm fund_low_dbm fund_high_dbm im3_low_dbm im3_high_dbm" > twotone_sweep.txt
echo "# tones 1000 and 1002 MHz, products 998 and 1004 MHz, levels 20 log10(V) + 10" >> twotone_sweep.txt
foreach level -39 -36 -33 -30 -27 -24 -21 -18
  let amplitude = 2 * sqrt(0.1 * 10^($level / 10))
  alter @vtone_low[sin] = [ 0 $&amplitude 1000e6 0 ]
  alter @vtone_high[sin] = [ 0 $&amplitude 1002e6 0 ]
  tran 20p 1.1u
  linearize v(rfout)

  * Remove the weighted mean, then take each line of the spectrum
  let weight = 1 - 0.75 * cos(2 * pi * (time - 100n) / 1u)
  let weighted = v(rfout) * weight
  meas tran dc_integral integ weighted from=100n to=1.1u
  let signal = v(rfout) - dc_integral / 1u
  foreach freq 998 1000 1002 1004
    let phase = 2 * pi * $freq * 1e6 * time
    let in_phase = signal * weight * cos(phase)
    let quadrature = signal * weight * sin(phase)
    meas tran out_i integ in_phase from=100n to=1.1u
    meas tran out_q integ quadrature from=100n to=1.1u
    let out_$freq = 20 * log10(2 / 1u * sqrt(out_i^2 + out_q^2)) + 10
  end
  echo "level: $level dBm per tone, fundamentals $&out_1000 $&out_1002 dBm, IM3 $&out_998 $&out_1004 dBm"
  echo "$level $&out_1000 $&out_1002 $&out_998 $&out_1004" >> twotone_sweep.txt
end
.endc
.end
