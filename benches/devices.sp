* Carrune core device bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

.include harness.spice

* Settled supply, noiseless 50-ohm port
vdd vdd 0 dc {vdd}
vsrc src 0 dc 0 ac 1 sin(0 0 1e9 0)
rport src port 50 noisy=0

.control
* Current and margin of |VDS| over VDSAT of every core transistor
op
let mp1_ma = abs(@m.xdut.xcore.xinv.xm1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e3
let mn1_ma = @m.xdut.xcore.xinv.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let mn2_ma = @m.xdut.xcore.xcomb.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let mnc_ma = @m.xdut.xcore.xcomb.xm2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let mf_ma = @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let mpb_ma = abs(@m.xdut.xcore.xcomb.xm4.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e3
let mp1_sat_v = abs(@m.xdut.xcore.xinv.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinv.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mn1_sat_v = @m.xdut.xcore.xinv.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xinv.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mn2_sat_v = @m.xdut.xcore.xcomb.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcomb.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mnc_sat_v = @m.xdut.xcore.xcomb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcomb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mf_sat_v = @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mpb_sat_v = abs(@m.xdut.xcore.xcomb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcomb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gm1_ms = (@m.xdut.xcore.xinv.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xinv.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]) * 1e3
let gm2_ms = @m.xdut.xcore.xcomb.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let gmf_ms = @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
print mp1_ma mn1_ma mn2_ma mnc_ma mf_ma mpb_ma
print mp1_sat_v mn1_sat_v mn2_sat_v mnc_sat_v mf_sat_v mpb_sat_v
print gm1_ms gm2_ms gmf_ms

* Margins as the ac bench reads them, from nets and the replicas
let mn2_margin_v = v(xdut.xcore.n2) - v(xdut.vss_core) - @m.xdut.xcore.xref.xmnr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mnc_margin_v = v(rfout) - v(xdut.xcore.n2) - @m.xdut.xbias.xm17.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print mn2_margin_v mnc_margin_v

* Share of F - 1 for each core device at 1 GHz
* KLU, set for every deck of this configuration, does not support the noise analysis.
option sparse
noise v(rfout) vsrc lin 1 1e9 1e9 1
let source = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source)
let to_input = (inoise_spectrum / onoise_spectrum)^2 / source
let share_mp1 = onoise.m.xdut.xcore.xinv.xm1.msky130_fd_pr__pfet_01v8_lvt^2 * to_input
let share_mn1 = onoise.m.xdut.xcore.xinv.xm2.msky130_fd_pr__nfet_01v8_lvt^2 * to_input
let share_rf = (onoise_r.xdut.xcore.xinv.xr1.rbody^2 + onoise_r.xdut.xcore.xinv.xr1.rhead^2) * to_input
let share_rbn = (onoise_r.xdut.xcore.xinv.xr2.rbody^2 + onoise_r.xdut.xcore.xinv.xr2.rhead^2) * to_input
let share_mn2 = onoise.m.xdut.xcore.xcomb.xm1.msky130_fd_pr__nfet_01v8_lvt^2 * to_input
let share_mnc = onoise.m.xdut.xcore.xcomb.xm2.msky130_fd_pr__nfet_01v8_lvt^2 * to_input
let share_mf = onoise.m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt^2 * to_input
let share_mpb = onoise.m.xdut.xcore.xcomb.xm4.msky130_fd_pr__pfet_01v8_lvt^2 * to_input
let share_rbf = (onoise_r.xdut.xcore.xcomb.xr1.rbody^2 + onoise_r.xdut.xcore.xcomb.xr1.rhead^2) * to_input
let share_load = onoise_rmixer^2 * to_input
let share_core = share_mp1 + share_mn1 + share_rf + share_rbn + share_mn2 + share_mnc + share_mf + share_mpb + share_rbf
let share_rest = inoise_spectrum^2 / source - share_core - share_load
print nf_db share_mp1 share_mn1 share_rf share_rbn share_mn2 share_mnc share_mf share_mpb share_rbf share_load share_rest

* Least follower current over a -20 dBm tone, after 20 ns
let amplitude = 2 * sqrt(0.1 * 10^(-20 / 10))
alter @vsrc[sin] = [ 0 $&amplitude 1e9 0 ]
save @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5p 40n
meas tran mf_least min @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[id] from=20n to=40n
meas tran mf_mean avg @m.xdut.xcore.xcomb.xm3.msky130_fd_pr__nfet_01v8_lvt[id] from=20n to=40n
let mf_least_ma = mf_least * 1e3
let mf_mean_ma = mf_mean * 1e3
print mf_least_ma mf_mean_ma
.endc
.end
