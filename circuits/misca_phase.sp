.subckt misca_phase_line EN1 EN2 SEL DTB OUT OUTB VDDD VSSD
* The enable can rise only after DTB has fallen, so a newly enabled line waits out the
* dead time, while a line that stays enabled holds itself through OUT.
* EN1 must be settled before the rising CLK edge. A line on in phase 2 whose EN1 rises only
* after the edge opens for the whole dead time.
X1 EN EN2 EN1 SEL VDDD VSSD sg13g2_mux2_1    ; EN1 while CLK is high, EN2 while it is low
X2 OUTB DTB OUT EN VDDD VSSD sg13g2_o21ai_1  ; unit drive is enough for one up-shifter input
X3 OUT OUTB VDDD VSSD sg13g2_inv_1           ; unit drive, one up-shifter input and the hold feedback
.ends misca_phase_line

.subckt misca_phase_fast EN1 EN2 SEL ST OUT OUTB VDDD VSSD
* A strobe rises at the CLK edge and falls with ST, well inside its phase. The comparator's reset
* kicks OUT, and at the phase end that kick would be sampled by the switches that open there.
X1 EN EN2 EN1 SEL VDDD VSSD sg13g2_mux2_1    ; same select path as the slow lines
X2 OUTB EN ST VDDD VSSD sg13g2_nand2_1       ; unit drive, one up-shifter input
X3 OUT OUTB VDDD VSSD sg13g2_inv_1           ; unit drive, one up-shifter input
.ends misca_phase_fast

.subckt misca_phase CLK AZO1 AZO2 AZX1 AZX2 AZV1 AZV2 CLR1 CLR2 SA1 SA2 SB1 SB2 FA1 FA2 FBX1
+ FBX2 FBV1 FBV2 FBO1 FBO2 DP1 DP2 DZ1 DZ2 DN1 DN2 VPC1 VPC2 VPD1 VPD2 HCOL1 HCOL2 HREF1 HREF2
+ CKH1 CKH2 CKL1 CKL2 SO1 SO2 FAV1 FAV2 AZO AZOB AZX AZXB AZV AZVB CLR CLRB SA SAB SB SBB FA FAB
+ FBX FBXB FBV FBVB FBO FBOB DP DPB DZ DZB DN DNB VPC VPCB VPD VPDB HCOL HCOLB HREF HREFB CKH CKHB
+ CKL CKLB SO SOB FAV FAVB VDDD VSSD

* CLOCK BUFFERS
* The mux select follows the timer clock through a delay cell, so DTB has fallen well before
* any enable can rise at a CLK edge. Two inverters alone left a race of tens of picoseconds,
* and the runt it let through onto SA stalled the column run at a level-shifter latch.
XC1 CLKN CLK VDDD VSSD sg13g2_inv_2          ; light load on the CLK pin
XC2 CLKA CLKN VDDD VSSD sg13g2_inv_4         ; sharp timer clock into the XOR and the RC driver
XC6 SELD CLKA VDDD VSSD sg13g2_dlygate4sd1_1 ; about 0.4 ns behind the timer clock
XC3 SELN SELD VDDD VSSD sg13g2_inv_2         ; taper towards XC4
XC4 SEL SELN VDDD VSSD sg13g2_inv_8          ; 21 mux selects, about 110 fF

* DEAD-TIME TIMER
XT1 RCIN CLKA VDDD VSSD sg13g2_inv_1         ; its output resistance is small against XR1
XR1 RCIN RC VSSD rppd w=0.5u l=40u           ; 21 kOhm, with XC5 a 12 ns RC for 8 ns of dead time at ff_hot
XC5 RC VSSD cap_cmim w=20u l=20u             ; 0.6 pF, large against the gate load on RC
XT2 CLKD RC VDDD VSSD sg13g2_inv_1           ; unit input load on the RC node
XT3 DT CLKA CLKD VDDD VSSD sg13g2_xor2_1     ; DT is high from a CLK edge until CLKD follows
XT4 DTB DT VDDD VSSD sg13g2_inv_4            ; 19 o21ai inputs, about 55 fF

* STROBE TIMER
XS1 SRCIN CLKA VDDD VSSD sg13g2_inv_1        ; its output resistance is small against XR2
XR2 SRCIN SRC VSSD rppd w=0.5u l=200u        ; 105 kOhm, with XC7 about 70 ns to the inverter threshold
XC7 SRC VSSD cap_cmim w=25.8u l=25.8u        ; 1 pF
XS2 CLKS SRC VDDD VSSD sg13g2_inv_1          ; unit input load on the RC node
XS3 ST CLKA CLKS VDDD VSSD sg13g2_xor2_1     ; ST is high from a CLK edge until CLKS follows

* SWITCH LINES
XLAZO AZO1 AZO2 SEL DTB AZO AZOB VDDD VSSD misca_phase_line
XLAZX AZX1 AZX2 SEL DTB AZX AZXB VDDD VSSD misca_phase_line
XLAZV AZV1 AZV2 SEL DTB AZV AZVB VDDD VSSD misca_phase_line
XLCLR CLR1 CLR2 SEL DTB CLR CLRB VDDD VSSD misca_phase_line
XLSA SA1 SA2 SEL DTB SA SAB VDDD VSSD misca_phase_line
XLSB SB1 SB2 SEL DTB SB SBB VDDD VSSD misca_phase_line
XLSO SO1 SO2 SEL DTB SO SOB VDDD VSSD misca_phase_line
XLFA FA1 FA2 SEL DTB FA FAB VDDD VSSD misca_phase_line
XLFAV FAV1 FAV2 SEL DTB FAV FAVB VDDD VSSD misca_phase_line
XLFBX FBX1 FBX2 SEL DTB FBX FBXB VDDD VSSD misca_phase_line
XLFBV FBV1 FBV2 SEL DTB FBV FBVB VDDD VSSD misca_phase_line
XLFBO FBO1 FBO2 SEL DTB FBO FBOB VDDD VSSD misca_phase_line
XLDP DP1 DP2 SEL DTB DP DPB VDDD VSSD misca_phase_line
XLDZ DZ1 DZ2 SEL DTB DZ DZB VDDD VSSD misca_phase_line
XLDN DN1 DN2 SEL DTB DN DNB VDDD VSSD misca_phase_line
XLVPC VPC1 VPC2 SEL DTB VPC VPCB VDDD VSSD misca_phase_line
XLVPD VPD1 VPD2 SEL DTB VPD VPDB VDDD VSSD misca_phase_line
XLHCOL HCOL1 HCOL2 SEL DTB HCOL HCOLB VDDD VSSD misca_phase_line
XLHREF HREF1 HREF2 SEL DTB HREF HREFB VDDD VSSD misca_phase_line

* COMPARATOR CLOCKS
XLCKH CKH1 CKH2 SEL ST CKH CKHB VDDD VSSD misca_phase_fast
XLCKL CKL1 CKL2 SEL ST CKL CKLB VDDD VSSD misca_phase_fast

.ends misca_phase
