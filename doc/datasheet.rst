MISCA column readout
====================

MISCA is one column of a column-parallel readout for pinned-photodiode CMOS image sensors on
IHP SG13G2. The column line of a pixel is read with correlated double sampling in a
switched-capacitor integrator. A dark row is sampled sixteen times and a bright row once, and the
same OTA and capacitors then convert the held result in redundant 1.5-bit cyclic steps. The code
is a signed 13-bit word over 0.8 V of column-referred full scale (195.3 uV at 1x, 12.2 uV at 16x),
with a flag for the gain.

.. code-block:: text

    pixel --COL--+-- misca_load
      TIN --misca_testsw
                 +-- misca_core (misca_ota + misca_capsw) --OUT--+-- misca_cmp H --+-- misca_lsdn x2
     VCM VCMD VREFP VREFN                                        +-- misca_cmp L --+
     IREF -- misca_bias
           21 switch lines <-- misca_lsup <-- misca_phase <-- misca_seq <-- CLK, RST_N, START

The core holds the reset level on an auto-zero capacitor CAZ between the summing node X and the
OTA's gate G, so X is an offset-free copy of the reset level whenever the OTA is in a loop through
X. CS samples the column and CF, split into the halves CFA and CFB, integrates it with CS/CF =
1/2. All four capacitors are 1 pF cap_cmim units drawn as eight half units in one
common-centroid array.

Blocks
------

================ ==================================================================== =========
Block            Function                                                             View
================ ==================================================================== =========
``misca_load``   long-channel NMOS current sink of the column line                    schematic
``misca_testsw`` transmission gate from the tester pin TIN to COL                     schematic
``misca_ota``    single-ended folded-cascode OTA, sg13_hv                             drawn
``misca_capsw``  CAZ, CS, CFA and CFB, switches charge-matched on X, G and top plates drawn
``misca_core``   joins the two drawn leaves at G, VPI and OUT                         schematic
``misca_bias``   bias lines of the OTA and the load from IREF                         schematic
``misca_cmp``    StrongARM comparator with a NOR hold latch (H and L)                 schematic
``misca_lsdn``   comparator decision down to the 1.2 V domain                         schematic
``misca_lsup``   switch line up to the 3.3 V domain, true and complement              schematic
``misca_phase``  two-phase line drivers with dead time and strobe timers, stdcells    schematic
``misca_seq``    row sequencer, SystemVerilog, through the stock OpenROAD flow        routed
================ ==================================================================== =========

Ports
-----

``misca_column`` (``circuits/misca_column.sp``) is the analog column with its phase generator.
The sequencer's ports are given in ``doc/sequencer.rst``.

=============================== ====== =========================================================
Port                            Dir    Function
=============================== ====== =========================================================
COL                             in     column line of the pixel array
TIN                             in     test input, driven onto COL while TST is high
VCM                             in     common-mode reference, 1.5 V
VCMD                            in     decision reference, VCM - 35 mV
VREFP, VREFN                    in     conversion references, VCM +- VR
VREFH, VREFL                    in     comparator thresholds, VCM +- VR/4
IREF                            in     bias current into the column, 5 uA from VDDA
CLK                             in     2 MHz clock, 1.2 V
AZO_EN ... FAV_EN (21 lines)    in     switch line enables, phase-1 value while CLK is high
TST                             in     test switch enable
CMPH, CMPL                      out    comparator decisions in the 1.2 V domain
VDDA, VSSA                      supply analog, 3.0 to 3.6 V
VDDD, VSSD                      supply logic, 1.08 to 1.32 V
=============================== ====== =========================================================

References and supplies
-----------------------

The references are supplied by the bench, the same for every part and corner. VR is a fraction
of a percent above 0.4 V, so that the integrator's own gain error is taken out ahead of the
converter and 0.8 V at 1x still reaches code 4095.

=========== ============ ==============================================================
Name        Value        Note
=========== ============ ==============================================================
VDDA        3.0 to 3.6 V sg13_hv devices
VDDD        1.08 to 1.32 V sg13_lv devices and sg13g2_stdcell cells
Temperature -20 to 85 C
VCM         1.5 V        50 Ohm, 100 pF at the column in the benches
VCMD        1.465 V      sets the 35 mV gain decision threshold
VREFP       1.91066 V    VCM + VR, VR = 0.41066 V
VREFN       1.08934 V    VCM - VR
VREFH       1.6 V        VCM + VR/4
VREFL       1.4 V        VCM - VR/4
IREF        5 uA         into the column from VDDA
CLK         2 MHz        1 ns edges, CLK high is phase 1
VRD         2.5 V        reset drain of the bench pixel, a hard reset under the 3.6 V row
                         rail (RST, TX and SEL 0 to 3.6 V)
