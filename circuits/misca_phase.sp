.subckt misca_phase_line EN DTB OUT OUTB VDDD VSSD
* A newly enabled line waits for DTB to rise at the end of the dead time, while a line that
* stays enabled holds itself through OUT. EN comes straight from the sequencer, which must
* change it no earlier than 1 ns after a CLK edge: an EN that rose before DTB fell would close
* its switch with no dead time.
X1 OUTB DTB OUT EN VDDD VSSD sg13g2_o21ai_1  ; unit drive is enough for one up-shifter input
X2 OUT OUTB VDDD VSSD sg13g2_inv_1           ; unit drive, one up-shifter input and the hold feedback
.ends misca_phase_line

.subckt misca_phase_fast EN ST OUT OUTB VDDD VSSD
* A strobe rises with its enable after the CLK edge and falls with ST, well inside its phase.
* The comparator's reset kicks OUT, and at the phase end that kick would be sampled by the
* switches that open there.
* The enable of a strobe that ends at an edge falls only after ST has risen again there. X1
* keeps the enable of the previous phase while ST is high, so only an enable that rises after
* the edge strobes. Without it the late fall let a 1.2 ns runt through, which reached 2.7 V at
* the comparator's clock at ff_hot.
X1 PREV EN ST VDDD VDDD VSSD sg13g2_dllrq_1  ; transparent while ST is low, closed 0.2 ns after the edge
X2 OUTB PREV EN ST VDDD VSSD sg13g2_nand3b_1 ; unit drive, one up-shifter input
X3 OUT OUTB VDDD VSSD sg13g2_inv_1           ; unit drive, one up-shifter input
.ends misca_phase_fast

.subckt misca_phase CLK AZO_EN AZX_EN AZV_EN CLR_EN SA_EN SB_EN FA_EN FBX_EN FBV_EN FBO_EN DP_EN
+ DZ_EN DN_EN VPC_EN VPD_EN HCOL_EN HREF_EN CKH_EN CKL_EN SO_EN FAV_EN AZO AZOB AZX AZXB AZV AZVB
+ CLR CLRB SA SAB SB SBB FA FAB FBX FBXB FBV FBVB FBO FBOB DP DPB DZ DZB DN DNB VPC VPCB VPD VPDB
+ HCOL HCOLB HREF HREFB CKH CKHB CKL CKLB SO SOB FAV FAVB VDDD VSSD

* CLOCK BUFFERS
XC1 CLKN CLK VDDD VSSD sg13g2_inv_2          ; light load on the CLK pin
XC2 CLKA CLKN VDDD VSSD sg13g2_inv_4         ; sharp timer clock into the XORs and the RC drivers

* DEAD-TIME TIMER
XT1 RCIN CLKA VDDD VSSD sg13g2_inv_1         ; its output resistance is small against XR1
XR1 RCIN RC VSSD rppd w=0.5u l=40u           ; 21 kOhm, with XC5 a 12 ns RC for 8 ns of dead time at ff_hot
XC5 RC VSSD cap_cmim w=20u l=20u             ; 0.6 pF, large against the gate load on RC
XT2 CLKD0 RC VDDD VSSD sg13g2_inv_1          ; unit input load on the RC node
XT2A CLKD1 CLKD0 VDDD VSSD sg13g2_inv_1      ; with XT2B, squares up the slow ramp that XT2 makes of RC,
XT2B CLKD CLKD1 VDDD VSSD sg13g2_inv_1       ; so the XOR switches at once (doc/design_notes.rst, Run time)
XT3 DT CLKA CLKD VDDD VSSD sg13g2_xor2_1     ; DT is high from a CLK edge until CLKD follows
XT4 DTB DT VDDD VSSD sg13g2_inv_4            ; 19 o21ai inputs, about 55 fF

* STROBE TIMER
XS1 SRCIN CLKA VDDD VSSD sg13g2_inv_1        ; its output resistance is small against XR2
XR2 SRCIN SRC VSSD rppd w=0.5u l=200u        ; 105 kOhm, with XC7 about 70 ns to the inverter threshold
XC7 SRC VSSD cap_cmim w=25.8u l=25.8u        ; 1 pF
XS2 CLKS0 SRC VDDD VSSD sg13g2_inv_1         ; unit input load on the RC node
XS2A CLKS1 CLKS0 VDDD VSSD sg13g2_inv_1      ; with XS2B, squares up the slow ramp that XS2 makes of SRC,
XS2B CLKS CLKS1 VDDD VSSD sg13g2_inv_1       ; so ST, and the strobes and comparator resets behind it, fall at once
XS3 ST CLKA CLKS VDDD VSSD sg13g2_xor2_1     ; ST is high from a CLK edge until CLKS follows

* SWITCH LINES
XLAZO AZO_EN DTB AZO AZOB VDDD VSSD misca_phase_line
XLAZX AZX_EN DTB AZX AZXB VDDD VSSD misca_phase_line
XLAZV AZV_EN DTB AZV AZVB VDDD VSSD misca_phase_line
XLCLR CLR_EN DTB CLR CLRB VDDD VSSD misca_phase_line
XLSA SA_EN DTB SA SAB VDDD VSSD misca_phase_line
XLSB SB_EN DTB SB SBB VDDD VSSD misca_phase_line
XLSO SO_EN DTB SO SOB VDDD VSSD misca_phase_line
XLFA FA_EN DTB FA FAB VDDD VSSD misca_phase_line
XLFAV FAV_EN DTB FAV FAVB VDDD VSSD misca_phase_line
XLFBX FBX_EN DTB FBX FBXB VDDD VSSD misca_phase_line
XLFBV FBV_EN DTB FBV FBVB VDDD VSSD misca_phase_line
XLFBO FBO_EN DTB FBO FBOB VDDD VSSD misca_phase_line
XLDP DP_EN DTB DP DPB VDDD VSSD misca_phase_line
XLDZ DZ_EN DTB DZ DZB VDDD VSSD misca_phase_line
XLDN DN_EN DTB DN DNB VDDD VSSD misca_phase_line
XLVPC VPC_EN DTB VPC VPCB VDDD VSSD misca_phase_line
XLVPD VPD_EN DTB VPD VPDB VDDD VSSD misca_phase_line
XLHCOL HCOL_EN DTB HCOL HCOLB VDDD VSSD misca_phase_line
XLHREF HREF_EN DTB HREF HREFB VDDD VSSD misca_phase_line

* COMPARATOR CLOCKS
XLCKH CKH_EN ST CKH CKHB VDDD VSSD misca_phase_fast
XLCKL CKL_EN ST CKL CKLB VDDD VSSD misca_phase_fast

.ends misca_phase
