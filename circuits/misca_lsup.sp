.subckt misca_lsup IN INB OUT OUTB VDDD VDDA VSSA

* CROSS-COUPLED STAGE
* B follows IN, and its falling edge is the fast one because XM2 pulls it down directly.
* Both outputs are taken from B, so OUT and OUTB turn off on the same edge. A only closes the latch.
XM1 A IN VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=2    ; wide because its gate sees only VDDD
XM2 B INB VSSA VSSA sg13_hv_nmos w=6u l=0.45u ng=2   ; matched to XM1
XM3 A B VDDA VDDA sg13_hv_pmos w=0.6u l=0.9u         ; weak and long, so XM1 wins with 0.3 V of overdrive at ss_cold
XM4 B A VDDA VDDA sg13_hv_pmos w=0.6u l=0.9u         ; matched to XM3

* SPLIT BUFFER
XM5 C B VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u        ; small, so the extra stage on OUT adds about 0.1 ns
XM6 C B VSSA VSSA sg13_hv_nmos w=0.75u l=0.45u       ; half the PMOS width for a centred threshold

* SWITCH DRIVER
* OUT comes one inverter (XM5, XM6) after B. An always-on gate of about the same delay puts OUTB's
* driver the same distance behind B, so both halves of a charge-matched switch open together.
XM7 OUT C VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2   ; charges 100 fF of switch gates in about 0.3 ns
XM8 OUT C VSSA VSSA sg13_hv_nmos w=2u l=0.45u        ; discharges 100 fF in about 0.2 ns
XM11 B VDDA D VSSA sg13_hv_nmos w=0.4u l=0.45u       ; always on, its delay matches XM5 and XM6 within 30 ps
XM12 B VSSA D VDDA sg13_hv_pmos w=0.8u l=0.45u       ; as XM11
XM9 OUTB D VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2  ; as XM7
XM10 OUTB D VSSA VSSA sg13_hv_nmos w=2u l=0.45u      ; as XM8

* WIRE LOADS (ESTIMATES)
XPA A VSSA cparasitic c=2f
XPB B VSSA cparasitic c=2f
XPC C VSSA cparasitic c=2f
XPD D VSSA cparasitic c=2f

.ends misca_lsup
