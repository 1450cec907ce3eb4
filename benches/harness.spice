* Carrune bench harness

* Chip, off-chip DC block and mixer load
.include ../spice/carrune.spice
xdut vdd 0 rfin rfout test_en test_sel pd gain_lo atest_a atest_b carrune
cblock port rfin 100p
rmixer rfout 0 2k
cmixer rfout 0 0.5p

* Tester voltmeters on the analog test pins
rmeter_a atest_a 0 10meg
cmeter_a atest_a 0 10p
rmeter_b atest_b 0 10meg
cmeter_b atest_b 0 10p

* Bench constants as nodes, so the control scripts can read them
vk_vdd k_vdd 0 {vdd}
