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
ASEQ [d_clk d_rst_n d_start d_test d_fg1 d_fg0 d_cmph d_cmpl] [ d_azo_en d_azx_en d_azv_en d_clr_en
+ d_sa_en d_sb_en d_so_en d_fa_en d_fav_en d_fbx_en d_fbv_en d_fbo_en d_dp_en d_dz_en d_dn_en
+ d_vpc_en d_vpd_en d_hcol_en d_href_en d_ckh_en d_ckl_en d_tst d_rst d_tx d_sel d_gain16 d_valid
+ d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 ] sequencer
AOUT [ d_azo_en d_azx_en d_azv_en d_clr_en d_sa_en d_sb_en d_so_en d_fa_en d_fav_en d_fbx_en
+ d_fbv_en d_fbo_en d_dp_en d_dz_en d_dn_en d_vpc_en d_vpd_en d_hcol_en d_href_en d_ckh_en d_ckl_en
+ d_tst d_gain16 d_valid d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 ]
+ [ azo_en azx_en azv_en clr_en sa_en sb_en so_en fa_en fav_en fbx_en fbv_en fbo_en dp_en dz_en
+ dn_en vpc_en vpd_en hcol_en href_en ckh_en ckl_en tst gain16 valid code12 code11 code10 code9
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 ] to_volt

* COLUMN
XCOL col tin vcm vcmd vrefp vrefn vrefh vrefl iref clk azo_en azx_en azv_en clr_en sa_en sb_en fa_en
+ fbx_en fbv_en fbo_en dp_en dz_en dn_en vpc_en vpd_en hcol_en href_en ckh_en ckl_en so_en fav_en
+ tst cmph cmpl vdda vddd 0 0 misca_column
