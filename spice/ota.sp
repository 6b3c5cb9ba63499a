* Integrator OTA: PMOS-input folded cascode on sg13_hv devices
.subckt ota avdd avss inm inp out ibias

* bias input, 1 uA
xmb0 ibias ibias avdd avdd sg13_hv_pmos w=2u l=4u ng=1          ; 1 uA, density of the tail fingers

* tail and input pair
xmt tail ibias avdd avdd sg13_hv_pmos w=84u l=4u ng=10          ; 40 uA, 10.5% over ten xmb0 fingers for their narrow-width shift
xm1 fold_m inm tail tail sg13_hv_pmos w=1200u l=0.5u ng=48      ; near weak inversion for 0.40 mS at ff_hot
xm2 fold_p inp tail tail sg13_hv_pmos w=1200u l=0.5u ng=48      ; short L is fine, the ratio removes offset and flicker

* folding sinks and NMOS cascodes
xm3 fold_m vbn avss avss sg13_hv_nmos w=120u l=4u ng=15         ; 22.5 uA, 15x xmnr, leaves 2.5 uA a folding branch
xm4 fold_p vbn avss avss sg13_hv_nmos w=120u l=4u ng=15
xm5 out vcn fold_m avss sg13_hv_nmos w=40u l=1u ng=5            ; 2.5 uA in weak inversion, low Vdsat for the low swing
xm6 mir vcn fold_p avss sg13_hv_nmos w=40u l=1u ng=5

* PMOS cascode mirror, high-swing connection
xm7 top_m mir avdd avdd sg13_hv_pmos w=20u l=2u ng=2            ; 2.5 uA, low gm keeps its noise small
xm8 top_p mir avdd avdd sg13_hv_pmos w=20u l=2u ng=2
xm9 out vcp top_m avdd sg13_hv_pmos w=20u l=2u ng=2             ; same density as xmcp1
xm10 mir vcp top_p avdd sg13_hv_pmos w=20u l=2u ng=2

* sink reference
xmpa vbn ibias avdd avdd sg13_hv_pmos w=3u l=4u ng=1            ; 1.5 uA
xmnrc vbn vcn nrs avss sg13_hv_nmos w=16u l=1u ng=2             ; two xm5 fingers
xmnr nrs vbn avss avss sg13_hv_nmos w=8u l=4u ng=1              ; one xm3 finger, same Vds

* NMOS cascode gate
xmpb vcn ibias avdd avdd sg13_hv_pmos w=2u l=4u ng=1            ; 1 uA
xmcn1 vcn vcn cn avss sg13_hv_nmos w=16u l=1u ng=2              ; two xm5 fingers
xmcn2 cn vcn avss avss sg13_hv_nmos w=0.5u l=4u ng=1            ; triode, drops the 0.29 V that the sinks get

* PMOS cascode gate
xmnc1 ncp vbn avss avss sg13_hv_nmos w=8u l=4u ng=1             ; 1.5 uA copy of the sink reference
xmnc2 vcp vcn ncp avss sg13_hv_nmos w=16u l=1u ng=2
xmcp1 vcp vcp cp avdd sg13_hv_pmos w=8u l=2u ng=1               ; density of xm9
xmcp2 cp vcp avdd avdd sg13_hv_pmos w=0.9u l=4u ng=1            ; triode, gives xm7 and xm8 about 0.4 V
.ends ota
