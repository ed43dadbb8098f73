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
save v(col) v(vddd) v(dcds_level) v(valid) v(gain16) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
tran 20n 20.5u 0 2n uic

* CDS DIFFERENCE ON COL
* reset level at the end of AZR, signal level at the end of each INT phase A (the samples)
meas tran reset_level find v(col) at=2.74u
meas tran sample0 find v(col) at=4.99u
meas tran sample1 find v(col) at=5.49u
meas tran sample2 find v(col) at=5.99u
meas tran sample3 find v(col) at=6.49u
meas tran sample4 find v(col) at=6.99u
meas tran sample5 find v(col) at=7.49u
meas tran sample6 find v(col) at=7.99u
meas tran sample7 find v(col) at=8.49u
meas tran sample8 find v(col) at=8.99u
meas tran sample9 find v(col) at=9.49u
meas tran sample10 find v(col) at=9.99u
meas tran sample11 find v(col) at=10.49u
meas tran sample12 find v(col) at=10.99u
meas tran sample13 find v(col) at=11.49u
meas tran sample14 find v(col) at=11.99u
meas tran sample15 find v(col) at=12.49u

* CODE
* benches/column_post.py turns these levels into the gain decision and the code error
meas tran valid_end find v(valid) at=20.45u
meas tran gain_end find v(gain16) at=20.45u
meas tran vddd_level find v(vddd) at=20.45u
meas tran dcds_set find v(dcds_level) at=1.00u
meas tran bit0 find v(code0) at=20.45u
meas tran bit1 find v(code1) at=20.45u
meas tran bit2 find v(code2) at=20.45u
meas tran bit3 find v(code3) at=20.45u
meas tran bit4 find v(code4) at=20.45u
meas tran bit5 find v(code5) at=20.45u
meas tran bit6 find v(code6) at=20.45u
meas tran bit7 find v(code7) at=20.45u
meas tran bit8 find v(code8) at=20.45u
meas tran bit9 find v(code9) at=20.45u
meas tran bit10 find v(code10) at=20.45u
meas tran bit11 find v(code11) at=20.45u
meas tran bit12 find v(code12) at=20.45u
.endc
.end
