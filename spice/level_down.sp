* avdd to dvdd level shifter for osc, two inverters on dvdd
.subckt level_down dvdd avss in out

* input inverter, thick gates take the full avdd swing
xn_1 mid in avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1       ; unit inverter
xp_1 mid in dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1

* output inverter
xn_2 out mid avss avss sg13_hv_nmos w=1u l=0.45u ng=1        ; twice the unit for the 10 fF input it drives
xp_2 out mid dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1
.ends level_down
