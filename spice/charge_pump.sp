* Charge pump: osc_hv driver and the steered 55 nA source and sink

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
xmp_src   n_src  vbp_pump avdd   avdd sg13_hv_pmos w=5.28u l=210u ng=1 $ 1.1x its 50 nA reference for 55 nA with Cs, W*L 1109 um2 for flicker
xmp_srcc  src    vcp_pump n_src  avdd sg13_hv_pmos w=4u   l=10u  ng=1  $ cascode
xc_src    avdd   n_src    avdd   avdd sg13_hv_pmos w=20u  l=10u  ng=1  $ about 1 pF, see below

* sink
xmn_snkc  snk    vcn_pump n_snk  avss sg13_hv_nmos w=2u   l=10u  ng=1  $ cascode
xc_snk    avss   n_snk    avss   avss sg13_hv_nmos w=20u  l=10u  ng=1  $ about 1 pF, see below
xmn_snk   n_snk  vbn_pump avss   avss sg13_hv_nmos w=2.86u l=385u ng=1 $ 1.1x its 50 nA reference for 55 nA with Cs, W*L 1101 um2 for flicker

* The nodes between the long devices and their cascodes float while the pump gates are still
* at their rails at start-up. When the 1000 um2 channel then forms, its quasi-static drain
* charge of about 0.5 pC is drawn from that node. On a few fF of junction it went 1.7 V below
* ground and the transient stopped, so each node carries about 1 pF.

* steering, osc_hv high sinks from vg and sources into vcm
xmp_sw_vg vg     osc_hv   src    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1  $ small for low injection at vg
xmp_sw_cm vcm    osc_b    src    avdd sg13_hv_pmos w=0.5u l=0.5u ng=1  $ matches the vg switch
xmn_sw_vg vg     osc_hv   snk    avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ small for low injection at vg
xmn_sw_cm vcm    osc_b    snk    avss sg13_hv_nmos w=0.5u l=0.5u ng=1  $ matches the vg switch

.ends
