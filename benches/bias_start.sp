MISCA bias start-up: the column load's bias line after power-up
.include ../circuits/misca_bias.sp
.include ../circuits/misca_load.sp

* SUPPLY AND REFERENCE
* VDDA ramps in 100 ns as in the column benches, and IREF comes up with it.
VDDAS vdda_s 0 PWL(0 0 100n {vdd})
RDDA vdda_s vdda 0.5
CDDA vdda 0 1n
IREF vdda iref 5u
RIREF vdda iref 20meg

* BIAS AND COLUMN LOAD
* COL is held near its reset level; the line's other loads are the OTA's, left out here.
XBIAS iref vbnl vbp vbpc vbnc vbn vdda 0 misca_bias
XLOAD col vbnl 0 misca_load
VCOL col_s 0 1.6
RCOL col_s col 1k

.control
set num_threads=1
save v(vbnl) v(vdda)
tran 1n 16u 0 5n uic

* SETTLED LEVEL
let final = -1
meas tran final avg v(vbnl) from=15u to=16u

* DRIFT OVER A ROW'S CDS WINDOW
* from the end of AZR to the last 16x sample, for a row that starts at 0.75 us and at 3.25 us
let early_reset = -1
let early_sample = -1
let late_reset = -1
let late_sample = -1
meas tran early_reset find v(vbnl) at=2.74u
meas tran early_sample find v(vbnl) at=12.49u
meas tran late_reset find v(vbnl) at=5.24u
meas tran late_sample find v(vbnl) at=14.99u
let found = (final gt 0) & (early_reset gt 0) & (early_sample gt 0) & (late_reset gt 0) & (late_sample gt 0)
if found eq 0
  echo "a level was not found: no figures printed"
else
  let early_uv = 1e6 * (early_sample - early_reset)
  let late_uv = 1e6 * (late_sample - late_reset)
  echo "vbnl_v = $&final"
  echo "vbnl_drift_row_0u75_uv = $&early_uv"
  echo "vbnl_drift_row_3u25_uv = $&late_uv"
end
.endc
.end
