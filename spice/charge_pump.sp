* Charge pump: osc_hv driver and the steered 50 nA source and sink

.subckt charge_pump avdd avss cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv

* osc_hv = NOR(cmp, rst), buffered
xmp_nor1  n_nor  cmp      avdd   avdd sg13_hv_pmos w=2u   l=0.5u ng=1  $ series pair, twice the inverter
xmp_nor2  nor    rst      n_nor  avdd sg13_hv_pmos w=2u   l=0.5u ng=1  $ series pair, twice the inverter
xmn_nor1  nor    cmp      avss   avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ minimum logic
xmn_nor2  nor    rst      avss   avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ minimum logic
xmp_inv1  osc_b  nor      avdd   avdd sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives inv2 and two switches
xmn_inv1  osc_b  nor      avss   avss sg13_hv_nmos w=1u   l=0.5u ng=1  $ drives inv2 and two switches
xmp_inv2  osc_hv osc_b    avdd   avdd sg13_hv_pmos w=4u   l=0.5u ng=2  $ a few ns into Coff and the shifter
xmn_inv2  osc_hv osc_b    avss   avss sg13_hv_nmos w=2u   l=0.5u ng=1  $ a few ns into Coff and the shifter

* source
xmp_src   n_src  vbp_pump avdd   avdd sg13_hv_pmos w=7.2u l=140u ng=1  $ W*L 1008 um2 for flicker, gm/Id near 7
xmp_srcc  src    vcp_pump n_src  avdd sg13_hv_pmos w=4u   l=10u  ng=1  $ cascode, matches the reference

* sink
xmn_snkc  snk    vcn_pump n_snk  avss sg13_hv_nmos w=2u   l=10u  ng=1  $ cascode, matches the reference
xmn_snk   n_snk  vbn_pump avss   avss sg13_hv_nmos w=4u   l=250u ng=1  $ W*L 1000 um2 for flicker, gm/Id near 7

* steering, osc_hv high sinks from vg and sources into vcm
xmp_sw_vg vg     osc_hv   src    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1  $ small for low injection at vg
xmp_sw_cm vcm    osc_b    src    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1  $ matches the vg switch
xmn_sw_vg vg     osc_hv   snk    avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ small for low injection at vg
xmn_sw_cm vcm    osc_b    snk    avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ matches the vg switch

.ends
