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

* START-UP
* From 1.2 uA the 2 pF take near 2 us to charge. For the first 0.5 us after power-up a copy of XP4
* and XN4 with eight times their width joins VBNL through XSW, at the same current density, so the
* line heads for its own level nine times faster. XSW opens first, while the copy still runs, so
* the copy's gate and channel charge stays on its own side. XS4 then stops the copy. A switch in
* the line's own diode moved tens of mV onto VBNL when it opened.
XP6 boost VBP VDDA VDDA sg13_hv_pmos w=14.4u l=1u ng=8 ; 8 x XP4
XN6 boost boost boost_s VSSA sg13_hv_nmos w=14.4u l=8u ng=8 ; 8 x XN4
XSW VBNL start boost VSSA sg13_hv_nmos w=1u l=0.45u ; 11 uA at near zero drop
XS4 boost_s start_late VSSA VSSA sg13_hv_nmos w=10u l=0.45u ; wide, so the copy is not degenerated

* START-UP TIMER
* A copy of XP2 charges 0.4 pF towards VDDA, and the boost ends when the first inverter turns,
* about 0.5 us after the bias current appears. The timer carries no current once it is at VDDA.
XP7 timer VBPC VDDA VDDA sg13_hv_pmos w=0.6u l=10u ; 1.2 uA, as XP2
XCT timer VSSA cap_cmim w=16.3u l=16.3u ; 0.4 pF
XI1 start timer VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
XI2 start timer VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u
XI3 start_n start VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
XI4 start_n start VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u
XI5 start_late start_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
XI6 start_late start_n VSSA VSSA sg13_hv_nmos w=0.6u l=0.45u
.ends misca_bias
