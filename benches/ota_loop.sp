Drawn integrator OTA alone, loop gain with the sampler plate on vcm and on inp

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

* integrating and offset capacitors, osc_hv held low
xcint vg vint cap_cmim w=63.2u l=63.2u
xcoff vg osc_hv cap_cmim w=19.95u l=19.95u
vosc osc_hv 0 0

* output load
xcl1 vint 0 cap_cmim w=73u l=73u
xcl2 vint 0 cap_cmim w=73u l=73u
xcl3 vint 0 cap_cmim w=73u l=73u
xcl4 vint 0 cap_cmim w=73u l=73u
xcl5 vint 0 cap_cmim w=73u l=73u
xcl6 vint 0 cap_cmim w=73u l=73u
xcl7 vint 0 cap_cmim w=73u l=73u
xcl8 vint 0 cap_cmim w=73u l=73u

* Nothing else holds vg at dc, so this inductor closes the loop for the operating point. It
* resonates with Cint near 2 Hz, far below the band that is measured.
lfb vg vint 1g

* sampling capacitor and its plate wiring
xcs1 vg plate cap_cmim w=57.7u l=57.7u
xcs2 vg plate cap_cmim w=57.7u l=57.7u
xcs3 vg plate cap_cmim w=57.7u l=57.7u
xcs4 vg plate cap_cmim w=57.7u l=57.7u
xwplate plate 0 cparasitic c=120f

* Plate switches, each a transmission gate of two 1.2 kOhm halves (0.6 kOhm when both conduct),
* selected by the same sources as in benches/loop.sp. They are conductances scaled by their
* select, since ngspice's own switch keeps its state through alter and op.
bncm plate vcm i = v(plate, vcm) * v(s_cm) / ({vdd} * 1.2k)
bpcm plate vcm i = v(plate, vcm) * ({vdd} - v(s_cm_b)) / ({vdd} * 1.2k)
bnin plate inp i = v(plate, inp) * v(s_in) / ({vdd} * 1.2k)
bpin plate inp i = v(plate, inp) * ({vdd} - v(s_in_b)) / ({vdd} * 1.2k)
vs_in s_in 0 0
vs_in_b s_in_b 0 {vdd}
vs_cm s_cm 0 {vdd}
vs_cm_b s_cm_b 0 0

* Loads of the other blocks, from ngspice runs of their schematics at tt with the bias block
* (ac at 0.1 to 1 MHz). The comparator input, the gate of its 80u/2u pair device, takes 0.30 or
* 0.33 pF in its two latched states, and its drawn input wiring about 40 fF. The two steering
* switches of the charge pump put 3.6 fF on vg with the sink side on (1.4 fF with the source
* side on). The wire loads of the integrator network are those of spice/integrator.sp.
ccmp vint 0 370f
cpump vg 0 3.6f
xwvg vg 0 cparasitic c=50f
xwvint vint 0 cparasitic c=80f

* OTA copy for its transconductance, bench bias at the nominal 1 uA, output held at vcm
igm_bias gm_bias 0 1u
xota_gm avdd 0 gm_inm vcm gm_out gm_bias ota
vgm_in gm_inm vcm dc 0 ac 1
vgm_out gm_out 0 1.2

.include $ROOT/benches/loop_gain.inc
.end
