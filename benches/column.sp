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

* TIME POINTS THROUGH THE START-UP
* A fourth source on no device has a corner every 2 ns from 0 to 250 ns: through the supply ramp,
* the release of RST_N at 100 ns and the bias start-up, up to the first CLK edge. With steps of up
* to 5 ns there, the tt run at 0.1 V stopped at 133 ns with a time step too small, and with the
* corners it ran through (doc/design_notes.rst, Run time).
VTP0 tp0 0 PWL(0n 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0 24n 0 26n 0
+ 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 42n 0 44n 0 46n 0 48n 0 50n 0 52n 0 54n 0 56n 0 58n 0
+ 60n 0 62n 0 64n 0 66n 0 68n 0 70n 0 72n 0 74n 0 76n 0 78n 0 80n 0 82n 0 84n 0 86n 0 88n 0 90n 0
+ 92n 0 94n 0 96n 0 98n 0 100n 0 102n 0 104n 0 106n 0 108n 0 110n 0 112n 0 114n 0 116n 0 118n 0
+ 120n 0 122n 0 124n 0 126n 0 128n 0 130n 0 132n 0 134n 0 136n 0 138n 0 140n 0 142n 0 144n 0
+ 146n 0 148n 0 150n 0 152n 0 154n 0 156n 0 158n 0 160n 0 162n 0 164n 0 166n 0 168n 0 170n 0
+ 172n 0 174n 0 176n 0 178n 0 180n 0 182n 0 184n 0 186n 0 188n 0 190n 0 192n 0 194n 0 196n 0
+ 198n 0 200n 0 202n 0 204n 0 206n 0 208n 0 210n 0 212n 0 214n 0 216n 0 218n 0 220n 0 222n 0
+ 224n 0 226n 0 228n 0 230n 0 232n 0 234n 0 236n 0 238n 0 240n 0 242n 0 244n 0 246n 0 248n 0
+ 250n 0)
RTP0 tp0 0 1meg

* TIME POINTS AT THE TIMER ENDS
* No device hangs on these three sources. Their corners only put time points at 7, 10, 13 and
* 16 ns and every 5 ns from 50 to 85 ns after each CLK edge (one every 250 ns from 0.25 us). The
* switch lines close when the dead-time timer of misca_phase ends, 8.1 to 13.9 ns after the
* edge, and the comparators reset when the strobe timer ends, 52.4 to 83.0 ns after it, over the
* three corners and the six crossings (phase_block, schematic). ngspice steps from each corner
* with a tenth of the gap to the next, so it meets those edges in steps of 0.3 to 0.5 ns, not in
* one step of up to 5 ns.
VTP1 tp1 0 PULSE(0 1 257n 3n 3n 3n 250n)
RTP1 tp1 0 1meg
VTP2 tp2 0 PULSE(0 1 300n 5n 5n 5n 250n)
RTP2 tp2 0 1meg
VTP3 tp3 0 PULSE(0 1 320n 5n 5n 5n 250n)
RTP3 tp3 0 1meg

.control
set num_threads=1
save i(vddas) i(vddds) v(vdda_s) v(vddd_s) v(col) v(vddd) v(dcds_level) v(valid) v(gain16) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)

* The run stops 100 ns after VALID rises, when the row's code is in its register: a 1x row ends
* near 12.4 us and a 16x row near 19.9 us. 0.8 V lies above the bridge's unknown level (VDDD/2)
* and below the lowest VDDD, 1.08 V. A row whose VALID never rises runs to 20.5 us, and
* benches/column_post.py then finds VALID low and fails the run; a run that ngspice gave up on
* keeps t_read at 20.45 us, past its end, so its code measures fail.
stop when v(valid) > 0.8
* KLU with a 5 ns maximum step and the time points above. With them and the squared-up timer
* edges of misca_phase, copies of the column at ss_cold at eight levels from 0.05 to 0.65 V ran
* through, where Sparse with neither stopped 3 of the 8 with a time step too small. A stall is one
* step whose Newton iterations diverge inside the compiled PSP103 models, which ngspice then
* retries from the diverged iterate; the stalls met lie where a timer ends and in the start-up
* before the first CLK edge. Without a cap on the
* step the column stalled at clock edges. trtol at 7 (set xtrtol) stalled 3 runs of 4
* (doc/design_notes.rst, Run time).
option klu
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
