.subckt misca_ota VPI G OUT VBP VBPC VBNC VBN VDDA VSSA

* INPUT PAIR
XMT tail VBP VDDA VDDA sg13_hv_pmos w=48u l=1u ng=4 ; 48/1: 30 uA tail, vdsat 0.16 V in 0.75 V of headroom at ss_cold
XM1 fold_o G tail tail sg13_hv_pmos w=100u l=0.6u ng=10 ; 100/0.6: gm 252 uS at 15 uA, gm/Id 17, short gate keeps G near 0.14 pF
XM2 fold_m VPI tail tail sg13_hv_pmos w=100u l=0.6u ng=10 ; 100/0.6: matches XM1

* FOLDING SINKS
XM3 fold_m VBN VSSA VSSA sg13_hv_nmos w=4.2u l=6u ; 4.2/6: 22.5 uA at gm/Id 2.6 (2.8 at ss_cold), 4.5 times XN0 of misca_bias
XM4 fold_o VBN VSSA VSSA sg13_hv_nmos w=4.2u l=6u ; 4.2/6: matches XM3

* NMOS CASCODES
XM5 mir VBNC fold_m VSSA sg13_hv_nmos w=10u l=1.5u ng=2 ; 10/1.5: gm 84 uS at 7.6 uA, fold pole well above the crossover
XM6 OUT VBNC fold_o VSSA sg13_hv_nmos w=10u l=1.5u ng=2 ; 10/1.5: matches XM5

* PMOS CASCODE MIRROR
XM7 top_m mir VDDA VDDA sg13_hv_pmos w=1u l=1u ; 1/1: gm 21 uS at 7.6 uA, gm/Id 2.8, small gate keeps the mirror pole far above the crossover
XM8 top_o mir VDDA VDDA sg13_hv_pmos w=1u l=1u ; 1/1: matches XM7
XM9 mir VBPC top_m VDDA sg13_hv_pmos w=16u l=1u ng=2 ; 16/1: vdsat 0.16 V keeps OUT linear to 2.2 V at ss_cold
XM10 OUT VBPC top_o VDDA sg13_hv_pmos w=16u l=1u ng=2 ; 16/1: matches XM9

* OUTPUT CAPACITOR
* Holds the light loops (DEC, INT phase A) near 30 MHz. In DEC the CLR gate in series with the CAZ
* chain adds a pole of its own at ss_cold, so a smaller capacitor costs margin there.
XCC OUT VSSA cap_cmim w=23u l=23u ; 0.8 pF
.ends misca_ota
