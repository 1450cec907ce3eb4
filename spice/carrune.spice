* Carrune top level

.include lna_core.spice

* Every C below is a wire or pad estimate of the undrawn top level. The drawn
* core brings its own wiring, MIM bottom plates and deep n-well from extraction.
.subckt carrune VDD VSS RFIN RFOUT TEST_EN TEST_SEL ATEST_A ATEST_B
xcore VDD VSS RFIN RFOUT VBN VBC VBP VBF lna_core
xbias VDD VSS VBN VBC VBP VBF IREP IDET bias_beta
xdet VDD VSS RFIN RFOUT IDET DET_EN DET_EN_B DETIN DETOUT det_pair
xmux VDD VSS TEST_EN TEST_SEL DETIN DETOUT IREP MUX_DET MUX_DET_B MUX_BIAS MUX_BIAS_B ATEST_A ATEST_B test_mux
xctrl TEST_EN TEST_SEL DET_EN DET_EN_B MUX_DET MUX_DET_B MUX_BIAS MUX_BIAS_B VDD VSS carrune_ctrl

* Pads
cpad_rfin RFIN VSS 100f
cpad_test_en TEST_EN VSS 100f
cpad_test_sel TEST_SEL VSS 100f
cpad_atest_a ATEST_A VSS 100f
cpad_atest_b ATEST_B VSS 100f

* Signal routes, including the detector taps
cw_rfin RFIN VSS 30f
cw_rfout RFOUT VSS 40f

* Bias routes from the reference to the core
cw_vbn VBN VSS 20f
cw_vbc VBC VSS 20f
cw_vbp VBP VSS 20f
cw_vbf VBF VSS 20f
cw_irep IREP VSS 15f
cw_idet IDET VSS 15f

* Test routes
cw_detin DETIN VSS 15f
cw_detout DETOUT VSS 15f
cw_det_en DET_EN VSS 10f
cw_det_en_b DET_EN_B VSS 10f
cw_mux_det MUX_DET VSS 10f
cw_mux_det_b MUX_DET_B VSS 10f
cw_mux_bias MUX_BIAS VSS 10f
cw_mux_bias_b MUX_BIAS_B VSS 10f
.ends carrune
