.subckt misca_capsw COL OUT G VPI VCM VCMD VREFP VREFN
+ AZO AZOB AZX AZXB AZV AZVB CLR CLRB SA SAB SB SBB SO SOB FA FAB FAV FAVB
+ FBX FBXB FBV FBVB FBO FBOB DP DPB DZ DZB DN DNB VPC VPCB VPD VPDB VDDA VSSA

* CAPACITORS
* Each 1 pF unit is two 0.5 pF halves (18.2 um square at 1.5 fF/um2), placed common-centroid.
XCAZ1 G x cap_cmim w=18.2u l=18.2u
XCAZ2 G x cap_cmim w=18.2u l=18.2u
XCS1 cs_top VCM cap_cmim w=18.2u l=18.2u
XCS2 cs_top VCM cap_cmim w=18.2u l=18.2u
XCFA1 cfa_top cfa_bot cap_cmim w=18.2u l=18.2u
XCFA2 cfa_top cfa_bot cap_cmim w=18.2u l=18.2u
XCFB1 cfb_top cfb_bot cap_cmim w=18.2u l=18.2u
XCFB2 cfb_top cfb_bot cap_cmim w=18.2u l=18.2u

* AUTO-ZERO AND LOOP CLOSURE
XSAZO OUT G AZO AZOB VDDA VSSA misca_capsw_swd
XSAZX x COL AZX AZXB VDDA VSSA misca_capsw_swd
XSAZV x VCM AZV AZVB VDDA VSSA misca_capsw_swd
XSCLR x OUT CLR CLRB VDDA VSSA misca_capsw_swd

* SAMPLING CAPACITOR
XSSA cs_top COL SA SAB VDDA VSSA misca_capsw_swd
XSSB cs_top x SB SBB VDDA VSSA misca_capsw_swd
* CS loads OUT during AZC; its charge is not used afterwards, so a plain gate will do
XSSO cs_top OUT SO SOB VDDA VSSA misca_capsw_sw

* FEEDBACK CAPACITOR A
XSFAT cfa_top x FA FAB VDDA VSSA misca_capsw_swd
XSFAB cfa_bot OUT FA FAB VDDA VSSA misca_capsw_sw
* Cleared with both plates on VCM in DEC. Injection on the bottom plate moves no charge on
* the top plate, which is isolated, so only the top gate carries dummies.
XSFVT cfa_top VCM FAV FAVB VDDA VSSA misca_capsw_swd
XSFVB cfa_bot VCM FAV FAVB VDDA VSSA misca_capsw_sw

* FEEDBACK CAPACITOR B
XSFBX cfb_top x FBX FBXB VDDA VSSA misca_capsw_swdw
XSFBV cfb_top VCM FBV FBVB VDDA VSSA misca_capsw_swdw
XSFBO cfb_bot OUT FBO FBOB VDDA VSSA misca_capsw_sww

* DAC
XSDP cfb_bot VREFP DP DPB VDDA VSSA misca_capsw_sww
XSDZ cfb_bot VCM DZ DZB VDDA VSSA misca_capsw_sww
XSDN cfb_bot VREFN DN DNB VDDA VSSA misca_capsw_sww

* OTA REFERENCE
XSVPC VPI VCM VPC VPCB VDDA VSSA misca_capsw_sw
XSVPD VPI VCMD VPD VPDB VDDA VSSA misca_capsw_sw

.ends misca_capsw

* Plain transmission gate: 0.6/0.45 keeps Ron under 16 kOhm (1 pF, 16 ns) at ss_cold and 1.9 V
.subckt misca_capsw_sw A B ON ONB VDDA VSSA
XN A ON B VSSA sg13_hv_nmos w=0.6u l=0.45u
XP A ONB B VDDA sg13_hv_pmos w=0.6u l=0.45u
.ends misca_capsw_sw

* Charge-matched gate with half-size dummies on both sides, for the nodes that integrate injection
.subckt misca_capsw_swd A B ON ONB VDDA VSSA
XN A ON B VSSA sg13_hv_nmos w=0.6u l=0.45u
XP A ONB B VDDA sg13_hv_pmos w=0.6u l=0.45u
XDNA A ONB A VSSA sg13_hv_nmos w=0.3u l=0.45u
XDPA A ON A VDDA sg13_hv_pmos w=0.3u l=0.45u
XDNB B ONB B VSSA sg13_hv_nmos w=0.3u l=0.45u
XDPB B ON B VDDA sg13_hv_pmos w=0.3u l=0.45u
.ends misca_capsw_swd

* Wide gate for the CFB bottom plate: 2/0.45 keeps the DAC charging of CFB near 10 ns at ss_cold
.subckt misca_capsw_sww A B ON ONB VDDA VSSA
XN A ON B VSSA sg13_hv_nmos w=2u l=0.45u
XP A ONB B VDDA sg13_hv_pmos w=2u l=0.45u
.ends misca_capsw_sww

* Wide charge-matched gate for the CFB top plate, in series with the DAC gate in amplify
.subckt misca_capsw_swdw A B ON ONB VDDA VSSA
XN A ON B VSSA sg13_hv_nmos w=1.5u l=0.45u
XP A ONB B VDDA sg13_hv_pmos w=1.5u l=0.45u
XDNA A ONB A VSSA sg13_hv_nmos w=0.75u l=0.45u
XDPA A ON A VDDA sg13_hv_pmos w=0.75u l=0.45u
XDNB B ONB B VSSA sg13_hv_nmos w=0.75u l=0.45u
XDPB B ON B VDDA sg13_hv_pmos w=0.75u l=0.45u
.ends misca_capsw_swdw
