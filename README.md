# MISCA

MISCA is a column-parallel readout channel for pinned-photodiode CMOS image sensors on IHP SG13G2.
One column holds the pixel's reset level, samples the signal once (1x) or sixteen times (16x) in a
switched-capacitor integrator, and then converts the result in redundant 1.5-bit cyclic steps on the
same OTA and capacitors. The output is a signed 13-bit code over 0.8 V of column-referred full
scale, with a flag for the gain. The gain is chosen per row by comparing the first sample with a
35 mV threshold, so dark pixels get 16x averaging.

```
 pixel (bench) --COL--+-- misca_load
   TIN --misca_testsw-+
                      +-- misca_core --OUT--+-- misca_cmp H -- misca_lsdn --+
  VCM VCMD VREFP VREFN ---+                 +-- misca_cmp L -- misca_lsdn --+
  IREF -- misca_bias -- bias lines                                          |
        switch lines <-- misca_lsup x22 <-- misca_phase <-- misca_seq (SystemVerilog)
                                                  CLK, RST_N --+   +-- CODE, GAIN16, VALID
```

The analog blocks run from 3.0 to 3.6 V on sg13_hv devices, the phase generator and the sequencer
from 1.08 to 1.32 V on sg13_lv devices and sg13g2_stdcell cells. The circuits are hand-written
ngspice subcircuits in `circuits/`, one block a file, and the sequencer is `rtl/misca_seq.sv`,
which runs inside the column benches through d_cosim on Icarus Verilog.

## Results

The figures below come from the clean-clone CI run of commit d6cd81a: `.ci/run` in a fresh clone
in an empty folder with a copy of `shared/` beside it (8 cores, env -i, empty HOME, CI=true) under
bash's `time`, which ran the whole of `signoff run signoff/misca.toml` and
`signoff run signoff/misca_core.toml` and ended with exit 0 and SIGNOFF PASS on both (the lock
check passed), in 3681 s (61 minutes) and 297 CPU minutes. The clean-clone runs of 4af7333 (two
cores) and 37ba1e3 (eight cores, with the planted bias fault caught) read every column code and
the power the same. The integrator core's two leaves, `misca_ota` and `misca_capsw`, are drawn
(`layout/misca_core.py`) and simulated extracted (capacitance only) in every bench that holds
the core. The swing bench has no core and is schematic, as are all other blocks in every bench,
with estimated wire loads. The model rows come from the Python model, whose parameters the model
bench takes from block simulations on the extracted core at the same corner. Noise figures are
.noise estimates of each switch opening with kT/C from the extracted capacitances, combined over
the row with the averaging by `benches/noise.py`, because ngspice has no periodic noise analysis.