=========== ============ ==============================================================

Timing
------

A row runs from a rising clock edge with START high. Each clock has two 250 ns phases.

========= ======= ================================================================================
Step      Clocks  Operation
========= ======= ================================================================================
AZR       4       pixel reset (RST falls two clocks before the end), OTA auto-zeroed on CAZ with X on COL
TX        3       charge transfer, COL falls by the CDS difference D
DEC       1       CF cleared on VCM, X driven to the reset level minus 35 mV, comparator H decides the gain
INT       1 or 16 phase A samples COL on CS, phase B adds (CS/CF) D to OUT, at 1x with VPI on VCMD
AZC       1       OTA re-zeroed on VCM with CS on OUT and CF floating, then CFA returns
CONV      13      12 cyclic steps v(k+1) = 2 v(k) - D_k VR and a final comparison
========= ======= ================================================================================

A row takes 23 clocks at 1x (11.5 us) and 38 clocks at 16x (19 us). CODE, GAIN16 and VALID are
loaded at the edge that ends the last step and must be read while VALID is high.

After VDDA and IREF come up, ``misca_bias`` charges the column load's bias line with a start-up
path that ends about 0.5 us later. The first START may come at a rising edge 0.75 us after
power-up, as in the column benches. The ``bias_start`` bench (schematic) ramps VDDA from zero in
100 ns and leaves the OTA's loads off the bias lines. There VBNL drifts by at most 7.3 uV over a
row's samples at the corners and crossings, and by 19.4 uV at ff_hot_wcs.

Operation
---------

In normal operation the sequencer chooses the gain in DEC. Comparator H compares OUT, one
reset level less 35 mV, with COL. A CDS difference below 35 mV selects 16x, and the row then
integrates sixteen samples of D. The threshold is untrimmed, and it must hold against the
comparator's offset (20 to 50 mV over corners and mismatch).

The code is CODE = G D / LSB with G = 1 or 16 and LSB = 0.8 V / 4096, clamped to -4096 and
4095. The sequencer forms it from the digits D_k of the 12 steps, adds 1 where the final
comparison finds the last residue above VR/4, and subtracts a fixed offset. A 16x row tops out
at 4022 (about 49.1 mV), because its digit sum stops at 4096 and the 16x offset is taken off, so
the threshold with the comparator's offset must stay below that. A 1x row integrates
with VPI on VCMD while CS transfers, so the held result is (CS/CF) (D - 35 mV) and a CDS
difference of 0.8 V still lies inside the converter's range. The 1x offset (OFFSET_1X, -190 LSB)
adds this pedestal back; the 16x offset is 74 LSB. Both offsets and VR were taken once from the
typical extracted core and are the same at every corner (``doc/design_notes.rst``). Below zero a
1x row reaches about -3900, which only noise and a dark column's offset can ask for.

For production test, TEST deselects the pixel and closes the test switch, so reset and signal
samples see the same level on TIN and the code shows only the column's offset and temporal noise.
FORCE_GAIN forces 1x or 16x. The procedure that takes column FPN and temporal noise from
repeated frames is in ``doc/test_mode.rst``.

Results
-------

All figures of this section come from one run, the clean-clone CI run of commit 3aa0da9
(``.ci/run``, ``signoff run`` of ``signoff/misca.toml`` and ``signoff/misca_core.toml``), unless
a line names another. Each block of the column is a transistor circuit in every bench, and the
corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C) and ff_hot (3.6 V, 85 C) for the analog
supply, with the logic supply at 1.2, 1.08 and 1.32 V. Every figure assumes the bench pixel's
reset drain at VRD = 2.5 V.

Extracted core
~~~~~~~~~~~~~~

In these benches ``misca_ota`` and ``misca_capsw`` are their extracted layouts (capacitance
only), and every other block is its schematic with estimated wire loads. Noise is a .noise
estimate of each switch opening with kT/C from the extracted capacitances, combined over the row.

