* Bias block: cascoded mirrors from iref, charge pump references and bias_ok, parked while iref is absent

.subckt bias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok

* iref input, wide-swing cascode
xmn_in    n_in     iref     avss   avss sg13_hv_nmos w=20u  l=10u  ng=20  $ 50 nA per 1u finger, the unit of every NMOS mirror
xmn_inc   iref     vcn      n_in   avss sg13_hv_nmos w=4u   l=1u   ng=1   $ 250 nA/sq, cascode density

* OTA and comparator sinks
xmn_ota   n_ota    iref     avss   avss sg13_hv_nmos w=20u  l=10u  ng=20  $ 20 units, 1 uA
xmn_otac  ib_ota   vcn      n_ota  avss sg13_hv_nmos w=4u   l=1u   ng=1   $ cascode density
xmn_cmp   n_cmp    iref     avss   avss sg13_hv_nmos w=20u  l=10u  ng=20  $ 20 units, 1 uA
xmn_cmpc  ib_cmp   vcn      n_cmp  avss sg13_hv_nmos w=4u   l=1u   ng=1   $ cascode density

* utility PMOS mirror
* Its feed has no cascode, so that vcn cannot rest at zero with iref present.
xmn_util  pu       iref     avss   avss sg13_hv_nmos w=2u   l=10u  ng=2   $ 2 units, 100 nA
xmp_util  pu       pu       avdd   avdd sg13_hv_pmos w=2u   l=10u  ng=2   $ long for a steady copy

* vcn generator
xmp_vcn   vcn      pu       avdd   avdd sg13_hv_pmos w=2u   l=10u  ng=2   $ 100 nA copy
xmn_vcnc  vcn      vcn      n_vcn  avss sg13_hv_nmos w=2u   l=5u   ng=1   $ cascode density
xmn_vcnb  n_vcn    n_vcn    avss   avss sg13_hv_nmos w=20u  l=1u   ng=4   $ weak inversion, about 0.5 V across the units

* PMOS pump reference
* A follower drives vbp_ref, so the mirror loop settles on the capacitor at d_p within about
* 20 us. The transit time of the long devices sets how small that capacitor may be. Half of it
* goes to each rail, so that avdd's ramp at power-up leaves d_p near avdd/2, within 0.2 V of its
* level. As one MOS capacitor to avdd, d_p started at avdd and the 50 nA unit took about 100 us
* to slew it down. d_n on the NMOS side is split the same way.
* The reference device has no cascode. Under a cascode its drain floated while the device was
* off, and the quasi-static charge of the 1000 um2 channel pulled that node below ground when it
* turned on. At 210 um the drain voltage moves the current by well under 0.1%.
xmn_fp    n_fp     iref     avss   avss sg13_hv_nmos w=1u   l=10u  ng=1   $ 1 unit, 50 nA
xmn_fpc   d_p      vcn      n_fp   avss sg13_hv_nmos w=1u   l=5u   ng=1   $ cascode density
xmp_rp    d_p      vbp_ref  avdd   avdd sg13_hv_pmos w=4.8u l=210u ng=1   $ same as the pump source
xmp_fol   avss     d_p      vbp_ref vbp_ref sg13_hv_pmos w=20u l=1u ng=4  $ weak inversion, own well against body effect
xmp_folb  vbp_ref  pu       avdd   avdd sg13_hv_pmos w=10u  l=10u  ng=10  $ 0.5 uA follower bias
xc_dpu    avdd     d_p      cap_cmim w=31.6u l=31.6u                      $ 1.5 pF to each rail
xc_dpd    d_p      kick_p   cap_cmim w=31.6u l=31.6u                      $ the lower one on kick_p

