MISCA whole column: pixel, column line, column and sequencer at one CDS difference (dcds)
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
.include column_fixture.sp

* the CDS difference asked for, as a node the measures can read
VDCDS dcds_level 0 {dcds}

.control
set num_threads=1
save i(vddas) i(vddds) v(vdda_s) v(vddd_s) v(col) v(vddd) v(dcds_level) v(valid) v(gain16) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)

* The run stops 100 ns after VALID rises, when the row's code is in its register: a 1x row ends
* near 12.4 us and a 16x row near 19.9 us. 0.8 V lies above the bridge's unknown level (VDDD/2)
* and below the lowest VDDD, 1.08 V. A row whose VALID never rises runs to 20.5 us, and
* benches/column_post.py then finds VALID low and fails the run; a run that ngspice gave up on
* keeps t_read at 20.45 us, past its end, so its code measures fail.
stop when v(valid) > 0.8
* Sparse with a 5 ns maximum step ran the ten CI levels and corners through. KLU with 5 ns took
* 2 to 13 % less time a run, but stopped the 0.7 V run at ss_cold with a time step too small 73 ns
* after a clock edge, where the strobe timer ends, and KLU with 4.5 ns stopped both 20 mV runs at
* tt and ss_cold. Without a cap on the step the column stalled at clock edges. trtol at 7
* (set xtrtol) stalled 3 runs of 4 (doc/design_notes.rst, Run time).
option sparse
tran 20n 20.5u 0 5n uic
let t_valid = time[length(time) - 1]
let valid_now = v(valid)[length(time) - 1]
let t_read = 20.45u
if (t_valid lt 20.4u) & (valid_now gt 0.8)
  let t_read = t_valid + 100n
  let t_end = t_read + 1n
  delete all
  stop when time > $&t_end
  resume
end
let valid_us = 1e6 * t_valid
echo "valid_at_us = $&valid_us"

* ROW POWER
* supplies averaged from the START edge to VALID; VDDA carries the pixel's follower, whose
* current is the column load's
meas tran analog_a avg i(vddas) from=0.75u to=$&t_valid
meas tran digital_a avg i(vddds) from=0.75u to=$&t_valid
let analog = -1e6 * analog_a * v(vdda_s)[length(v(vdda_s)) - 1]
let phases = -1e6 * digital_a * v(vddd_s)[length(v(vddd_s)) - 1]
echo "analog_uw = $&analog"
echo "phase_logic_uw = $&phases"

* CDS DIFFERENCE ON COL
* reset level at the end of AZR, signal level at the end of each INT phase A (the samples)
meas tran reset_level find v(col) at=2.74u
* A 1x row ends before the last samples' times, and uses sample0 only.
let index = 0
while index lt 16
  let t_sample = 4.99u + index * 0.5u
  if t_sample lt t_read
    set sample_name = sample$&index
    meas tran $sample_name find v(col) at=$&t_sample
  end
  let index = index + 1
end

* CODE
* benches/column_post.py turns these levels into the gain decision and the code error
meas tran valid_end find v(valid) at=$&t_read
meas tran gain_end find v(gain16) at=$&t_read
meas tran vddd_level find v(vddd) at=$&t_read
meas tran dcds_set find v(dcds_level) at=1.00u
meas tran bit0 find v(code0) at=$&t_read
meas tran bit1 find v(code1) at=$&t_read
meas tran bit2 find v(code2) at=$&t_read
meas tran bit3 find v(code3) at=$&t_read
meas tran bit4 find v(code4) at=$&t_read
meas tran bit5 find v(code5) at=$&t_read
meas tran bit6 find v(code6) at=$&t_read
meas tran bit7 find v(code7) at=$&t_read
meas tran bit8 find v(code8) at=$&t_read
meas tran bit9 find v(code9) at=$&t_read
meas tran bit10 find v(code10) at=$&t_read
meas tran bit11 find v(code11) at=$&t_read
meas tran bit12 find v(code12) at=$&t_read
.endc
.end
