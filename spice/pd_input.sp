* pd input on dvdd, inverted to run so that a level_up's fail-safe low is power-down
.subckt pd_input dvdd avss pd run
xn_run run pd avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1      ; unit inverter, pd is static
xp_run run pd dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1
.ends pd_input
