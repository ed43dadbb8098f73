.subckt misca_core COL OUT VCM VCMD VREFP VREFN
+ AZO AZOB AZX AZXB AZV AZVB CLR CLRB SA SAB SB SBB SO SOB FA FAB FAV FAVB
+ FBX FBXB FBV FBVB FBO FBOB DP DPB DZ DZB DN DNB VPC VPCB VPD VPDB
+ VBP VBPC VBNC VBN VDDA VSSA

* LEAF CELLS
XOTA vpi g OUT VBP VBPC VBNC VBN VDDA VSSA misca_ota
XCAPSW COL OUT g vpi VCM VCMD VREFP VREFN AZO AZOB AZX AZXB AZV AZVB CLR CLRB SA SAB SB SBB
+ SO SOB FA FAB FAV FAVB FBX FBXB FBV FBVB FBO FBOB DP DPB DZ DZB DN DNB VPC VPCB VPD VPDB
+ VDDA VSSA misca_capsw

* WIRES BETWEEN THE LEAVES (ESTIMATES)
XPOUT OUT VSSA cparasitic c=30f
XPG g VSSA cparasitic c=3f
XPVPI vpi VSSA cparasitic c=2f
.ends misca_core
