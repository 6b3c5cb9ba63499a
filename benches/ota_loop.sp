Drawn integrator OTA with the drawn network and sampler, loop gain with the plate on vcm and on inp

* supplies, bias and vcm
vavdd avdd 0 {vdd}
iibias ibias 0 1u
ribias ibias 0 100meg
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k
rtp vcm_src inp 100k

* OTA, opened at its output by the probe
xota avdd 0 vg vcm ota_out ibias ota
vprobe ota_out vint dc 0 ac 0
iprobe 0 vint dc 0 ac 0

* Cint, Coff, CL and the reset gate, osc_hv held low and the reset open
xnetwork avdd 0 vg vint osc_hv rst rst_b integrator_network
vosc osc_hv 0 0
vrst rst 0 0
vrst_b rst_b 0 {vdd}

* Nothing else holds vg at dc, so this inductor closes the loop for the operating point. It
* resonates with Cint near 2 Hz, far below the band that is measured.
lfb vg vint 1g
.nodeset v(vg)=1.2 v(vint)=1.2

* Cs and its plate switches, the reference on refp
vfs refp_src vcm_src 50m
rref refp_src refp 1k
xsampler avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
vs_in s_in 0 0
vs_in_b s_in_b 0 {vdd}
vs_ref s_ref 0 0
vs_ref_b s_ref_b 0 {vdd}
vs_cm s_cm 0 {vdd}
vs_cm_b s_cm_b 0 0

* Loads of the other blocks, from ngspice runs of their schematics at tt with the bias block
* (ac at 0.1 to 1 MHz). The comparator input, the gate of its 80u/2u pair device, takes 0.30 or
* 0.33 pF in its two latched states, and its drawn input wiring about 40 fF. The two steering
* switches of the charge pump put 3.6 fF on vg with the sink side on (1.4 fF with the source
* side on).
ccmp vint 0 370f
cpump vg 0 3.6f

* OTA copy for its transconductance, bench bias at the nominal 1 uA, output held at vcm
igm_bias gm_bias 0 1u
xota_gm avdd 0 gm_inm vcm gm_out gm_bias ota
vgm_in gm_inm vcm dc 0 ac 1
vgm_out gm_out 0 1.2

.include $ROOT/benches/loop_gain.inc
.end
