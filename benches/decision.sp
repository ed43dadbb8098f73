MISCA gain decision threshold: held DEC, comparator H strobed once a clock while the test input steps COL
.include ../circuits/misca_core.sp
.include ../circuits/misca_ota.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_cmp.sp
.include ../circuits/misca_load.sp
.include ../circuits/misca_testsw.sp
.include misca_pixel.sp
.include core_fixture.sp

* SWITCH LINES
.model line_source d_source(input_file="$ROOT/benches/decision.vec")
ALINES [d_azo d_azx d_azv d_clr d_sa d_sb d_so d_fa d_fav d_fbx d_fbv d_fbo d_dp d_dz d_dn d_vpc
+ d_vpd] line_source

* COLUMN FROM THE TEST INPUT
* The CDS difference steps 200 ns ahead of each strobe: 5, 10 and 14 mV, then 1 mV a strobe from
* 15 to 55 mV, then 60, 70 and 80 mV.
VTIN tin_s 0 PWL(
+ 0u 1.5000 1.2u 1.5000 1.22u 1.4950 2.05u 1.4950 2.07u 1.4900 2.55u 1.4900 2.57u 1.4860 3.05u
+ 1.4860 3.07u 1.4850 3.55u 1.4850 3.57u 1.4840 4.05u 1.4840 4.07u 1.4830 4.55u 1.4830 4.57u
+ 1.4820 5.05u 1.4820 5.07u 1.4810 5.55u 1.4810 5.57u 1.4800 6.05u 1.4800 6.07u 1.4790 6.55u
+ 1.4790 6.57u 1.4780 7.05u 1.4780 7.07u 1.4770 7.55u 1.4770 7.57u 1.4760 8.05u 1.4760 8.07u
+ 1.4750 8.55u 1.4750 8.57u 1.4740 9.05u 1.4740 9.07u 1.4730 9.55u 1.4730 9.57u 1.4720 10.05u
+ 1.4720 10.07u 1.4710 10.55u 1.4710 10.57u 1.4700 11.05u 1.4700 11.07u 1.4690 11.55u 1.4690
+ 11.57u 1.4680 12.05u 1.4680 12.07u 1.4670 12.55u 1.4670 12.57u 1.4660 13.05u 1.4660 13.07u
+ 1.4650 13.55u 1.4650 13.57u 1.4640 14.05u 1.4640 14.07u 1.4630 14.55u 1.4630 14.57u 1.4620
+ 15.05u 1.4620 15.07u 1.4610 15.55u 1.4610 15.57u 1.4600 16.05u 1.4600 16.07u 1.4590 16.55u
+ 1.4590 16.57u 1.4580 17.05u 1.4580 17.07u 1.4570 17.55u 1.4570 17.57u 1.4560 18.05u 1.4560
+ 18.07u 1.4550 18.55u 1.4550 18.57u 1.4540 19.05u 1.4540 19.07u 1.4530 19.55u 1.4530 19.57u
+ 1.4520 20.05u 1.4520 20.07u 1.4510 20.55u 1.4510 20.57u 1.4500 21.05u 1.4500 21.07u 1.4490
+ 21.55u 1.4490 21.57u 1.4480 22.05u 1.4480 22.07u 1.4470 22.55u 1.4470 22.57u 1.4460 23.05u
+ 1.4460 23.07u 1.4450 23.55u 1.4450 23.57u 1.4400 24.05u 1.4400 24.07u 1.4300 24.55u 1.4300
+ 24.57u 1.4200)
RTIN tin_s tin 100
VTEST test 0 {vdd}
VTESTB testb 0 0
XTSW tin col test testb vdda 0 misca_testsw
XLINE col colfar misca_colline
XLOAD colfar vbnl 0 misca_load

* COMPARATOR H ON COL, COMPARATOR L AS LOAD
* the COL side of the input pair of misca_column, held closed
XHCN hin vdda col 0 sg13_hv_nmos w=0.6u l=0.45u
XHCP hin 0 col vdda sg13_hv_pmos w=0.6u l=0.45u
XHRN hin 0 vrefh 0 sg13_hv_nmos w=0.6u l=0.45u
XHRP hin vdda vrefh vdda sg13_hv_pmos w=0.6u l=0.45u
XPHIN hin 0 cparasitic c=6f
* one strobe a clock, 250 ns into DEC as in the row, high for 65 ns and with the 2.5 ns edges
* of the switch drivers
VCKH ckh_s 0 PULSE(0 {vdd} 1.75u 2.5n 2.5n 63n 500n)
RCKH ckh_s ckh 100
XCMPH out hin ckh qh qhb vdda 0 misca_cmp
XPQH qh 0 cparasitic c=5f
XPQHB qhb 0 cparasitic c=5f
VCKL ckl 0 0
XCMPL out vrefl ckl ql qlb vdda 0 misca_cmp
.ic v(qh)=0 v(ql)=0

.control
set num_threads=1
save v(out) v(col) v(qh) v(vdda)
tran 1n 25u
let half = v(vdda)[0] / 2

* LEVELS AHEAD OF THE FIRST STROBE
* Each measure starts from an impossible value, because a failed one keeps it.
let reset_level = -1
let out_strobe = -1
meas tran reset_level find v(col) at=0.99u
meas tran out_strobe find v(out) at=1.745u

* FIRST STROBE THAT DECIDES 1X
let flip = -1
let col_strobe = -1
meas tran flip when v(qh)=half rise=1 from=1.7u
if flip gt 0
  let strobe = floor((flip - 1.75u) / 0.5u)
  let t_strobe = 1.75u + strobe * 0.5u
  let t_before = t_strobe - 2n
  let late = flip - t_strobe
  meas tran col_strobe find v(col) at=$&t_before
end

* CHECKS
let found = (reset_level gt 0) & (out_strobe gt 0) & (col_strobe gt 0)
if found eq 0
  echo "a level or the flip of Q was not found: threshold_mv not printed"
else
  if late gt 50n
    echo "Q rose $&late s after its strobe: threshold_mv not printed"
  else
    let threshold = 1000 * (reset_level - col_strobe)
    echo "threshold_mv = $&threshold"
  end
  let dec_shift = 1000 * (reset_level - out_strobe)
  echo "out_below_reset_mv = $&dec_shift"
end
.endc
.end
