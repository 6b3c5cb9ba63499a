* iref clamp: run low sinks iref into avss, which leaves every mirror of the bias block off
.subckt iref_clamp avdd avss run iref

* run inverted on avdd
xn_stop stop run avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1
xp_stop stop run avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

* clamp
* iref keeps flowing from its source, so the clamp takes it with a few mV across, far below the
* threshold of the mirror devices on that node.
xn_clamp iref stop avss avss sg13_hv_nmos w=2u l=0.5u ng=1   ; about 2 mV at 1 uA, ss_cold
.ends iref_clamp