| Row | Bench | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Gain decision at 20 mV, 0.3 V, 0.7 V | column | extracted core | correct | correct | correct | correct | met |
| Code error, typical (20 mV, 0.3 V, 0.7 V) | column | extracted core | 8 LSB | 0.37, 0.12, 0.54 | | | met |
| Code error, every corner (20 mV, 0.3 V, 0.7 V) | column | extracted core | 20 LSB | 0.37, 0.12, 0.54 | 11.5, 1.3, 3.2 | 13.8, 3.5, 8.4 | met |
| Code error near full scale (own row, 0.796 V at 1x) | column | extracted core | 8 LSB | 0.71 (code 4082) | | | met |
| Column swing | swing | schematic | at least 1.0 V | 1.27 V | 1.22 V | 1.31 V | met |
| OTA gain in the loop, worst configuration | core_loop | extracted core | at least 72 dB | 80.1 dB | 82.8 dB | 76.4 dB | met |
| OTA phase margin, worst configuration | core_loop | extracted core | at least 60 deg | 69.5 | 66.7 | 70.0 | met |
| OTA excess noise factor (own row) | core_loop | extracted core | at most 1.5 | 1.314 | 1.316 | 1.311 | met |
| Settling residue, 250 ns phases | core_settle | extracted core | at most 0.1 mV | 0.006 mV | 0.010 mV | 0.028 mV | met |
| Dark noise at 16x | noise | extracted core | at most 120 uVrms | 93.9 | 82.8 | 107.7 | met |
| Dark noise at 1x | noise | extracted core | at most 450 uVrms | 324.6 | 289.6 | 370.1 | met |
| Dark noise at 16x, stretch | noise | extracted core | at most 60 uVrms | 93.9 | 82.8 | 107.7 | printed, unmet |
| Gain decision threshold | decision | extracted core | 20 to 50 mV | 34.6 mV | 35.1 mV | 33.8 mV | met |
| Decision threshold, 30 mismatch samples | decision | extracted core | 20 to 50 mV | 27.1 to 40.4 mV | | | met |
| Column offset sigma, 30 samples | offset | extracted core | at most 0.5 mV | 0.133 mV | | | met |
| Model INL, fixed-seed capacitor mismatch | model | model | within 1.56 mV | 0.45 mV | 0.44 mV | 0.51 mV | met |
| Model INL, stretch | model | model | within 0.391 mV | 0.45 mV | 0.44 mV | 0.51 mV | printed, unmet |
| Model 16x noise against the transistor estimate | model | model | within 15 % | 6.8 % | 7.2 % | 6.8 % | met |
| Column power, 16x row (analog, phase generator, sequencer) | power | extracted core | at most 420 uW | 260.4 uW (226.8 + 8.4 + 25.2) | | | met |
| Sequencer testbench failures | logic | RTL | 0 | 0 (39 cases) | | | met |
| Outputs unknown after reset | logic | RTL | 0 | 0 | | | met |
| Routing violations, stock flow | flow | routed | 0 | 0 | | | met |
| Setup slack, slow and fast, 5 % derate | flow | routed | at least 0 | 240.9 ns | | | met |
| Hold slack, slow and fast, 5 % derate | flow | routed | at least 0 | 0.104 ns | | | met |
| DRC errors, LVS (misca_core.toml) | drc, lvs | layout | 0, match | 0, match for both leaves | | | met |
| Settling residue on the drawn core alone (misca_core.toml) | core_settle | extracted core | at most 0.1 mV | 0.006 mV | 0.010 mV | 0.028 mV | met |

