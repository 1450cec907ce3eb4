* Carrune stability bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Chip between two DC-blocked 50-ohm ports. The mixer's 2 kohm keeps its DC
* path through a choke, so the operating point is that of the other benches.
.include ../spice/carrune.spice
xdut vdd 0 rfin rfout test_en test_sel pd gain_lo atest_a atest_b carrune
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vport1 e1 0 dc 0 ac 1
rport1 e1 p1 50
cblock1 p1 rfin 10n
vport2 e2 0 dc 0 ac 0
rport2 e2 p2 50
cblock2 p2 rfout 10n
lchoke rfout mixer 100u
rmixer mixer 0 2k

.control
save all @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
* The input block charges through the feedback resistor in about 5 us, so the run is longer.
tran 10n 60u
meas tran iref find @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=60u
meas tran idd avg i(vdd) from=59u to=60u
let iref_ua = iref * 1e6
let idd_ma = -idd * 1e3
print iref_ua idd_ma

op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let idd_ma = -i(vdd) * 1e3
let rfout_v = v(rfout)
print iref_ua idd_ma rfout_v

* Drive each port in turn
ac dec 50 1e7 2e10
alter vport1 ac = 0
alter vport2 ac = 1
ac dec 50 1e7 2e10

* Scattering parameters and Rollett's factor
let s11 = 2 * ac1.v(p1) - 1
let s21 = 2 * ac1.v(p2)
let s22 = 2 * ac2.v(p2) - 1
let s12 = 2 * ac2.v(p1)
let delta = s11 * s22 - s12 * s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2) / (2 * mag(s12 * s21))
let delta_mag = mag(delta)
meas ac k_min min k
meas ac delta_max max delta_mag
.endc
.end
