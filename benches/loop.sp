Integrator loop gain with the sampler plate on vcm and on inp
.include $ROOT/spice/integrator.sp

* supplies, bias and vcm
vavdd avdd 0 {vdd}
iiref 0 iref 1u
riref iref 0 100meg
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k

* sampler inputs, the thermopile shorted
vfs refp_src vcm_src 50m
rref refp_src refp 1k
rtp vcm_src inp 100k

* integrator, opened at the OTA output by the probe
xota avdd 0 vg vcm ota_out ib_ota ota
vprobe ota_out vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0
xnetwork avdd 0 vg vint osc_hv rst rst_b integrator_network
vrst rst 0 0
vrst_b rst_b 0 {vdd}

* Nothing else holds vg at dc, so this inductor closes the loop for the operating point. It
* resonates with Cint near 2 Hz, far below the band that is measured.
lfb vg vint 1g
* Newton from zero found no point with the plate on inp at ss_cold for several netlists of the same
* circuit (the schematic, and the extracted integrator network), and its transient fallback left vint
* 0.44 V off. The nodeset starts vg and vint at vcm, where the loop holds them. Newton then solves
* without it, and the window below still checks the point.
.nodeset v(vg)=1.2 v(vint)=1.2

* loads on vg and vint, the pump steering input tied low
xsampler avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
xpump avdd 0 0 rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump
* The comparator is held in reset. With vint at vcm its latch sits inside the hysteresis band, where
* it has three operating points, and the operating point with the plate on inp found none at ss_cold.
xcmp avdd 0 vint vcm ib_cmp rst_cmp cmp comparator
vrst_cmp rst_cmp 0 {vdd}

* plate selects, set per position below
vs_in s_in 0 0
vs_in_b s_in_b 0 {vdd}
vs_ref s_ref 0 0
vs_ref_b s_ref_b 0 {vdd}
vs_cm s_cm 0 {vdd}
vs_cm_b s_cm_b 0 0

* loop gain measurement, shared with benches/ota_loop.sp
* OTA copy for its transconductance, bench bias at the nominal 1 uA, output held at vcm
igm_bias gm_bias 0 1u
xota_gm avdd 0 gm_inm vcm gm_out gm_bias ota
vgm_in gm_inm vcm dc 0 ac 1
vgm_out gm_out 0 1.2

.include $ROOT/benches/loop_gain.inc
.end
