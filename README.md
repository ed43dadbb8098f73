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

The figures below come from the clean-clone CI run of commit 3aa0da9: `.ci/run` in a fresh clone
in an empty folder with a copy of `shared/` beside it (8 cores, env -i, empty HOME, CI=true) under
bash's `time`, which ran the whole of `signoff run signoff/misca.toml` and
`signoff run signoff/misca_core.toml` and ended with exit 0 and SIGNOFF PASS on both (the lock
check passed), in 3422 s (57.0 minutes) and 291.0 CPU minutes, on a host that runs ngspice about
2.5 times slower than the host of the earlier runs (Run time, below). The integrator core's two
leaves, `misca_ota` and `misca_capsw`, are drawn (`layout/misca_core.py`) and simulated extracted
(capacitance only) in every bench that holds the core. The swing bench has no core and is schematic, as are all other blocks in every bench,
with estimated wire loads. The model rows come from the Python model, whose parameters the model
bench takes from block simulations on the extracted core at the same corner. Noise figures are
.noise estimates of each switch opening with kT/C from the extracted capacitances, combined over
the row with the averaging by `benches/noise.py`, because ngspice has no periodic noise analysis.

| Row | Bench | View | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Gain decision at 20 mV, 0.3 V, 0.7 V | column | extracted core | correct | correct | correct | correct | met |
| Code error, typical (20 mV, 0.3 V, 0.7 V) | column | extracted core | 8 LSB | 0.51, 0.34, 1.54 | | | met |
| Code error, every corner (20 mV, 0.3 V, 0.7 V) | column | extracted core | 20 LSB | 0.51, 0.34, 1.54 | 11.6, 0.8, 2.0 | 13.9, 3.5, 8.8 | met |
| Code error near full scale (own row, 0.796 V at 1x) | column | extracted core | 8 LSB | 0.07 (code 4078) | | | met |
| Column swing | swing | schematic | at least 1.0 V | 1.27 V | 1.22 V | 1.31 V | met |
| OTA gain in the loop, worst configuration | core_loop | extracted core | at least 72 dB | 80.1 dB | 82.7 dB | 76.3 dB | met |
| OTA phase margin, worst configuration (eight, the hold included) | core_loop | extracted core | at least 60 deg | 69.4 | 66.7 | 70.0 | met |
| OTA excess noise factor (own row) | core_loop | extracted core | at most 1.5 | 1.314 | 1.316 | 1.311 | met |
| Settling residue, 250 ns phases | core_settle | extracted core | at most 0.1 mV | 0.006 mV | 0.007 mV | 0.028 mV | met |
| Dark noise at 16x | noise | extracted core | at most 120 uVrms | 93.9 | 82.8 | 107.7 | met |
| Dark noise at 1x | noise | extracted core | at most 450 uVrms | 324.6 | 289.6 | 370.1 | met |
| Dark noise at 16x, stretch | noise | extracted core | at most 60 uVrms | 93.9 | 82.8 | 107.7 | printed, unmet |
| Gain decision threshold | decision | extracted core | 20 to 50 mV | 34.6 mV | 35.1 mV | 33.8 mV | met |
| Decision threshold, 30 mismatch samples | decision | extracted core | 20 to 50 mV | 27.1 to 40.4 mV | | | met |
| Column offset sigma, 30 samples | offset | extracted core | at most 0.5 mV | 0.133 mV | | | met |
| Model INL, fixed-seed capacitor mismatch | model | model | within 1.56 mV | 0.46 mV | 0.45 mV | 0.51 mV | met |
| Model INL, stretch | model | model | within 0.391 mV | 0.46 mV | 0.45 mV | 0.51 mV | printed, unmet |
| Model 16x noise against the transistor estimate | model | model | within 15 % | 6.8 % | 7.2 % | 6.8 % | met |
| Column power, 16x row at 20 mV (analog, phase generator, sequencer) | column | extracted core | at most 420 uW | 270.7 uW (227.4 + 8.5 + 34.8) | | | met |
| Sequencer testbench failures | logic | RTL | 0 | 0 (39 cases) | | | met |
| Outputs unknown after reset | logic | RTL | 0 | 0 | | | met |
| Routing violations, stock flow | flow | routed | 0 | 0 | | | met |
| Setup slack, slow and fast, 5 % derate | flow | routed | at least 0 | 240.9 ns | | | met |
| Hold slack, slow and fast, 5 % derate | flow | routed | at least 0 | 0.109 ns | | | met |
| DRC errors, LVS (misca_core.toml) | drc, lvs | layout | 0, match | 0, match for both leaves | | | met |
| Settling residue on the drawn core alone (misca_core.toml) | core_settle | extracted core | at most 0.1 mV | 0.006 mV | 0.007 mV | 0.028 mV | met |

