Bias block: supply current, ib_ota and its compliance, bias_ok with and without iref, and a wake

* supplies, the bias block has its own so that its current can be read
vdd      avdd      0  {vdd}
vdd_bias avdd_b    0  {vdd}

* iref absent for the first 50 us, then 1 uA
* In the wake case iref flows from 1 us into the power-down clamp, which lets it go at 50 us.
.param t_iref=50u t_run=1n
iref     avdd  iref  pwl(0 0 {t_iref} 0 {t_iref+0.1u} 1u)
rref     avdd  iref  100meg
vrun     run   0     pwl(0 0 {t_run} 0 {t_run+0.1u} {vdd})
xclamp   avdd 0 run iref iref_clamp

xdut     avdd_b 0 iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok bias

* next stages: OTA ibias diode, comparator, charge pump, switch driver input
vota     ota_in  ib_ota  0
xota_in  ota_in  ota_in  avdd avdd sg13_hv_pmos w=20u l=1u ng=1
vcmp_i   cmp_in  ib_cmp  0
xcmp     avdd 0 vcm vcm cmp_in rst cmp_out comparator
vvcm     vcm  0  1.2
vrst     rst  0  0
xpump    avdd 0 cmp_out rst vcm vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv charge_pump
xwire    bias_ok  0  cparasitic c=20f

* copies that hold the ib_ota pin at the ends of its range
iref_lo  avdd  iref_lo  pwl(0 0 50u 0 50.1u 1u)
rref_lo  avdd  iref_lo  100meg
xlow     avdd 0 iref_lo ota_lo cmp_lo vbp_lo vcp_lo vbn_lo vcn_lo ok_lo bias
vota_lo  ota_lo  0  1.2
vcmp_lo  avdd  cmp_lo  0.9
iref_hi  avdd  iref_hi  pwl(0 0 50u 0 50.1u 1u)
rref_hi  avdd  iref_hi  100meg
xhigh    avdd 0 iref_hi ota_hi cmp_hi vbp_hi vcp_hi vbn_hi vcn_hi ok_hi bias
vota_hi  avdd  ota_hi  0.5
vcmp_hi  avdd  cmp_hi  0.9

.control
tran 20n 400u 0 200n
let top = v(avdd)[0]
let half = top/2

* iref absent
meas tran okabsent avg v(bias_ok) from=30u to=50u
if okabsent > 0.1*top
  echo "error: bias_ok is not low without iref"
  quit 1
end
echo "bias_ok_absent_v = $&okabsent"

* iref present
let tok = -1
meas tran tok when v(bias_ok)=$&half rise=1
if tok < 0
  echo "error: bias_ok never rose"
  quit 1
end
meas tran okpresent avg v(bias_ok) from=390u to=400u
if okpresent < 0.9*top
  echo "error: bias_ok is not high with iref present"
  quit 1
end
let ok_delay_us = (tok-50u)*1e6
echo "bias_ok_present_v = $&okpresent"
echo "bias_ok_delay_us = $&ok_delay_us"

* pump gates held by the filter 10 us after release, against their settled references at the end
let t_held = tok + 10u
meas tran p_held find v(vbp_pump) at=$&t_held
meas tran n_held find v(vbn_pump) at=$&t_held
meas tran p_final avg v(xdut.vbp_ref) from=390u to=400u
meas tran n_final avg v(xdut.vbn_ref) from=390u to=400u
let capture_mv = max(abs(p_held - p_final), abs(n_held - n_final))*1e3
set capture_late = "$&capture_mv"

* own supply current and the sinks
meas tran ibias avg i(vdd_bias) from=390u to=400u
meas tran iota avg i(vota) from=390u to=400u
meas tran icmp avg i(vcmp_i) from=390u to=400u
meas tran iotalo avg i(vota_lo) from=390u to=400u
meas tran iotahi avg i(vota_hi) from=390u to=400u
let supply_ua = abs(ibias)*1e6
let ib_ota_ua = iota*1e6
let ib_cmp_ua = icmp*1e6
let ib_ota_1v2_ua = abs(iotalo)*1e6
let ib_ota_top_ua = abs(iotahi)*1e6
if ib_ota_ua < 0.875
  echo "error: ib_ota far from 1 uA"
  quit 1
end
echo "supply_ua = $&supply_ua"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_ota_1v2_ua = $&ib_ota_1v2_ua"
echo "ib_ota_top_ua = $&ib_ota_top_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"

* wake: the same capture, and the parked follower inputs just before the clamp lets go
alterparam t_iref=1u
alterparam t_run=50u
reset
tran 20n 400u 0 200n
let top = v(avdd)[0]
let half = top/2
let okparked = top
meas tran okparked avg v(bias_ok) from=30u to=50u
if okparked > 0.1*top
  echo "error: bias_ok is not low in power-down"
  quit 1
end
meas tran d_p_parked_v find v(xdut.d_p) at=49u
meas tran d_n_parked_v find v(xdut.d_n) at=49u
let tok = -1
meas tran tok when v(bias_ok)=$&half rise=1
if tok < 0
  echo "error: bias_ok never rose after the wake"
  quit 1
end
let wake_delay_us = (tok-50u)*1e6
echo "wake_delay_us = $&wake_delay_us"
let t_held = tok + 10u
meas tran p_held find v(vbp_pump) at=$&t_held
meas tran n_held find v(vbn_pump) at=$&t_held
meas tran p_final avg v(xdut.vbp_ref) from=390u to=400u
meas tran n_final avg v(xdut.vbn_ref) from=390u to=400u
let capture_wake_mv = max(abs(p_held - p_final), abs(n_held - n_final))*1e3
echo "capture_wake_mv = $&capture_wake_mv"
let capture_mv = max(capture_wake_mv, $capture_late)
echo "capture_mv = $&capture_mv"
.endc

.end
