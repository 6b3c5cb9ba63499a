* Thermopile readout: relaxation oscillator, sampler, logic interface and power-down
.subckt readout avdd avss dvdd iref vcm inp refp sel_ref sel_x rst_n pd osc

* bias
xbias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias

* oscillator
xintegrator avdd avss vcm vg vint osc_hv rst rst_b ib_ota integrator
xcomparator avdd avss vint vcm ib_cmp rst cmp comparator
xpump avdd avss cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump

* sampler and its drive
xsampler avdd avss inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
xdriver avdd avss osc_hv sel_ref_hv sel_x_hv rst_n_hv bias_ok s_in s_in_b s_ref s_ref_b s_cm s_cm_b
+ rst rst_b switch_driver

* logic interface
xup_ref avdd avss dvdd sel_ref sel_ref_hv level_up
xup_x avdd avss dvdd sel_x sel_x_hv level_up
xup_rst avdd avss dvdd rst_n rst_n_hv level_up
xdown dvdd avss osc_hv osc level_down

* power-down
* The shifter carries run rather than pd, so that a level_up that has lost dvdd powers down.
xpd_in dvdd avss pd run pd_input
xup_run avdd avss dvdd run run_hv level_up
xclamp avdd avss run_hv iref iref_clamp

* wire loads between blocks
xw_osc osc_hv avss cparasitic c=40f
xw_cmp cmp avss cparasitic c=10f
xw_ref sel_ref_hv avss cparasitic c=10f
xw_x sel_x_hv avss cparasitic c=10f
xw_rst_n rst_n_hv avss cparasitic c=10f
xw_run run_hv avss cparasitic c=10f
xw_ok bias_ok avss cparasitic c=10f
xw_ota ib_ota avss cparasitic c=20f
xw_vcm vcm avss cparasitic c=50f

* Coupling of the select lines that pass the Cs array to its vg plate. These nets switch only
* in the reference and signal phases, so they set a gain and offset error. We take the true and
* complement lines as not cancelling.
xk_in s_in vg cparasitic c=0.3f
xk_ref s_ref vg cparasitic c=0.3f
.ends readout