* PMOS pump gate filter
* The pump would copy the reference's own noise 1:1, so its gate sees vbp_ref through about
* 1 GOhm and 10 pF, a corner near 10 Hz. A weak-inversion device sets that value: xmp_fgp takes
* 50 nA at 200 squares, so xmp_flt at the same gate voltage conducts about 25 pA, and
* 1/gds = Ut/25 pA. A longer one left the operating point without a solution.
* The bypass closes while bias_ok is low, so the pump gate charges at start-up in microseconds.
xmp_fgp   fg_p     fg_p     vbp_ref avdd sg13_hv_pmos w=200u l=1u ng=20  $ deep weak inversion
xmn_fgp   fg_p     iref     avss   avss sg13_hv_nmos w=1u   l=10u  ng=1   $ 1 unit, 50 nA
xmp_flt   vbp_pump fg_p     vbp_ref avdd sg13_hv_pmos w=0.5u l=5u ng=1   $ 1/2000 of xmp_fgp, about 1 GOhm
xc_fp     avdd     vbp_pump avdd   avdd sg13_hv_pmos w=20u  l=60u  ng=1   $ about 5.5 pF beside the 4.6 pF of pump gate
xmp_byp   vbp_pump bias_ok  vbp_ref avdd sg13_hv_pmos w=1u  l=0.5u ng=1  $ small, for little charge at release

* vcp_pump generator
xmn_fg    n_fg     iref     avss   avss sg13_hv_nmos w=1u   l=10u  ng=1   $ 1 unit, 50 nA
xmn_fgc   vcp_pump vcn      n_fg   avss sg13_hv_nmos w=1u   l=5u   ng=1   $ cascode density
xmp_vcpb  n_vcp    n_vcp    avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ 0.7 to 0.9 V across the pump source, 0.4 V above saturation
xmp_vcpc  vcp_pump vcp_pump n_vcp  avdd sg13_hv_pmos w=4u   l=10u  ng=1   $ same as the pump source cascode

* NMOS pump reference
* Its feed comes straight from the utility mirror, so that it conducts from the moment iref
* arrives rather than waiting for the PMOS reference. A follower drives vbn_ref.
xmp_fn    d_n      pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ half the utility finger, 50 nA
xmn_rn    d_n      vbn_ref  avss   avss sg13_hv_nmos w=2.6u l=385u ng=1   $ same as the pump sink
xmn_fol   avdd     d_n      vbn_ref avss sg13_hv_nmos w=20u  l=1u   ng=4  $ weak inversion, low gate-source drop
xmn_folb  vbn_ref  iref     avss   avss sg13_hv_nmos w=10u  l=10u  ng=10  $ 10 units, 0.5 uA follower bias
xc_dnu    kick_n   d_n      cap_cmim w=31.6u l=31.6u                      $ 1.5 pF to each rail, as on d_p, the upper one on kick_n
xc_dnd    d_n      avss     cap_cmim w=31.6u l=31.6u

* NMOS pump gate filter, the same as on the PMOS side
xmp_fgn   fg_n     pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ half the utility finger, 50 nA
xmn_fgn   fg_n     fg_n     vbn_ref avss sg13_hv_nmos w=200u l=1u  ng=20  $ deep weak inversion
xmn_flt   vbn_pump fg_n     vbn_ref avss sg13_hv_nmos w=0.5u l=15u ng=1  $ 1/6000 of xmn_fgn, about 1 GOhm
xc_fn     avss     vbn_pump avss   avss sg13_hv_nmos w=20u  l=60u  ng=1   $ about 5.5 pF beside the 4.6 pF of pump gate
xmn_byp   vbn_pump ok_2     vbn_ref avss sg13_hv_nmos w=0.5u l=0.5u ng=1 $ small, for little charge at release

* vcn_pump generator
xmp_vcnp  vcn_pump pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ half the utility finger, 50 nA
xmn_vcnpc vcn_pump vcn_pump n_vcnp avss sg13_hv_nmos w=2u   l=10u  ng=1   $ same as the pump sink cascode
xmn_vcnpb n_vcnp   n_vcnp   avss   avss sg13_hv_nmos w=1u   l=20u  ng=1   $ 0.6 to 0.8 V across the pump sink, 0.25 V above saturation

* bias_ok detector
xmn_ok    ok_n     iref     avss   avss sg13_hv_nmos w=10u  l=10u  ng=10  $ 10 units, 0.5 uA
xmp_weak  ok_n     avss     avdd   avdd sg13_hv_pmos w=0.5u l=200u ng=1   $ about 0.23 uA, no bias needed

