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
        switch lines <-- misca_lsup x20 <-- misca_phase <-- misca_seq (SystemVerilog)
                                                  CLK, RST_N --+   +-- CODE, GAIN16, VALID
```

The analog blocks run from 3.0 to 3.6 V on sg13_hv devices, the phase generator and the sequencer
from 1.08 to 1.32 V on sg13_lv devices and sg13g2_stdcell cells. The circuits are hand-written
ngspice subcircuits in `circuits/`, one block a file, and the sequencer is `rtl/misca_seq.sv`,
which runs inside the column benches through d_cosim on Icarus Verilog.

## Results

All figures come from one whole `signoff run signoff/misca.toml` on a clean clone of this
revision (8 cores, 27 to 36 minutes of wall time over two such runs), from the schematic: no block is drawn yet. Noise
figures are .noise estimates combined over the row with the averaging, as `benches/noise.py`
writes it out; ngspice has no periodic noise analysis. The bench is named in each row.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain decision at 20 mV, 0.3 V, 0.7 V | column | correct | correct, 0.3 V not run | correct | correct, 0.3 V not run | open: two runs stop in ngspice |
| Code error, typical | column | 8 LSB | 1.8 (20 mV), 2.9 (0.7 V) | | | open: the 0.3 V run at tt stops |
| Code error, every corner | column | 20 LSB | 2.9 | 14.8 | 18.9 | open: two runs stop |
| Column swing | swing | at least 1.0 V | 1.40 V | 1.34 V | 1.46 V | met |
| OTA gain in the loop | core_loop | at least 72 dB | 83.7 dB | 83.9 dB | 83.0 dB | met |
| OTA phase margin, worst configuration | core_loop | at least 60 deg | 83.2 | 80.6 | 83.6 | met |
| Settling residue, 250 ns phases | core_settle | at most 0.1 mV | 0.036 mV | 0.033 mV | 0.044 mV | met |
| Gain decision threshold | decision | 20 to 50 mV | 35.9 mV | 35.7 mV | 35.4 mV | met |
| Decision threshold, 30 mismatch samples | decision | 20 to 50 mV | 29.1 to 41.8 mV | | | met |
| Column offset sigma, 30 samples | offset | at most 0.5 mV | 0.083 mV | | | met |
| Dark noise at 16x | noise | at most 120 uVrms | 181 | 158 | 213 | open: missed |
| Dark noise at 1x | noise | at most 450 uVrms | 727 | 661 | 851 | open: missed |
| Analog supply power, one 16x row | power | 420 uW with logic | 241 uW | | | open: logic share (17.5 uW from the flow) not added |
| Sequencer testbench failures | logic | 0 | 0 (38 cases) | | | met |
| Outputs unknown after reset | logic | 0 | 0 | | | met |
| Routing violations, stock flow | flow | 0 | 0 | | | met |
| Setup slack, slow and fast, 5 % derate | flow | at least 0 | 238.6 ns | | | met |
| Hold slack, slow and fast, 5 % derate | flow | at least 0 | 0.101 ns | | | met |

The code errors are with the fixed gain and offset constants of the sequencer, which were taken
once from the typical schematic (`doc/design_notes.rst`). The rows of the Python model have no bench
yet. The flow rows come from `make flow` and `signoff sim signoff/misca.toml flow`, and the flow
bench runs once, so its figures stand in the tt column. Every open row and part stands in `signoff/pending`
with its reason.

## Use

Set-up, then the main job with the tests:

```
make setup
make test
```

`make setup` installs the Python packages of `requirements.txt`. `make test` builds the sequencer
for d_cosim, takes it through the stock OpenROAD flow (`make flow`, about 2.5 minutes on two
cores), runs the Python tests and then `signoff run signoff/misca.toml`. While designing, one
bench runs at one corner with `make sim BENCH=column CORNER=tt`.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its XSPICE d_cosim and Icarus Verilog bridge, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`.
`signoff run` prints its verdict on its last line, and only `SIGNOFF PASS` is signed
off. Rows and parts that are not met or not built yet stand in `signoff/pending` with their reasons,
and with them the run ends in `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one ngspice subcircuit a block, sizes with their reasons |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the ORFS configuration, constraints and reports of the sequencer |
| `tb/` | the self-checking sequencer testbench |
| `benches/` | ngspice decks, the noise script, the bench pixel and fixtures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, test cases and planted faults |
| `tools/` | the code decoder used by the tests |
| `doc/` | design notes, the design review table and the sequencer notes |
