* Carrune top level

.include lna_core.spice

* Supply routes
* The floorplan puts the VDD and VSS pads on one side of the IP, the core
* 150 um from them and the bias cell, detectors, mux and logic 250 um away.
* The core's pair is 20 um of metal4 each (0.047 ohm/sq, 7.5 squares, with
* their via arrays), the others share a 5 um metal4 pair (50 squares).
.param r_core_vdd=0.4 r_core_vss=0.4 r_aux_vdd=2.4 r_aux_vss=2.4

* Every C below is a wire or pad estimate of the undrawn top level. The drawn
* core brings its own wiring, MIM bottom plates and deep n-well from extraction.
.subckt carrune VDD VSS RFIN RFOUT TEST_EN TEST_SEL PD GAIN_LO ATEST_A ATEST_B
xcore VDD_CORE VSS_CORE RFIN RFOUT INB IPB VBC VBF lna_core
xbias VDD_AUX VSS_AUX INB VBC IPB VBF IREP IDET BIAS_OFF BIAS_OFF_B bias_beta
xdet VDD_AUX VSS_AUX RFIN RFOUT IDET DET_EN DET_EN_B DETIN DETOUT det_pair
xmux VDD_AUX VSS_AUX TEST_EN TEST_SEL PD GAIN_LO DETIN DETOUT IREP MUX_DET MUX_DET_B MUX_BIAS MUX_BIAS_B
+ ATEST_A ATEST_B test_mux
xctrl TEST_EN TEST_SEL PD GAIN_LO DET_EN DET_EN_B MUX_DET MUX_DET_B MUX_BIAS MUX_BIAS_B
+ BIAS_OFF BIAS_OFF_B STEP_LO STEP_LO_B VDD_AUX VSS_AUX carrune_ctrl

* Routes from the pads
rvdd_core VDD VDD_CORE {r_core_vdd}
rvss_core VSS VSS_CORE {r_core_vss}
rvdd_aux VDD VDD_AUX {r_aux_vdd}
rvss_aux VSS VSS_AUX {r_aux_vss}

* Pads
cpad_rfin RFIN VSS 100f
cpad_test_en TEST_EN VSS 100f
cpad_test_sel TEST_SEL VSS 100f
cpad_pd PD VSS 100f
cpad_gain_lo GAIN_LO VSS 100f
cpad_atest_a ATEST_A VSS 100f
cpad_atest_b ATEST_B VSS 100f

* MF's isolated p-well against its deep n-well
* Magic extracts this junction as a linear 14.6 fF (121.7 um2 at 120 aF/um2).
* The kit's pw2dn diode gives 45.7 to 48.2 fF from -20 to 85 C at the 1.1 V
* across it, so the difference is added here.
cdnw_mf RFOUT VDD_CORE 32f

* Signal routes, including the detector taps
cw_rfin RFIN VSS 30f
cw_rfout RFOUT VSS 40f

* Bias routes from the bias cell to the core
cw_inb INB VSS 20f
cw_ipb IPB VSS 20f
cw_vbc VBC VSS 20f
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
cw_bias_off BIAS_OFF VSS 10f
cw_bias_off_b BIAS_OFF_B VSS 10f
.ends carrune
