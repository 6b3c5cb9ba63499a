* Bias block: cascoded mirrors from iref, charge pump references and bias_ok

.subckt bias avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok

* iref input, wide-swing cascode
xmn_in    n_in     iref     avss   avss sg13_hv_nmos w=20u  l=10u  ng=20  $ 50 nA per 1u finger, the unit of every NMOS mirror
xmn_inc   iref     vcn      n_in   avss sg13_hv_nmos w=4u   l=1u   ng=1   $ 250 nA/sq, cascode density

* OTA and comparator sinks
xmn_ota   n_ota    iref     avss   avss sg13_hv_nmos w=80u  l=10u  ng=80  $ 80 units, 4 uA
xmn_otac  ib_ota   vcn      n_ota  avss sg13_hv_nmos w=16u  l=1u   ng=4   $ cascode density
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
* A follower drives the 3000 um2 of gate on vbp_pump, so the mirror loop settles on
* the MOS capacitor at d_p, about three times faster than a diode connection. The
* transit time of the long devices sets how small that capacitor may be.
xmn_fp    n_fp     iref     avss   avss sg13_hv_nmos w=1u   l=10u  ng=1   $ 1 unit, 50 nA
xmn_fpc   d_p      vcn      n_fp   avss sg13_hv_nmos w=1u   l=5u   ng=1   $ cascode density
xmp_rpc   d_p      vcp_pump n_rp   avdd sg13_hv_pmos w=4u   l=10u  ng=1   $ same as the pump source cascode
xmp_rp    n_rp     vbp_pump avdd   avdd sg13_hv_pmos w=7.2u l=140u ng=1   $ same as the pump source
xmp_fol   avss     d_p      vbp_pump vbp_pump sg13_hv_pmos w=20u l=1u ng=4   $ weak inversion, own well against body effect
xmp_folb  vbp_pump pu       avdd   avdd sg13_hv_pmos w=10u  l=10u  ng=10  $ 0.5 uA follower bias
xc_dp     avdd     d_p      avdd   avdd sg13_hv_pmos w=20u  l=35u  ng=1   $ about 3 pF, no overshoot at any corner

* vcp_pump generator
xmn_fg    n_fg     iref     avss   avss sg13_hv_nmos w=1u   l=10u  ng=1   $ 1 unit, 50 nA
xmn_fgc   vcp_pump vcn      n_fg   avss sg13_hv_nmos w=1u   l=5u   ng=1   $ cascode density
xmp_vcpb  n_vcp    n_vcp    avdd   avdd sg13_hv_pmos w=2u   l=2u   ng=1   $ about 0.65 V across the pump source
xmp_vcpc  vcp_pump vcp_pump n_vcp  avdd sg13_hv_pmos w=4u   l=10u  ng=1   $ same as the pump source cascode

* NMOS pump reference
* It is fed by a full copy of the pump source, so that the sink follows the source.
* A follower drives vbn_pump for the same reason as on vbp_pump.
xmp_cp    n_cp     vbp_pump avdd   avdd sg13_hv_pmos w=7.2u l=140u ng=1   $ same as the pump source
xmp_cpc   d_n      vcp_pump n_cp   avdd sg13_hv_pmos w=4u   l=10u  ng=1   $ same as the pump source cascode
xmn_rnc   d_n      vcn_pump n_rn   avss sg13_hv_nmos w=2u   l=10u  ng=1   $ same as the pump sink cascode
xmn_rn    n_rn     vbn_pump avss   avss sg13_hv_nmos w=4u   l=250u ng=1   $ same as the pump sink
xmn_fol   avdd     d_n      vbn_pump avss sg13_hv_nmos w=20u  l=1u   ng=4   $ weak inversion, low gate-source drop
xmn_folb  vbn_pump iref     avss   avss sg13_hv_nmos w=10u  l=10u  ng=10  $ 10 units, 0.5 uA follower bias
xc_dn     avss     d_n      avss   avss sg13_hv_nmos w=20u  l=35u  ng=1   $ about 3 pF, no overshoot at any corner

* vcn_pump generator
xmp_vcnp  vcn_pump pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ half the utility finger, 50 nA
xmn_vcnpc vcn_pump vcn_pump n_vcnp avss sg13_hv_nmos w=2u   l=10u  ng=1   $ same as the pump sink cascode
xmn_vcnpb n_vcnp   n_vcnp   avss   avss sg13_hv_nmos w=2u   l=2u   ng=1   $ about 0.6 V across the pump sink

* bias_ok detector
xmn_ok    ok_n     iref     avss   avss sg13_hv_nmos w=10u  l=10u  ng=10  $ 10 units, 0.5 uA
xmp_weak  ok_n     avss     avdd   avdd sg13_hv_pmos w=0.5u l=200u ng=1   $ about 0.23 uA, no bias needed

* bias_ok delay
* bias_ok rises only about 200 us after iref, once the OTA has pulled vint to vcm and the
* pump references have settled, so that the first osc edge after reset is a true crossing.
xmp_dly   dly      pu       avdd   avdd sg13_hv_pmos w=1u   l=10u  ng=1   $ 50 nA copy charges the delay cap
xmn_dclr  dly      ok_n     avss   avss sg13_hv_nmos w=1u   l=0.5u ng=1   $ clears the delay while iref is absent
xc_dly    dly      avss     cap_cmim w=68u l=68u                          $ 6.9 pF, 50 nA to mid-rail in about 200 us
xmp_ok2   ok_2     dly      avdd   avdd sg13_hv_pmos w=1u   l=4u   ng=1   $ long, dly ramps slowly
xmn_ok2   ok_2     dly      avss   avss sg13_hv_nmos w=0.5u l=4u   ng=1   $ long, dly ramps slowly
xmp_ok3   bias_ok  ok_2     avdd   avdd sg13_hv_pmos w=2u   l=0.5u ng=1   $ drives the switch driver input
xmn_ok3   bias_ok  ok_2     avss   avss sg13_hv_nmos w=1u   l=0.5u ng=1   $ drives the switch driver input

.ends
