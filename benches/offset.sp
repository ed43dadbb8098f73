MISCA column offset: one 1x row through the test input, to the second cyclic residue
.include ../circuits/misca_core.sp
.include ../circuits/misca_ota.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_cmp.sp
.include ../circuits/misca_load.sp
.include ../circuits/misca_testsw.sp
.include misca_pixel.sp
.include core_fixture.sp

* SWITCH LINES
.model line_source d_source(input_file="$ROOT/benches/offset.vec")
ALINES [d_azo d_azx d_azv d_clr d_sa d_sb d_so d_fa d_fav d_fbx d_fbv d_fbo d_dp d_dz d_dn d_vpc
+ d_vpd] line_source

* COLUMN FROM THE TEST INPUT, NO SIGNAL
VTIN tin_s 0 1.5
RTIN tin_s tin 100
VTEST test 0 {vdd}
VTESTB testb 0 0
XTSW tin col test testb vdda 0 misca_testsw
XLINE col colfar misca_colline
XLOAD colfar vbnl 0 misca_load

* COMPARATORS AS THE OUTPUT LOAD
VCK ck 0 0
XCMPH out vrefh ck qh qhb vdda 0 misca_cmp
XCMPL out vrefl ck ql qlb vdda 0 misca_cmp

.control
set num_threads=1
save v(out) v(vcm)
tran 5n 6u
let vres = v(out) - v(vcm)
meas tran residue1 find vres at=5.49u
meas tran residue2 find vres at=5.99u
* With zero digits v1 = 2 v0 + e1 and v2 = 2 v1 + e, where e is the error that each later step
* adds. The code reads v0 + e1/2 + e/2 = (v2 - v1)/2, and 1x with CS/CF = 1/2 doubles it at COL.
let offset = 1000 * (residue2 - residue1)
let residue1_mv = 1000 * residue1
echo "residue1_mv = $&residue1_mv"
echo "offset_mv = $&offset"
.endc
.end
