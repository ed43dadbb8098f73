* Column fixture: supplies, references, bench pixel, sequencer through d_cosim, and the column

* SUPPLIES
* Supplies ramp up in 100 ns and the run starts from zero (uic): the column is full of
* latches, whose operating point does not converge.
VDDAS vdda_s 0 PWL(0 0 100n {vdd})
RDDA vdda_s vdda 0.5
CDDA vdda 0 1n
VDDDS vddd_s 0 PWL(0 0 100n {vddd})
RDDD vddd_s vddd 0.5
CDDD vddd 0 1n
VRAIL rail 0 {3.6 + 0}
VRST vrd 0 {2.5 + 0}

* REFERENCES
VCMS vcm_s 0 1.5
RCM vcm_s vcm 50
CCM vcm 0 100p
VCMDS vcmd_s 0 1.465
RCMD vcmd_s vcmd 50
CCMD vcmd 0 100p
VRPS vrefp_s 0 1.91066
RRP vrefp_s vrefp 50
CRP vrefp 0 100p
VRNS vrefn_s 0 1.08934
RRN vrefn_s vrefn 50
CRN vrefn 0 100p
VRHS vrefh_s 0 1.6
RRH vrefh_s vrefh 50
CRH vrefh 0 100p
VRLS vrefl_s 0 1.4
RRL vrefl_s vrefl 50
CRL vrefl 0 100p
VTINS tin_s 0 1.5
RTIN tin_s tin 50
CTIN tin 0 100p
IREF vdda iref 5u
RIREF vdda iref 20meg

* CLOCK AND CONTROL
* 2 MHz with 1 ns edges through 50 Ohm; START is taken at the rising edge of 0.75 us, once the
* bias start-up has brought the load's bias line to its level.
VCLK clk_s 0 PULSE(0 {vddd} 0.25u 1n 1n 249n 500n)
RCLK clk_s clk 50
VRSTN rst_n 0 PWL(0 0 0.1u 0 0.101u {vddd})
VSTART start 0 PWL(0 0 0.5u 0 0.501u {vddd} 1.0u {vddd} 1.001u 0)
VTEST test 0 0
VFG1 fg1 0 0
VFG0 fg0 0 0

* PIXEL AND COLUMN LINE
* qsig is the charge that moves COL by about dcds through the follower gain of 0.85
XPIX top rstg txg selg vrd vdda fd 0 misca_pixel qsig={dcds * 33.2f / 0.85}
XLINE top col misca_colline
.model row_drive dac_bridge(out_low=0 out_high={3.6 + 0} out_undef=0 t_rise=5n t_fall=5n)
ARST [d_rst d_tx d_sel] [rstg_s txg_s selg_s] row_drive
RRSTG rstg_s rstg 500
RTXG txg_s txg 500
RSELG selg_s selg 500

* SEQUENCER
.model to_logic adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=100p fall_delay=100p)
.model to_volt dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=500p t_fall=500p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/misca_seq_cosim.vvp"] delay=1n
AIN [clk rst_n start test fg1 fg0 cmph cmpl] [d_clk d_rst_n d_start d_test d_fg1 d_fg0 d_cmph d_cmpl] to_logic
ASEQ [d_clk d_rst_n d_start d_test d_fg1 d_fg0 d_cmph d_cmpl] [ d_azo1 d_azo2 d_azx1 d_azx2 d_azv1
+ d_azv2 d_clr1 d_clr2 d_sa1 d_sa2 d_sb1 d_sb2 d_so1 d_so2 d_fa1 d_fa2 d_fav1 d_fav2 d_fbx1 d_fbx2
+ d_fbv1 d_fbv2 d_fbo1 d_fbo2 d_dp1 d_dp2 d_dz1 d_dz2 d_dn1 d_dn2 d_vpc1 d_vpc2 d_vpd1 d_vpd2
+ d_hcol1 d_hcol2 d_href1 d_href2 d_ckh1 d_ckh2 d_ckl1 d_ckl2 d_tst d_rst d_tx d_sel d_gain16
+ d_valid d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 ] sequencer
AOUT [ d_azo1 d_azo2 d_azx1 d_azx2 d_azv1 d_azv2 d_clr1 d_clr2 d_sa1 d_sa2 d_sb1 d_sb2 d_so1 d_so2
+ d_fa1 d_fa2 d_fav1 d_fav2 d_fbx1 d_fbx2 d_fbv1 d_fbv2 d_fbo1 d_fbo2 d_dp1 d_dp2 d_dz1 d_dz2
+ d_dn1 d_dn2 d_vpc1 d_vpc2 d_vpd1 d_vpd2 d_hcol1 d_hcol2 d_href1 d_href2 d_ckh1 d_ckh2 d_ckl1
+ d_ckl2 d_tst d_gain16 d_valid d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ [ azo1 azo2 azx1 azx2 azv1 azv2 clr1 clr2 sa1 sa2 sb1 sb2 so1 so2 fa1 fa2 fav1 fav2 fbx1 fbx2
+ fbv1 fbv2 fbo1 fbo2 dp1 dp2 dz1 dz2 dn1 dn2 vpc1 vpc2 vpd1 vpd2 hcol1 hcol2 href1 href2 ckh1
+ ckh2 ckl1 ckl2 tst gain16 valid code12 code11 code10 code9 code8 code7 code6 code5 code4 code3
+ code2 code1 code0 ] to_volt

* COLUMN
XCOL col tin vcm vcmd vrefp vrefn vrefh vrefl iref clk azo1 azo2 azx1 azx2 azv1 azv2 clr1 clr2 sa1
+ sa2 sb1 sb2 fa1 fa2 fbx1 fbx2 fbv1 fbv2 fbo1 fbo2 dp1 dp2 dz1 dz2 dn1 dn2 vpc1 vpc2 vpd1 vpd2
+ hcol1 hcol2 href1 href2 ckh1 ckh2 ckl1 ckl2 so1 so2 fav1 fav2 tst cmph cmpl vdda vddd 0 0
+ misca_column
