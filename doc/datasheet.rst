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
``misca_capsw``  CAZ, CS, CFA and CFB with their charge-matched switches              drawn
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
AZO1 ... FAV2 (42 lines)        in     phase 1 and phase 2 enables of the 21 switch lines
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
AZC       1       OTA re-zeroed with X on VCM, CF floats with its charge, CS loads OUT
CONV      13      12 cyclic steps v(k+1) = 2 v(k) - D_k VR and a final comparison
========= ======= ================================================================================

A row takes 23 clocks at 1x (11.5 us) and 38 clocks at 16x (19 us). CODE, GAIN16 and VALID are
loaded at the edge that ends the last step and must be read while VALID is high.

Operation
---------

In normal operation the sequencer chooses the gain in DEC. Comparator H compares OUT, one
reset level less 35 mV, with COL. A CDS difference below 35 mV selects 16x, and the row then
integrates sixteen samples of D. The threshold is untrimmed, and it must hold against the
comparator's offset (20 to 50 mV over corners and mismatch).

The code is CODE = G D / LSB with G = 1 or 16 and LSB = 0.8 V / 4096, clamped to -4096 and
4095. The sequencer forms it from the digits D_k of the 12 steps, adds 1 where the final
comparison finds the last residue above VR/4, and subtracts a fixed offset. A 1x row integrates
with VPI on VCMD while CS transfers, so the held result is (CS/CF) (D - 35 mV) and a CDS
difference of 0.8 V still lies inside the converter's range. The 1x offset (OFFSET_1X, -165 LSB)
adds this pedestal back; the 16x offset is 74 LSB. Both offsets and VR were taken once from the
typical extracted core and are the same at every corner (``doc/design_notes.rst``). Below zero a
1x row reaches about -3900, which only noise and a dark column's offset can ask for.

For production test, TEST deselects the pixel and closes the test switch, so reset and signal
samples see the same level on TIN and the code shows only the column's offset and temporal noise.
FORCE_GAIN forces 1x or 16x. The procedure that takes column FPN and temporal noise from
repeated frames is in ``doc/test_mode.rst``.

Results
-------

RESULTS_TABLE

Plots
-----

The plots are drawn by ``doc/plots.py`` (``make plots``) from the run named in each caption.

PLOTS
