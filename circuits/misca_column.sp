.subckt misca_column COL TIN VCM VCMD VREFP VREFN VREFH VREFL IREF CLK AZO_EN AZX_EN AZV_EN CLR_EN
+ SA_EN SB_EN FA_EN FBX_EN FBV_EN FBO_EN DP_EN DZ_EN DN_EN VPC_EN VPD_EN HCOL_EN HREF_EN CKH_EN
+ CKL_EN SO_EN FAV_EN TST CMPH CMPL VDDA VDDD VSSA VSSD

* BIAS AND COLUMN LOAD
XBIAS IREF vbnl vbp vbpc vbnc vbn VDDA VSSA misca_bias
XLOAD COL vbnl VSSA misca_load

* TEST INPUT
XTSTI tstb TST VDDD VSSD sg13g2_inv_1
XLSTST TST tstb test testb VDDD VDDA VSSA misca_lsup
XTSW TIN COL test testb VDDA VSSA misca_testsw

* PHASES
XPHASE CLK AZO_EN AZX_EN AZV_EN CLR_EN SA_EN SB_EN FA_EN FBX_EN FBV_EN FBO_EN DP_EN DZ_EN DN_EN
+ VPC_EN VPD_EN HCOL_EN HREF_EN CKH_EN CKL_EN SO_EN FAV_EN p_azo p_azob p_azx p_azxb p_azv p_azvb
+ p_clr p_clrb p_sa p_sab p_sb p_sbb p_fa p_fab p_fbx p_fbxb p_fbv p_fbvb p_fbo p_fbob p_dp p_dpb
+ p_dz p_dzb p_dn p_dnb p_vpc p_vpcb p_vpd p_vpdb p_hcol p_hcolb p_href p_hrefb p_ckh p_ckhb p_ckl
+ p_cklb p_so p_sob p_fav p_favb VDDD VSSD misca_phase
XLSAZO p_azo p_azob azo azob VDDD VDDA VSSA misca_lsup
XLSAZX p_azx p_azxb azx azxb VDDD VDDA VSSA misca_lsup
XLSAZV p_azv p_azvb azv azvb VDDD VDDA VSSA misca_lsup
XLSCLR p_clr p_clrb clr clrb VDDD VDDA VSSA misca_lsup
XLSSA p_sa p_sab sa sab VDDD VDDA VSSA misca_lsup
XLSSB p_sb p_sbb sb sbb VDDD VDDA VSSA misca_lsup
XLSSO p_so p_sob so sob VDDD VDDA VSSA misca_lsup
XLSFA p_fa p_fab fa fab VDDD VDDA VSSA misca_lsup
XLSFAV p_fav p_favb fav favb VDDD VDDA VSSA misca_lsup
XLSFBX p_fbx p_fbxb fbx fbxb VDDD VDDA VSSA misca_lsup
XLSFBV p_fbv p_fbvb fbv fbvb VDDD VDDA VSSA misca_lsup
XLSFBO p_fbo p_fbob fbo fbob VDDD VDDA VSSA misca_lsup
XLSDP p_dp p_dpb dp dpb VDDD VDDA VSSA misca_lsup
XLSDZ p_dz p_dzb dz dzb VDDD VDDA VSSA misca_lsup
XLSDN p_dn p_dnb dn dnb VDDD VDDA VSSA misca_lsup
XLSVPC p_vpc p_vpcb vpc vpcb VDDD VDDA VSSA misca_lsup
XLSVPD p_vpd p_vpdb vpd vpdb VDDD VDDA VSSA misca_lsup
XLSHCOL p_hcol p_hcolb hcol hcolb VDDD VDDA VSSA misca_lsup
XLSHREF p_href p_hrefb href hrefb VDDD VDDA VSSA misca_lsup
XLSCKH p_ckh p_ckhb ckh ckhb VDDD VDDA VSSA misca_lsup
XLSCKL p_ckl p_cklb ckl cklb VDDD VDDA VSSA misca_lsup

* INTEGRATOR
XCORE COL OUT VCM VCMD VREFP VREFN azo azob azx azxb azv azvb clr clrb sa sab sb sbb so sob fa
+ fab fav favb fbx fbxb fbv fbvb fbo fbob dp dpb dz dzb dn dnb vpc vpcb vpd vpdb vbp vbpc vbnc vbn
+ VDDA VSSA misca_core

* COMPARATOR H INPUT
* break-before-make pair: COL for the gain decision, VREFH for the cyclic steps
XHCN hin hcol COL VSSA sg13_hv_nmos w=0.6u l=0.45u
XHCP hin hcolb COL VDDA sg13_hv_pmos w=0.6u l=0.45u
XHRN hin href VREFH VSSA sg13_hv_nmos w=0.6u l=0.45u
XHRP hin hrefb VREFH VDDA sg13_hv_pmos w=0.6u l=0.45u

* COMPARATORS
XCMPH OUT hin ckh qh qhb VDDA VSSA misca_cmp
XCMPL OUT VREFL ckl ql qlb VDDA VSSA misca_cmp
XLDH qhb CMPH VDDD VSSA misca_lsdn
XLDL qlb CMPL VDDD VSSA misca_lsdn

* WIRE LOADS (ESTIMATES)
XPCOL COL VSSA cparasitic c=20f
XPHIN hin VSSA cparasitic c=6f
XPOUT OUT VSSA cparasitic c=20f
XPCMPH CMPH VSSD cparasitic c=5f
XPCMPL CMPL VSSD cparasitic c=5f
.ends misca_column
