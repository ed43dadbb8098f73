* The cells of bench core_settle
* misca_ota, extracted by Magic
.subckt misca_ota VPI G OUT VBP VBPC VBNC VBN VDDA VSSA
X0 fold_o G tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
.ends misca_ota
* misca_capsw, extracted by Magic
.subckt misca_capsw COL OUT G VPI VCM VDDA VSSA
X0 G x cap_cmim w=18.2u l=18.2u
.ends misca_capsw
* misca_bias
.subckt misca_bias IREF VBNL VBP VBPC VBNC VBN VDDA VSSA
* SWITCHES
XMN1 VBN VBN VSSA VSSA sg13_hv_nmos w=2u l=2u
.ends misca_bias
