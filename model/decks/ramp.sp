Model virtual-ground error at the comparator thresholds, with vint ramped by the pump through the integrator
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.sp

* Supplies, iref and vcm rise from zero as in the transistor run, because the operating point in
* reset does not converge at ss_cold.
vavdd avdd 0 pwl(0 0 10u {vdd})
iiref 0 iref pwl(0 0 10u 0 20u 1u)
riref iref 0 100meg
ciref iref 0 1p
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
vcm_src vcm_src 0 pwl(0 0 10u 1.2)
rcm vcm_src vcm 1k
vfs refp_src vcm_src 50m
rref refp_src refp 1k
rtp vcm_src inp 100k

* Reset released by the driver, offset phase selected. Its bias_ok input is tied high because the
* bias raises bias_ok only after some 160 us at ss_cold, while its currents settle by 20 us.
vrst_n rst_n_hv 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
xdriver avdd 0 osc_hv 0 0 rst_n_hv avdd s_in s_in_b s_ref s_ref_b s_cm s_cm_b rst rst_b switch_driver

* integrator, sampler and the comparator as a load on vint
xint avdd 0 vcm vg vint osc_hv rst rst_b ib_ota integrator
xsampler avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
xcmp avdd 0 vint vcm ib_cmp rst cmp_idle comparator

* Pump steered by a PWL in place of the comparator. Each half runs past the threshold that would end
* it, so that vint crosses both thresholds a full half after a dump, as in the oscillator.
vcmp cmp 0 pwl(@CMP@)
xpump avdd 0 cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump

xw_osc osc_hv 0 cparasitic c=40f
xw_cmp cmp 0 cparasitic c=10f
xw_vcm vcm 0 cparasitic c=50f

.control
save v(vint) v(vg) v(vcm) v(osc_hv)
tran 5n @TSTOP@ 0 200n

* vg against vcm where vint falls through the lower threshold and rises through the upper one
let vg_bottom = -1
let vcm_bottom = -1
let vg_top = -1
let vcm_top = -1
meas tran vg_bottom find v(vg) when v(vint)=@V_DOWN@ fall=1 td=@AFTER_FIRST@
meas tran vcm_bottom find v(vcm) when v(vint)=@V_DOWN@ fall=1 td=@AFTER_FIRST@
meas tran vg_top find v(vg) when v(vint)=@V_UP@ rise=1 td=@AFTER_SECOND@
meas tran vcm_top find v(vcm) when v(vint)=@V_UP@ rise=1 td=@AFTER_SECOND@
if vg_bottom < 0 | vcm_bottom < 0 | vg_top < 0 | vcm_top < 0
  echo "error: vint missed a threshold"
  quit 1
end

* each crossing must come while its own half still runs, not in the dump that ends it
let t_bottom = -1
let t_top = -1
meas tran t_bottom when v(vint)=@V_DOWN@ fall=1 td=@AFTER_FIRST@
meas tran t_top when v(vint)=@V_UP@ rise=1 td=@AFTER_SECOND@
if t_bottom < 0 | t_top < 0 | t_bottom > @AFTER_SECOND@ | t_top > @TSTOP@
  echo "error: vint crossed a threshold after its half had ended"
  quit 1
end
let error_bottom = vg_bottom - vcm_bottom
let error_top = vg_top - vcm_top
echo "result vg_error_bottom = $&error_bottom"
echo "result vg_error_top = $&error_top"
quit 0
.endc
.end