Every planted fault was caught (four in `misca.toml`, one in `misca_core.toml`). The code is
corrected by fixed constants taken once from the typical extracted core: VR = 0.41066 V in the
bench references, and offsets of -190 LSB at 1x (which also adds back the 1x pedestal) and 74 LSB
at 16x in the sequencer (`doc/design_notes.rst`). They were not taken again for this revision, so
the codes moved a little from the run that set them (the design notes' Run time section has them
lever by lever). The column codes are 1551, 1450, 3368 and 4078 at tt, 1410, 1330 and 3090 at
ss_cold and 1717, 1596 and 3703 at ff_hot; against the run of 7a85a67, without the time points
through the start-up, the ss_cold codes at 20 mV and 0.3 V moved by 1 LSB and the others not at
all. The column's power is 270.7 uW, of which the flow's
clock tree draws 18.0 uW (`doc/design_notes.rst`, Sequencer). The flow bench runs once, so its figures stand in the tt
column. The crossings of the supply, temperature and process ranges are in `doc/crossings.rst`.
The OTA gain at the lowest supply when hot (71.90 dB at ff, 3.0 V, 85 C and 69.25 dB at ss,
3.0 V, 85 C, crossings outside CI) and the two unmet stretch rows stand in `signoff/pending` with
their reasons. The datasheet is `doc/datasheet.rst`.

## Run time

CI must land inside 120 minutes on a machine that may have two cores, so a whole `.ci/run` is
held under 180 CPU minutes. The clean-clone run of 3aa0da9 above took 289.4 minutes of user and
1.6 of system time (bash's `time`) on 8 cores, above that budget, and 57.0 minutes of wall time,
above the specification's aim of 30, on a host on which each ngspice bench of a minute or more
took 2.1 to 2.8 times its CPU in the clean-clone run of 7a85a67 on another 8-core host, the
benches unchanged since then included (decision 2.5, offset 2.8, core_loop 2.4, noise 2.7, model
2.1 times). That run, of the same circuits without the time points through the start-up, took
115.8 CPU minutes and 23.8 minutes; on this host the time points cost 5 % more CPU over the first 2 us of the tt 0.3 V
run (121.8 against 115.5 s, side by side). No run of 7a85a67 was made on this host. A second clean-clone run on the same host, of 09a9f43 (documents only after 3aa0da9), in a folder from `mktemp -d`, passed with the same codes in 47.0 minutes and 251.3 CPU minutes, also above the budget. The power row
reads the column run at 20 mV, so no bench repeats a whole-column run. Earlier clean-clone runs
read 209.5 CPU minutes on two cores (4af7333) and 262.2 on eight (37ba1e3) on other hosts. A run
takes about 30 % more CPU beside seven others than alone, and CPU figures move by about a fifth
between runs on one host, so only runs side by side compare. CPU a bench in the run of 3aa0da9,
from the file times of each run folder (one thread a run):

| Bench | Runs | CPU each | CPU total |
|---|---|---|---|
| column | 3 levels x 3 corners + 0.85 V at tt | 14.6 to 28.4 min | 212.5 min |
| planted faults | two model faults, the decision fault, the logic fault | | 12.0 min (runs only) |
| decision | 3 corners + 30 samples | 0.5 to 0.8 min | 20.2 min |
| offset | 30 samples | 0.2 to 0.4 min | 8.8 min |
| model | 3 corners | 2.7 to 2.8 min | 8.3 min |
| core_loop | 3 corners | 1.9 to 2.1 min | 5.8 min |
| noise | 3 corners | 1.2 to 1.7 min | 4.1 min |
| core_settle | 3 corners | 0.8 to 1.0 min | 2.6 min |
| flow, swing, logic, layout, DRC, LVS, pytest, set-up, the fault copies' builds | 1 or 3 each | | about 17 min (the rest of the total) |

The whole-column runs are almost three quarters of it, and a column run is almost all device
evaluation (PSP103 about three quarters of it), about 3.2 Newton iterations a time point, a
quarter of the time points rejected by the truncation-error test, and in CONV about 1,200 time
points a clock.
The levers taken (a row at 0.75 us behind a bias start-up boost, the line multiplexers in the
sequencer's RTL, a run that ends once VALID rises, a 5 ns step cap, a decision bench that
searches in ten strobes, three operating points in place of five in core_loop, the 5 ns step in
offset, core_settle and the model, the CLK pin placed away from the power grid in the flow) and
those that failed are in `doc/design_notes.rst` (Run time), with the codes before and after
each. The column runs with KLU, a 5 ns step cap, time points at the ends of the timers and every
2 ns through the start-up, and the timers' edges are squared up by two inverters each: without
those, Sparse stopped 3 of 8 column runs at ss_cold at levels that no row names, KLU the 0.7 V
run at ss_cold, and KLU without the start-up points the tt run at 0.1 V (design notes, Stalls at
the timer ends). Looser step tolerances would halve a column run, but they stall most runs: ngspice retries
a rejected step from its last Newton iterate, which the compiled PSP103 models read as it is, so
one step whose iterations diverge stops the run (the design notes give the evidence).
`make sweep` runs the column at 17 CDS differences that no row names (outside CI; 338 CPU minutes
at 3aa0da9 on the host of its CI run, 243 to 288 on earlier hosts).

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
runs at one corner with `make sim BENCH=column CORNER=tt` (after the flow, whose power report
the column's power row takes), and `make crossings` runs the short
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
