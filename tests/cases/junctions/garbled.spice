xm1 a b c c sg13_hv_nmos w=2u l=0.5u as=lots
