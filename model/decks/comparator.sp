Model comparator thresholds at the integrator's ramp rate, and its input noise
.include @HEADER@
.include @NETLIST@

vavdd avdd 0 {vdd}

* bias with the OTA input as a diode
iiref 0 iref 1u
riref iref 0 100meg
xbias avdd 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias
xota_in ib_ota ib_ota avdd avdd sg13_hv_pmos w=20u l=1u ng=1

* vint ramps at the oscillator's rate and at half of it
vvcm vcm 0 1.2
vvin vin 0 dc 1.2 ac 1 pwl(@RAMP@)
vrst rst 0 0
xdut avdd 0 vin vcm ib_cmp rst cmp comparator

* next stage, the charge pump with its osc_hv loads
vvg vg 0 1.2
xpump avdd 0 cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump
xcoff osc_hv vg cap_cmim w=19.95u l=19.95u
xw_osc osc_hv 0 cparasitic c=90f

.control
save v(vin) v(osc_hv) v(avdd)
tran 5n @TSTOP@ 0 @TMAX@
let half = v(avdd)[0]/2

* vin at each osc_hv edge: the first pair at the full rate, the second at half of it
let v_up_fast = -1
let v_down_fast = -1
let v_up_slow = -1
let v_down_slow = -1
meas tran v_up_fast find v(vin) when v(osc_hv)=$&half fall=1 td=@TSTART@
meas tran v_down_fast find v(vin) when v(osc_hv)=$&half rise=1 td=@TSTART@
meas tran v_up_slow find v(vin) when v(osc_hv)=$&half fall=2 td=@TSTART@
meas tran v_down_slow find v(vin) when v(osc_hv)=$&half rise=2 td=@TSTART@
if v_up_fast < 0 | v_down_fast < 0 | v_up_slow < 0 | v_down_slow < 0
  echo "error: osc_hv missed a threshold"
  quit 1
end
echo "result v_up_fast = $&v_up_fast"
echo "result v_down_fast = $&v_down_fast"
echo "result v_up_slow = $&v_up_slow"
echo "result v_down_slow = $&v_down_slow"

* input-referred noise of the first stage at vcm, an estimate from .noise
set wr_singlescale
save all
set wr_vecnames
op
noise v(xdut.na, xdut.nb) vvin dec 20 1 100meg
setplot previous
let density = inoise_spectrum^2
wrdata @DIR@/comparator_noise.txt density
quit 0
.endc
.end
