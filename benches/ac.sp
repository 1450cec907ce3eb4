* Carrune small-signal bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Supply ramp for the idle state, then a 50-ohm port and a current probe at RFOUT
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsrc src 0 dc 0 ac 1
rport src port 50
iprobe 0 rfout dc 0 ac 0

* VDSAT meter for MN2
* The extracted core's devices cannot be probed by name, so a copy of MN2 outside
* the chip is held at MN2's source, gate and drain voltages by sources of its own,
* and its VDSAT is read. Its current flows in those sources, not in the chip.
emeter_s meter_s 0 xdut.vss_core 0 1
emeter_g meter_g 0 xdut.xcore.xn 0 1
emeter_d meter_d 0 xdut.xcore.n2 0 1
xmeter_mn2 meter_d meter_g meter_s meter_s sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 mult=132 m=132

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 8u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=8u
meas tran idd avg i(vdd) from=7.5u to=8u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

* Operating point, held against the transient through the same names
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let idd_ma = -i(vdd) * 1e3
let rfout_v = v(rfout)
let rfin_v = v(rfin)
let n2_v = v(xdut.xcore.n2)
print iref_ua idd_ma rfout_v rfin_v n2_v

* Saturation margins of MN2 and MNC from the core's nets
* MNC's VDSAT comes from its replica in the bias cell, M17, which runs at MNC's
* current density and source voltage.
let mn2_margin_v = n2_v - v(xdut.vss_core) - @m.xmeter_mn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mnc_margin_v = rfout_v - n2_v - @m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print mn2_margin_v mnc_margin_v

* Follower bias and the headroom of its VBF feed
let supply = v(k_vdd)
let vbf_v = v(xdut.vbf)
let mf_vgs_v = v(xdut.xcore.yf) - v(rfout)
let vbf_feed_vsd_v = supply - v(xdut.xbias.fb)
print vbf_v mf_vgs_v vbf_feed_vsd_v

* Gain, and the match seen by the source on its side of the 100 pF block
ac lin 191 1e8 2e9
let gain = db(2 * v(rfout) / v(src))
let zin = 50 * v(port) / (v(src) - v(port))
let gamma = (zin - 50) / (zin + 50)
let s11 = db(gamma)
let rin = real(zin)
let match = db(1 + gamma)
let cin_ff = 1e15 * imag(1 / zin) / (2 * pi * frequency)
meas ac gain_min_db min gain from=1e8 to=2e9
meas ac s11_max_db max s11 from=1e8 to=2e9
meas ac gain_1g_db find gain at=1e9
meas ac gain_2g_db find gain at=2e9
meas ac s11_1g_db find s11 at=1e9
meas ac s11_2g_db find s11 at=2e9
meas ac rin_1g find rin at=1e9
meas ac rin_2g find rin at=2e9
meas ac match_1g_db find match at=1e9
meas ac match_2g_db find match at=2e9
meas ac cin_2g_ff find cin_ff at=2e9

* Keep the sweep for the datasheet plots
wrdata ac_sweep.txt gain s11 match

* Extra capacitance at RFIN (pad and ESD) that keeps S11 at -8 dB or better
* The chip's own input impedance is taken from behind the block, a shunt C is
* added in 10 fF steps up to 2 pF, and the search stops at the first step that misses.
let block = 1 / j(2 * pi * frequency * 100p)
let zchip = zin - block
let extra = 0
let rfin_margin_ff = -1
while extra < 2.001p
  let zshunt = 1 / (1 / zchip + j(2 * pi * frequency * extra))
  let gamma_extra = (zshunt + block - 50) / (zshunt + block + 50)
  let worst_s11 = vecmax(db(gamma_extra))
  if worst_s11 > -8
    break
  end
  let rfin_margin_ff = extra * 1e15
  let extra = extra + 10f
end
print rfin_margin_ff

* Output impedance of the chip alone, driven from RFOUT with the port quiet
alter vsrc ac = 0
alter iprobe ac = 1
ac lin 25 0.9e9 2.1e9
let zo = 1 / (1 / v(rfout) - 1 / 2000 - j(2 * pi * frequency * 0.5p))
let zo_mag = mag(zo)
meas ac zo_1g find zo_mag at=1e9
meas ac zo_2g find zo_mag at=2e9
.endc
.end