Every planted fault was caught (three in `misca.toml`, one in `misca_core.toml`). The code is
corrected by fixed constants taken once from the typical extracted core: VR = 0.41066 V in the
bench references, and offsets of -190 LSB at 1x (which also adds back the 1x pedestal) and 74 LSB
at 16x in the sequencer (`doc/design_notes.rst`). They were not taken again for this revision,
whose row starts at 0.75 us and whose switch lines come from the sequencer's registers, so the
codes moved a little (the design notes' Run time section has them lever by lever). The circuits
are those of 87f77e6, and every column code is the same as in that commit's run. The flow
bench runs once, so its figures stand in the tt column. The crossings of the supply, temperature
and process ranges are in `doc/crossings.rst`. The OTA gain at ff, 3.0 V and 85 C (71.93 dB
against 72 dB, a crossing outside CI) and the two unmet stretch rows stand in `signoff/pending`
with their reasons. The datasheet is `doc/datasheet.rst`.

## Run time

CI must land inside 120 minutes on a machine that may have two cores, so the aim is a whole
`.ci/run` under 180 CPU minutes. A clean-clone run of 4af7333 pinned to two cores
(`taskset -c 0,1`, so that signoff and the flow see two cores) passed with SIGNOFF PASS on both
configurations in 111.9 minutes, with 208.5 minutes of user and 1.1 of system time (bash's `time`). So CI lands
on a two-core machine of this speed, with 8 minutes to spare, while the CPU aim of 180 is not
reached. The eight-core clean-clone run of 37ba1e3 (the same circuits, with the planted bias
fault added) passed with SIGNOFF PASS on both configurations in 53.8 minutes and 262.2 CPU
minutes, and the run of d6cd81a had taken 61 minutes and 297 CPU minutes: a run here takes about
30 % more CPU beside seven others than alone (a 1.5 us column deck took 47 to 50 s alone, 52 s
beside one other, 57 to 62 s beside three and 60 to 64 s beside seven), and CPU figures on this
machine move by about a fifth between runs. CPU a bench in the two-core run, from the file times
of each run folder (one thread a run):

| Bench | Runs | CPU each | CPU total |
|---|---|---|---|
| column | 3 levels x 3 corners + 0.85 V at tt | 11.1 to 20.5 min | 144.7 min |
| power | one 16x row, a whole-column run | 17.7 min | 17.7 min |
| decision | 3 corners + 30 samples | 0.3 to 0.4 min | 12.6 min |
| model | 3 corners | 2.0 min | 6.1 min |
| planted faults | the model fault, the decision fault, the logic fault | | 7.0 min |
| offset | 30 samples | 0.1 to 0.2 min | 4.9 min |
| core_loop | 3 corners | 1.2 min | 3.5 min |
| noise | 3 corners | 0.9 min | 2.7 min |
| core_settle | 3 corners in each configuration | 0.5 min | 3.0 min |
| flow, swing, logic, layout, DRC, LVS, pytest, set-up | 1 or 3 each | | about 7 min (the rest of the total) |

The whole-column runs are four fifths of it, and a column run is almost all device evaluation
(PSP103 about three quarters of it), about 3.2 Newton iterations a time point, a quarter of the
time points rejected by the truncation-error test, and in CONV about 1,200 time points a clock.
The levers taken (a row at 0.75 us behind a bias start-up boost, the line multiplexers in the
sequencer's RTL, a run that ends once VALID rises, KLU with a 5 ns step, a decision bench that
searches in ten strobes, three operating points in place of five in core_loop, the 5 ns step in
offset, core_settle and the model, the CLK pin placed away from the power grid in the flow) and
those that failed are in `doc/design_notes.rst` (Run time), with the codes before and after
each. Looser step tolerances would halve a column run, but they stall most runs: ngspice retries
a rejected step from its last Newton iterate, which the compiled PSP103 models read as it is, so
one step whose iterations diverge stops the run (the design notes give the evidence).
`make sweep` runs the column at 17 CDS differences that no row names (outside CI, about 250 to
290 CPU minutes).

## Use

Set-up, then the main job with the tests:

```
make setup
make test
```

`make setup` installs the Python packages of `requirements.txt`. `make test` builds the sequencer
for d_cosim, draws the core's two leaves (`make layout`), takes the sequencer through the stock
OpenROAD flow (`make flow`, about 7 minutes on two cores), runs the Python tests and then
`signoff run` on `signoff/misca.toml` (the column, kind models) and `signoff/misca_core.toml` (the
drawn core, kind analog: DRC, LVS, extraction and its settling row). While designing, one bench
runs at one corner with `make sim BENCH=column CORNER=tt`, and `make crossings` runs the short
benches at the crossings of `doc/crossings.rst`. `make plots` draws the datasheet's plots from a
whole run's folder, and `python3 -m model.test_mode` runs the production test procedure of
`doc/test_mode.rst` on the model.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its XSPICE d_cosim and Icarus Verilog bridge, Icarus Verilog 13, KLayout with its Python module,
Magic and Netgen (which signoff runs for LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`,
and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`.
`signoff run` prints its verdict on its last line, and only `SIGNOFF PASS` is signed
off. Rows and parts that are not met or not built yet stand in `signoff/pending` with their reasons,
and with them the run ends in `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one ngspice subcircuit a block, sizes with their reasons |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the ORFS configuration, constraints and reports of the sequencer |
| `layout/` | the klayout.db script that draws `misca_ota` and `misca_capsw`, and its plot script |
| `tb/` | the self-checking sequencer testbench |
| `benches/` | ngspice decks, the noise script, the bench pixel and fixtures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `tools/` | the code decoder used by the tests |
| `model/` | the Python model of the column (`model.column`), whose parameters `benches/model.py` takes from block simulations |
| `doc/` | the datasheet, design notes, the design review table, the crossings, the sequencer and test-mode notes, and the plots with their script |