=============================================== ============ ================== ================ ================
Figure                                          Limit        tt                 ss_cold          ff_hot
=============================================== ============ ================== ================ ================
Gain decision at 20 mV, 0.3 V, 0.7 V            correct      correct            correct          correct
Code error at 20 mV, 0.3 V, 0.7 V (LSB)         8 tt, 20     0.51, 0.34, 1.54   11.6, 0.8, 2.0   13.9, 3.5, 8.8
Code error at 0.796 V, 1x (LSB)                 8            0.07 (code 4078)
OTA gain in the loop, worst (dB)                72 min       80.1               82.7             76.3
OTA phase margin, worst (deg)                   60 min       69.4               66.7             70.0
OTA excess noise factor                         1.5 max      1.314              1.316            1.311
Settling residue, 250 ns phases (mV)            0.1 max      0.006              0.007            0.028
Dark noise at 16x (uVrms)                       120 max      93.9               82.8             107.7
Dark noise at 1x (uVrms)                        450 max      324.6              289.6            370.1
Gain decision threshold (mV)                    20 to 50     34.6               35.1             33.8
Decision threshold, 30 samples (mV)             20 to 50     27.1 to 40.4
Column offset sigma, 30 samples (mV)            0.5 max      0.133
Column power, 16x row at 20 mV (uW)             420 max      270.7
=============================================== ============ ================== ================ ================

The power is 227.4 uW of analog supply over a 16x row at 20 mV (averaged from START to VALID in
the column run), 8.5 uW of the phase generator and 34.8 uW of the sequencer's share from the
flow's power report at 2 MHz. The loop figures are the worst over the integrator's eight
feedback configurations, among them the hold of AZC phase 2 and CONV 0 phase 1 with CS on OUT
(86.0, 75.2 and 84.7 degrees at tt, ss_cold and ff_hot). The mean column offset is
-39.9 mV, the 1x pedestal referred to the column, which ``OFFSET_1X`` removes. The 16x noise
misses the stretch goal of 60 uVrms at every corner.

Drawn core alone (``signoff/misca_core.toml``): zero DRC errors in the kit's KLayout deck and an
LVS match for both leaves, and the same settling residue as above.

Schematic
~~~~~~~~~

The column swing bench holds the pixel, the column line, the load and its bias, all schematic.
The swing runs from the reset level down to the column level where the follower's gain has
fallen to 90 % of its value at the reset level. It is 1.27 V at tt, 1.22 V at ss_cold and 1.31 V
at ff_hot, against at least 1.0 V. At the bottom of the swing the load carries 5.6, 6.1 and
4.9 % less current than at the reset level (``signoff sim`` of the swing bench at commit
6bb2a44), because its drain voltage is then near the edge of
saturation.

Model
~~~~~

The model (``model/column.py``) takes its parameters at each corner from the model bench's block
simulations on the extracted core.

=============================================== ============ ================== ================ ================
Figure                                          Limit        tt                 ss_cold          ff_hot
=============================================== ============ ================== ================ ================
INL with fixed-seed capacitor mismatch (mV)     1.56 max     0.46               0.45             0.51
INL without mismatch (mV)                                    0.57               0.57             0.63
16x noise, model (uVrms)                                     100.2              88.7             115.0
16x noise, transistor estimate (uVrms)                       93.9               82.8             107.7
16x noise agreement (%)                         15 max       6.8                7.2              6.8
1x noise, model (uVrms)                                      351.3              319.8            396.1
=============================================== ============ ================== ================ ================

The INL misses the stretch goal of 0.391 mV. The test-mode procedure (``python3 -m
model.test_mode``, 300 model columns, 64 frames, seed 1, the typical parameters of
``Parameters.typical``) reads a column FPN of 123.2 uV and a temporal noise of 99.8 uV at 16x,
and 128.8 uV and 347.0 uV at 1x. Its FPN takes the offset bench's 1x sigma at both gains.

Logic
~~~~~

The sequencer testbench passes its 39 cases with no unknown output after reset (Icarus 13). The
stock OpenROAD flow routes ``misca_seq`` with no violation, with 240.9 ns of setup slack and
0.109 ns of hold slack over the slow and fast corners with a 5 % derate.

Plots
-----

The plots are drawn by ``doc/plots.py`` (``make plots``) from the ``build/signoff/misca``
folder of the clean-clone CI run named above, and the layout plots by ``layout/plot.py``.

- ``doc/transfer.png``: the model's code transfer at 1x and its INL at each corner (model).
- ``doc/noise.png``: the noise of each switch opening and the row noise at 16x and 1x at each
  corner (extracted core, .noise estimate).
- ``doc/settling.png``: OUT through one CONV amplify and sample phase at tt (extracted core).
- ``doc/misca_capsw.png`` and ``doc/misca_ota.png``: the two drawn leaves.
