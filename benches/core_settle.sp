MISCA integrator settling: INT and CONV phases at full swing, 250 ns windows
.include ../circuits/misca_core.sp
.include ../circuits/misca_ota.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_cmp.sp
.include misca_pixel.sp
.include core_fixture.sp

* COLUMN
* The column falls by 0.8 V (1x full scale) in the first row and by 0.22 V in the second, so the
* cyclic steps swing CFB by almost 0.6 V in a sample phase. The first step of each row amplifies
* with the charge that CFB kept from INT, as in a row.
VCOL pix 0 PWL(0 1.5 1.2u 1.5 1.3u 0.7 12.2u 0.7 12.3u 1.5 13.2u 1.5 13.3u 1.28)
XLINE pix col misca_colline

* SWITCH LINES
.model line_source d_source(input_file="$ROOT/benches/core_settle.vec")
ALINES [d_azo d_azx d_azv d_clr d_sa d_sb d_so d_fa d_fav d_fbx d_fbv d_fbo d_dp d_dz d_dn d_vpc
+ d_vpd] line_source

* COMPARATOR INPUTS AS THE OUTPUT LOAD
VCKL ckl 0 0
XCMPH out vcm ckl qh qhb vdda 0 misca_cmp
XCMPL out vcm ckl ql qlb vdda 0 misca_cmp

.control
set num_threads=1
save v(out) v(col)
tran 5n 27u
meas tran int_b_end find v(out) at=3.25u
meas tran int_b_final find v(out) at=4.95u
let int_b_mv = 1000 * abs(int_b_end - int_b_final)
meas tran azc_end find v(out) at=6.25u
meas tran azc_final find v(out) at=7.95u
let azc_mv = 1000 * abs(azc_end - azc_final)
meas tran sample0_end find v(out) at=10.25u
meas tran sample0_final find v(out) at=11.95u
let sample0_mv = 1000 * abs(sample0_end - sample0_final)
meas tran amplify0_end find v(out) at=8.25u
meas tran amplify0_final find v(out) at=9.95u
let amplify0_mv = 1000 * abs(amplify0_end - amplify0_final)
meas tran sample1_end find v(out) at=20.25u
meas tran sample1_final find v(out) at=21.95u
let sample1_mv = 1000 * abs(sample1_end - sample1_final)
meas tran amplify1_end find v(out) at=18.25u
meas tran amplify1_final find v(out) at=19.95u
let amplify1_mv = 1000 * abs(amplify1_end - amplify1_final)
meas tran sample2_end find v(out) at=24.25u
meas tran sample2_final find v(out) at=25.95u
let sample2_mv = 1000 * abs(sample2_end - sample2_final)
meas tran amplify2_end find v(out) at=22.25u
meas tran amplify2_final find v(out) at=23.95u
let amplify2_mv = 1000 * abs(amplify2_end - amplify2_final)
* INT step against (CS/CF) D at 1x full scale
meas tran col_reset find v(col) at=1.1u
meas tran col_signal find v(col) at=2.9u
meas tran out_before find v(out) at=2.95u
let int_step_ratio = (int_b_final - out_before) / (0.5 * (col_reset - col_signal))
echo "int_step_ratio = $&int_step_ratio"
let residue = int_b_mv
if azc_mv > residue
  let residue = azc_mv
end
if sample0_mv > residue
  let residue = sample0_mv
end
if amplify0_mv > residue
  let residue = amplify0_mv
end
if sample1_mv > residue
  let residue = sample1_mv
end
if amplify1_mv > residue
  let residue = amplify1_mv
end
if sample2_mv > residue
  let residue = sample2_mv
end
if amplify2_mv > residue
  let residue = amplify2_mv
end
echo "int_b_residue_mv = $&int_b_mv"
echo "azc_residue_mv = $&azc_mv"
echo "sample0_residue_mv = $&sample0_mv"
echo "amplify0_residue_mv = $&amplify0_mv"
echo "sample1_residue_mv = $&sample1_mv"
echo "amplify1_residue_mv = $&amplify1_mv"
echo "sample2_residue_mv = $&sample2_mv"
echo "amplify2_residue_mv = $&amplify2_mv"
echo "residue_mv = $&residue"
.endc
.end
