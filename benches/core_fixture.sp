* Core fixture shared by the core-level benches: supplies, references, bias and switch drivers

* SUPPLIES, REFERENCES AND BIAS
VDDA vdda 0 {vdd}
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
IREF vdda iref 5u
RIREF vdda iref 20meg
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias

* SWITCH LINE DRIVERS
* Bench drivers at VDDA level with 3 ns edges; the vector files keep the break-before-make order.
.model line_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n)
.model line_invert d_inverter(rise_delay=1p fall_delay=1p)
AIAZO d_azo d_azob line_invert
ADAZO [d_azo d_azob] [azo_s azob_s] line_drive
RAZO azo_s azo 100
RAZOB azob_s azob 100
AIAZX d_azx d_azxb line_invert
ADAZX [d_azx d_azxb] [azx_s azxb_s] line_drive
RAZX azx_s azx 100
RAZXB azxb_s azxb 100
AIAZV d_azv d_azvb line_invert
ADAZV [d_azv d_azvb] [azv_s azvb_s] line_drive
RAZV azv_s azv 100
RAZVB azvb_s azvb 100
AICLR d_clr d_clrb line_invert
ADCLR [d_clr d_clrb] [clr_s clrb_s] line_drive
RCLR clr_s clr 100
RCLRB clrb_s clrb 100
AISA d_sa d_sab line_invert
ADSA [d_sa d_sab] [sa_s sab_s] line_drive
RSA sa_s sa 100
RSAB sab_s sab 100
AISB d_sb d_sbb line_invert
ADSB [d_sb d_sbb] [sb_s sbb_s] line_drive
RSB sb_s sb 100
RSBB sbb_s sbb 100
AISO d_so d_sob line_invert
ADSO [d_so d_sob] [so_s sob_s] line_drive
RSO so_s so 100
RSOB sob_s sob 100
AIFA d_fa d_fab line_invert
ADFA [d_fa d_fab] [fa_s fab_s] line_drive
RFA fa_s fa 100
RFAB fab_s fab 100
AIFAV d_fav d_favb line_invert
ADFAV [d_fav d_favb] [fav_s favb_s] line_drive
RFAV fav_s fav 100
RFAVB favb_s favb 100
AIFBX d_fbx d_fbxb line_invert
ADFBX [d_fbx d_fbxb] [fbx_s fbxb_s] line_drive
RFBX fbx_s fbx 100
RFBXB fbxb_s fbxb 100
AIFBV d_fbv d_fbvb line_invert
ADFBV [d_fbv d_fbvb] [fbv_s fbvb_s] line_drive
RFBV fbv_s fbv 100
RFBVB fbvb_s fbvb 100
AIFBO d_fbo d_fbob line_invert
ADFBO [d_fbo d_fbob] [fbo_s fbob_s] line_drive
RFBO fbo_s fbo 100
RFBOB fbob_s fbob 100
AIDP d_dp d_dpb line_invert
ADDP [d_dp d_dpb] [dp_s dpb_s] line_drive
RDP dp_s dp 100
RDPB dpb_s dpb 100
AIDZ d_dz d_dzb line_invert
ADDZ [d_dz d_dzb] [dz_s dzb_s] line_drive
RDZ dz_s dz 100
RDZB dzb_s dzb 100
AIDN d_dn d_dnb line_invert
ADDN [d_dn d_dnb] [dn_s dnb_s] line_drive
RDN dn_s dn 100
RDNB dnb_s dnb 100
AIVPC d_vpc d_vpcb line_invert
ADVPC [d_vpc d_vpcb] [vpc_s vpcb_s] line_drive
RVPC vpc_s vpc 100
RVPCB vpcb_s vpcb 100
AIVPD d_vpd d_vpdb line_invert
ADVPD [d_vpd d_vpdb] [vpd_s vpdb_s] line_drive
RVPD vpd_s vpd 100
RVPDB vpdb_s vpdb 100

* INTEGRATOR
XCORE col out vcm vcmd vrefp vrefn azo azob azx azxb azv azvb clr clrb sa sab sb sbb so sob fa fab
+ fav favb fbx fbxb fbv fbvb fbo fbob dp dpb dz dzb dn dnb vpc vpcb vpd vpdb vbp vbpc vbnc vbn vdda 0
+ misca_core
XPOUT out 0 cparasitic c=20f
