Model integrator response to a dump and its output noise in both plate positions
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator.sp

* supplies, bias and vcm
vavdd avdd 0 {vdd}
iiref 0 iref 1u
riref iref 0 100meg
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
vcm_src vcm_src 0 1.2
rcm vcm_src vcm 1k noisy=0

* sampler inputs, the thermopile shorted; their noise belongs to the kT/C term
vfs refp_src vcm_src 50m
rref refp_src refp 1k noisy=0
rtp vcm_src inp 100k noisy=0

* integrator with the dump injected into vg
iinj 0 vg dc 0 ac 1
vavdd_int avdd_int 0 {vdd}
xint avdd_int 0 vcm vg vint osc_hv 0 avdd ib_ota integrator

* Nothing else holds vg at dc, so this inductor closes the loop for the operating point. It
* resonates with Cint near 2 Hz, far below the band that is used.
lfb vg vint 1g

* holds vint, and vg with it through lfb, off vcm for the OTA's largest output current; open, 1 TOhm,
* until the end
rhold vint vint_h 1e12 noisy=0
vhold vint_h vcm dc 0

* loads on vg and vint, the pump steering input tied low
xsampler avdd 0 inp refp vcm vg s_in s_in_b s_ref s_ref_b s_cm s_cm_b sampler
xpump avdd 0 0 0 vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump
* The comparator is held in reset: running, with vint on vcm it has three operating points, and at
* ss_cold Newton found none and the transient fallback left vint 0.43 V off vcm.
xcmp avdd 0 vint vcm ib_cmp avdd cmp comparator

* plate selects, on vcm first
vs_in s_in 0 0
vs_in_b s_in_b 0 {vdd}
vs_ref s_ref 0 0
vs_ref_b s_ref_b 0 {vdd}
vs_cm s_cm 0 {vdd}
vs_cm_b s_cm_b 0 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(avdd)
set high = "$&supply"
let ota_current = -i(vavdd_int)
echo "result ota_current = $&ota_current"

foreach position vcm inp
  strcmp on_vcm $position "vcm"
  if $on_vcm <> 0
    alter vs_cm dc = 0
    alter vs_cm_b dc = $high
    alter vs_in dc = $high
    alter vs_in_b dc = 0
  end
  op
  let offset = v(vint) - v(vcm)
  echo "result offset_{$position} = $&offset"

  * response of vint to charge into vg, against an ideal integrator
  ac dec 40 1k 100meg
  let response = v(vint)*j(2*pi*frequency)*@CINT@
  let gain = mag(response)
  wrdata @DIR@/loop_response_{$position}.txt gain

  * output noise and the OTA's share of it, an estimate from .noise
  noise v(vint) iinj dec 20 1 100meg 1
  setplot previous
  let total = onoise_spectrum^2
  let ota = 0*total
  @OTA_SUM@
  wrdata @DIR@/loop_noise_{$position}.txt total ota
end

* the OTA's largest output current, which slews vint after a dump: vg 0.2 V above vcm makes it sink,
* 0.2 V below makes it source
alter rhold = 1
alter vhold dc = 0.2
op
let slew_sink = -i(vhold)
echo "result slew_sink = $&slew_sink"
alter vhold dc = -0.2
op
let slew_source = i(vhold)
echo "result slew_source = $&slew_source"

quit 0
.endc
.end
