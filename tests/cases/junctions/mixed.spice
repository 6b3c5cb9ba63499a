* schematic and extracted devices, one with a drain area and no source area
.subckt cell a b c
xm1 a b c c sg13_hv_nmos w=2u l=0.5u ng=1
xm2 a b c c sg13_hv_pmos w=4e-06 l=5e-07 ng=2 ad=1.2p as=2.4p pd=5u ps=6u
xm3 a b c c sg13_hv_nmos w=2u l=0.5u ng=1 ad=1p
+ as=0
xc1 a c cap_cmim w=10u l=10u
.ends
