MISCA gain decision threshold: held DEC, comparator H clocked at 20 MHz, test input walking COL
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
* Reset level 1.5 V through AZR, then a walk from 15 mV to 55 mV below it at 10 mV/us, 0.5 mV a strobe
VTIN tin_s 0 PWL(0 1.5 1.2u 1.5 2u 1.485 6u 1.445)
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
VCKH ckh_s 0 PULSE(0 {vdd} 2u 1n 1n 24n 50n)
RCKH ckh_s ckh 100
XCMPH out hin ckh qh qhb vdda 0 misca_cmp
VCKL ckl 0 0
XCMPL out vrefl ckl ql qlb vdda 0 misca_cmp

.control
set num_threads=1
save v(out) v(col) v(qh)
tran 1n 6u
meas tran reset_level find v(col) at=0.99u
meas tran flip when v(qh)=1.5 rise=1 from=2u
* COL just ahead of the deciding strobe, before its kick
let before = flip - 5e-9
meas tran col_flip find v(col) at=$&before
meas tran out_dec find v(out) at=1.95u
let threshold = 1000 * (reset_level - col_flip)
let dec_shift = 1000 * (reset_level - out_dec)
echo "threshold_mv = $&threshold"
echo "out_below_reset_mv = $&dec_shift"
.endc
.end
