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

The figures below come from one whole `signoff run signoff/misca.toml` and `signoff run
signoff/misca_core.toml` in the working tree of this revision (8 cores), outside the clean-clone
CI run. That clean-clone `.ci/run` (8 cores, env -i, empty HOME, CI=true) exited 0 with SIGNOFF OPEN on both configurations in 3722 s, near 62 minutes, above the 30-minute aim because each column run takes about 20 CPU minutes. The integrator core's two leaves, `misca_ota` and
`misca_capsw`, are drawn (`layout/misca_core.py`) and simulated extracted (capacitance only). Every
other block is simulated from its schematic with estimated wire loads. Noise figures are .noise
estimates of each switch opening with kT/C from the extracted capacitances, combined over the row
with the averaging by `benches/noise.py`, because ngspice has no periodic noise analysis.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain decision at 20 mV, 0.3 V, 0.7 V | column | correct | correct | correct | correct | met |
| Code error, typical (20 mV, 0.3 V, 0.7 V) | column | 8 LSB | 0.45, 0.23, 0.47 | | | met |
| Code error, every corner (20 mV, 0.3 V, 0.7 V) | column | 20 LSB | 0.45, 0.23, 0.47 | 11.2, 3.9, 5.8 | 16.9, 7.6, 9.6 | met |
| Code error near full scale (own row, 0.797 V at 1x) | column | 8 LSB | 2.2 (code 4078) | | | met |
| Column swing | swing | at least 1.0 V | 1.40 V | 1.34 V | 1.45 V | met |
| OTA gain in the loop, worst configuration | core_loop | at least 72 dB | 80.1 dB | 82.8 dB | 76.4 dB | met |
| OTA phase margin, worst configuration | core_loop | at least 60 deg | 69.4 | 66.6 | 70.0 | met |
| OTA excess noise factor (own row) | core_loop | at most 1.5 | 1.314 | 1.316 | 1.311 | met |
| Settling residue, 250 ns phases | core_settle | at most 0.1 mV | 0.123 mV | 0.111 mV | 0.125 mV | open: rshunt=1e12 drains the G island (0.003 mV at tt with rshunt=1e15) |
| Dark noise at 16x | noise | at most 120 uVrms | 82.0 | 72.6 | 99.7 | met |
| Dark noise at 1x | noise | at most 450 uVrms | 318 | 284 | 366 | met |
| Dark noise at 16x, stretch | noise | at most 60 uVrms | 82.0 | 72.6 | 99.7 | printed, unmet |
| Gain decision threshold | decision | 20 to 50 mV | 34.9 mV | 35.8 mV | 34.4 mV | met |
| Decision threshold, 30 mismatch samples | decision | 20 to 50 mV | 27.1 to 40.7 mV | | | met |
| Column offset sigma, 30 samples | offset | at most 0.5 mV | 0.107 mV (mean 0.57) | | | met |
| Column power, 16x row (analog, phase generator, sequencer) | power | at most 420 uW | 250.3 uW (224.3 + 9.2 + 16.8) | | | met |
| Sequencer testbench failures | logic | 0 | 0 (38 cases) | | | met |
| Outputs unknown after reset | logic | 0 | 0 | | | met |
| Routing violations, stock flow | flow | 0 | 0 | | | met |
| Setup slack, slow and fast, 5 % derate | flow | at least 0 | 238.6 ns | | | met |
| Hold slack, slow and fast, 5 % derate | flow | at least 0 | 0.105 ns | | | met |
| Model INL, model noise agreement | model | 1.56 mV, 15 % | | | | open: the model is not built |
| Settling residue on the drawn core alone (misca_core.toml) | core_settle | at most 0.1 mV | 0.123 mV | 0.111 mV | 0.125 mV | open: as above |

The code is corrected by fixed constants taken once from the typical extracted core: VR =
0.41066 V in the bench references and offsets of 14 LSB (1x) and 74 LSB (16x) in the sequencer
(`doc/design_notes.rst`). The flow bench runs once, so its figures stand in the tt column. The
crossings of the supply, temperature and process ranges are in `doc/crossings.rst`, and every open
row and part stands in `signoff/pending` with its reason.

## Use

Set-up, then the main job with the tests:

```
make setup
make test
```

`make setup` installs the Python packages of `requirements.txt`. `make test` builds the sequencer
for d_cosim, draws the core's two leaves (`make layout`), takes the sequencer through the stock
OpenROAD flow (`make flow`, about 2.5 minutes on two cores), runs the Python tests and then
`signoff run` on `signoff/misca.toml` (the column, kind models) and `signoff/misca_core.toml` (the
drawn core, kind analog: DRC, LVS, extraction and its settling row). While designing, one bench
runs at one corner with `make sim BENCH=column CORNER=tt`, and `make crossings` runs the short
benches at the crossings of `doc/crossings.rst`.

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
| `doc/` | design notes, the design review table, the crossings, the sequencer notes and layout plots |
