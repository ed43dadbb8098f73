.subckt misca_bias IREF VBNL VBP VBPC VBNC VBN VDDA VSSA

* REFERENCE
XN0 IREF VBN VSSA VSSA sg13_hv_nmos w=1u l=6u ; 1/6: 5 uA diode at gm/Id 2.6, 1:4.5 to the OTA sinks
* IREF and VBN are one node. An always-on device joins them because it carries gate current only.
XN5 IREF VDDA VBN VSSA sg13_hv_nmos w=0.5u l=2u ; 0.5/2: link, no DC current

* TAIL BIAS
XN1 VBP VBN VSSA VSSA sg13_hv_nmos w=0.5u l=12u ; 0.5/12: 1.2 uA
XP1 VBP VBP VDDA VDDA sg13_hv_pmos w=1.8u l=1u ; 1.8/1: 1:25 to the OTA tail

* PMOS CASCODE BIAS
XN2 VBPC VBN VSSA VSSA sg13_hv_nmos w=0.5u l=12u ; 0.5/12: 1.2 uA
XP2 VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.6u l=10u ; 0.6/10: VSG 1.8 V leaves 0.64 V across the mirror PMOS at ss_cold

* NMOS CASCODE BIAS
XP3 VBNC VBP VDDA VDDA sg13_hv_pmos w=1.8u l=1u ; 1.8/1: 1.2 uA
XN3 VBNC VBNC VSSA VSSA sg13_hv_nmos w=0.5u l=18u ; 0.5/18: VGS 1.6 V puts the fold nodes 0.07 to 0.1 V above the sinks' vdsat

* COLUMN LOAD BIAS
XP4 VBNL VBP VDDA VDDA sg13_hv_pmos w=1.8u l=1u ; 1.8/1: 1.2 uA
XN4 VBNL VBNL VSSA VSSA sg13_hv_nmos w=1.8u l=8u ; 1.8/8: 1:6.7 to misca_load for 8 uA
* The mirror multiplies the noise of XP4 and XN4 by 6.7 into COL, so VBNL is held down to about
* 300 kHz by the capacitor and the diode's 1/gm.
XCBL VBNL VSSA cap_cmim w=36u l=36u ; 2 pF
.ends misca_bias
