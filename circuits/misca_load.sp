.subckt misca_load COL VBNL VSSA
XM1 COL VBNL VSSA VSSA sg13_hv_nmos w=12u l=8u ; 12/8: 8 uA at an overdrive near 0.3 V, so its gm and noise current are a quarter of a weak-inversion sink
.ends misca_load
