* Hysteresis comparator: PMOS pair into a cross-coupled NMOS load, second stage, inverter

.subckt comparator avdd avss vin vref ibias rst out

* bias diode and tail
xmp_bias  ibias  ibias avdd   avdd sg13_hv_pmos w=2u  l=8u   ng=1  $ 1 uA pulled out of ibias
xmp_tail  tail   ibias avdd   avdd sg13_hv_pmos w=8u  l=8u   ng=4  $ 4 units, 4 uA, long for low noise

* input pair
xmp_inp   na     vin   tail   avdd sg13_hv_pmos w=80u l=2u   ng=8  $ weak inversion keeps h steady over process
xmp_inm   nb     vref  tail   avdd sg13_hv_pmos w=80u l=2u   ng=8  $ weak inversion keeps h steady over process

* diode loads and cross-coupled pair
xmn_da    na     na    avss   avss sg13_hv_nmos w=4u  l=8u   ng=2  $ long, low gm against the pair
xmn_db    nb     nb    avss   avss sg13_hv_nmos w=4u  l=8u   ng=2  $ long, low gm against the pair
xmn_xa    na     nb    avss   avss sg13_hv_nmos w=8u  l=8u   ng=4  $ twice the diode, sets h to about 50 mV
xmn_xb    nb     na    avss   avss sg13_hv_nmos w=8u  l=8u   ng=4  $ twice the diode, sets h to about 50 mV

* The 0.25 pF across the latch slows the decision to about 0.6 us, which narrows
* the noise bandwidth. The delay is the same on every crossing and cancels in the ratio.
xc_lim    na     nb    cap_cmim w=13u l=13u

* second stage, low when vin is above the band
xmn_sa    nc     na    avss   avss sg13_hv_nmos w=2u  l=8u   ng=1  $ half the diode current
xmn_sb    o2     nb    avss   avss sg13_hv_nmos w=2u  l=8u   ng=1  $ half the diode current
xmp_ma    nc     nc    avdd   avdd sg13_hv_pmos w=2u  l=2u   ng=1  $ mirror, speed over accuracy
xmp_mb    o2     nc    avdd   avdd sg13_hv_pmos w=2u  l=2u   ng=1  $ mirror, speed over accuracy

* reset
* Pulling na low as well as o2 leaves the latch in the vin-high state, so a
* release with vin inside the band keeps out high. Neither switch needs bias.
xmn_rsta  na     rst   avss   avss sg13_hv_nmos w=1u  l=0.5u ng=1  $ overrides the 8 uA tail
xmn_rsto  o2     rst   avss   avss sg13_hv_nmos w=1u  l=0.5u ng=1  $ overrides the second stage

* output inverter
xmp_out   out    o2    avdd   avdd sg13_hv_pmos w=2u  l=0.5u ng=1  $ drives the charge pump NOR
xmn_out   out    o2    avss   avss sg13_hv_nmos w=1u  l=0.5u ng=1  $ drives the charge pump NOR

.ends
