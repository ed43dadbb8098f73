* run at tt, 3.3 V, 27 C
.include plots_cells.spice
.model line_source d_source(input_file="../../benches/core_settle.vec")
.control
set num_threads=1
save v(out) v(col)
tran 1n 27u
meas tran amplify1_end find v(out) at=18.25u
meas tran amplify1_final find v(out) at=19.95u
let amplify1_mv = 1000 * abs(amplify1_end - amplify1_final)
meas tran sample1_end find v(out) at=20.25u
meas tran sample1_final find v(out) at=21.95u
let sample1_mv = 1000 * abs(sample1_end - sample1_final)
echo "amplify1_residue_mv = $&amplify1_mv"
echo "sample1_residue_mv = $&sample1_mv"
.endc
.end
