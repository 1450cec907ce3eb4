* Carrune core gain bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8

* Bias cell from its schematic netlist
.include ../build/bench/bias_beta.spice

* Core and its bias cell, 50-ohm port through the off-chip block, mixer load
* The core has a supply source of its own, so that its current is read alone.
xcore vdd_core 0 rfin rfout inb ipb vbc vbf lna_core
xbias vdd 0 inb vbc ipb vbf irep idet 0 vdd bias_beta
vdd vdd 0 dc {vdd}
vdd_core vdd_core 0 dc {vdd}
vsrc src 0 dc 0 ac 1
rport src port 50
cblock port rfin 100p
rmixer rfout 0 2k
cmixer rfout 0 0.5p

* MF's p-well junction beyond Magic's linear estimate, as the top level adds it
cdnw_mf rfout vdd_core 32f

* Test-current outputs into the loads that the detectors and the mux present
rirep irep 0 1k
ridet idet 0 60k

.control
op
let rfout_v = v(rfout)
let idd_ma = -i(vdd_core) * 1e3
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
print rfout_v idd_ma iref_ua
ac lin 1 1e9 1e9
let gain_db = db(2 * v(rfout) / v(src))
print gain_db
.endc
.end
