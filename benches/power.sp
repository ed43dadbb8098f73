MISCA column power: supply currents over one 16x row at 20 mV of CDS difference
.include ../circuits/misca_column.sp
.include ../circuits/misca_core.sp
.include ../circuits/misca_ota.sp
.include ../circuits/misca_bias.sp
.include ../circuits/misca_load.sp
.include ../circuits/misca_testsw.sp
.include ../circuits/misca_cmp.sp
.include ../circuits/misca_lsdn.sp
.include ../circuits/misca_lsup.sp
.include ../circuits/misca_phase.sp
.include misca_pixel.sp
.param dcds=0.02
.include column_fixture.sp

.control
set num_threads=1
save i(vddas) i(vddds) v(vdda_s) v(vddd_s) v(valid) v(gain16)
* the column bench's step control (benches/column.sp)
option klu
tran 20n 20.5u 0 5n uic

* ROW AVERAGE
* from the START edge to the end of the final comparison; VDDA carries the pixel's follower,
* whose current is the column load's
meas tran analog_a avg i(vddas) from=0.75u to=20.25u
meas tran digital_a avg i(vddds) from=0.75u to=20.25u
meas tran gain_end find v(gain16) at=20.45u
meas tran valid_end find v(valid) at=20.45u
let analog = -1e6 * analog_a * v(vdda_s)[length(v(vdda_s)) - 1]
let phases = -1e6 * digital_a * v(vddd_s)[length(v(vddd_s)) - 1]
if valid_end gt 0.6
  echo "analog_uw = $&analog"
  echo "phase_logic_uw = $&phases"
end
.endc
.end