* bias_ok delay
* bias_ok rises about 95 us after iref, once the OTA has pulled vint to vcm and the pump
* references are within 1 mV (about 0.5% of Ich) at every corner, so that the first osc edge
* after reset is a true crossing. The pump gate filter then holds that value.
xmp_dly   dly      pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ 50 nA copy charges the delay cap
xmn_dclr  dly      ok_n     avss   avss sg13_hv_nmos w=1u   l=0.5u ng=1   $ clears the delay while iref is absent
xc_dly    dly      avss     cap_cmim w=47u l=47u                          $ 3.3 pF, 50 nA to mid-rail in about 95 us
xmp_ok2   ok_2     dly      avdd   avdd sg13_hv_pmos w=1u   l=4u   ng=1   $ long, dly ramps slowly
xmn_ok2   ok_2     dly      avss   avss sg13_hv_nmos w=0.5u l=4u   ng=1   $ long, dly ramps slowly
xmp_ok3   bias_ok  ok_2     avdd   avdd sg13_hv_pmos w=2u   l=0.5u ng=1   $ drives the switch driver input
xmn_ok3   bias_ok  ok_2     avss   avss sg13_hv_nmos w=1u   l=0.5u ng=1   $ drives the switch driver input

* park while iref is absent
* The iref clamp of power-down and a late iref both leave ok_n high. Every mirror is then off, and
* these switches hold each gate and bias node at the rail that keeps its devices off.
xmp_pres  present  ok_n     avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1
xmn_pres  present  ok_n     avss   avss sg13_hv_nmos w=0.5u l=0.5u ng=1
xmp_park  parked   present  avdd   avdd sg13_hv_pmos w=1u   l=0.5u ng=1
xmn_park  parked   present  avss   avss sg13_hv_nmos w=0.5u l=0.5u ng=1
xmp_pk_ota ib_ota  present  avdd   avdd sg13_hv_pmos w=0.5u l=1u   ng=1   $ off, pA beside the 4 uA pin
xmp_pk_cmp ib_cmp  present  avdd   avdd sg13_hv_pmos w=0.5u l=1u   ng=1
xmp_pk_pu pu       present  avdd   avdd sg13_hv_pmos w=0.5u l=1u   ng=1
xmp_pk_vcp vcp_pump present avdd   avdd sg13_hv_pmos w=0.5u l=1u   ng=1
xmp_pk_bp vbp_ref  present  avdd   avdd sg13_hv_pmos w=0.5u l=1u   ng=1   $ vbp_pump follows through xmp_byp
xmp_pk_dp d_p      present  avdd   avdd sg13_hv_pmos w=0.5u l=2u   ng=1   $ long, its leakage adds to the 50 nA unit
xmn_pk_vcn vcn     parked   avss   avss sg13_hv_nmos w=0.5u l=1u   ng=1
xmn_pk_vcnp vcn_pump parked avss   avss sg13_hv_nmos w=0.5u l=1u   ng=1
xmn_pk_bn vbn_ref  parked   avss   avss sg13_hv_nmos w=0.5u l=1u   ng=1   $ vbn_pump follows through xmn_byp
xmn_pk_dn d_n      parked   avss   avss sg13_hv_nmos w=0.5u l=2u   ng=1   $ long, its leakage adds to the 50 nA unit

* wake kick
* At wake avdd is already steady, so the split capacitors no longer bring d_p and d_n near their
* levels, and the 50 nA units would slew them from the rails for about 100 us. Started from the other
* rails instead, each loop overshot past its level, because the follower output could not come back
* through the pump gate load. So the rail-side plates of xc_dpd and xc_dnu also rest at the parked rail
* and move to their own rails just after the switches above let go. d_p falls and d_n rises to about
* avdd/2, each in the direction its follower drives hard, as avdd's ramp does at power-up.
xmp_kn    kick_n   parked   avdd   avdd sg13_hv_pmos w=0.5u l=2u   ng=1   $ long, the kick comes after the release
xmn_kn    kick_n   parked   avss   avss sg13_hv_nmos w=0.5u l=2u   ng=1
xmp_kp    kick_p   kick_n   avdd   avdd sg13_hv_pmos w=0.5u l=2u   ng=1
xmn_kp    kick_p   kick_n   avss   avss sg13_hv_nmos w=0.5u l=2u   ng=1
.ends
