Sequencer
=========

``misca_seq`` runs one row of the column from a single 2 MHz clock. It drives the
switch enables of the core through ``misca_phase``, the pixel controls and the test
switch, and it forms the signed 13-bit code from the comparator decisions. It is plain
synthesisable SystemVerilog with one clock domain and an active-low asynchronous reset.

Ports
-----

=================== ====== ==========================================================
Port                Dir    Function
=================== ====== ==========================================================
CLK                 in     2 MHz, rising edge; CLK high is phase 1, CLK low phase 2
RST_N               in     asynchronous reset, active low
START               in     a row starts at a rising edge with START high in IDLE
TEST                in     test row: pixel deselected, test switch closed
FORCE_GAIN[1:0]     in     00 and 11 automatic, 01 forces 1x, 10 forces 16x
CMPH, CMPL          in     comparator H and L decisions, held by their latches
L1, L2 (21 lines)   out    enables of each switch line for phase 1 and phase 2
TST                 out    test switch, static for the row
RST, TX, SEL        out    pixel reset, transfer and select
CODE[12:0]          out    signed two's complement code
GAIN16              out    1 when the row was integrated 16 times
VALID               out    CODE and GAIN16 belong to the last row
=================== ====== ==========================================================

The 21 lines are: AZO, AZX, AZV, CLR, SA, SB, SO (CS top plate to OUT), FA, FAV (both
plates of CFA to VCM), FBX, FBV, FBO, DP, DZ, DN, VPC, VPD, HCOL, HREF, CKH, CKL. Each
line is driven as ``CLK ? L1 : L2`` by ``misca_phase``, and the strobes CKH and CKL fall
again about 65 ns after their edge.

Row sequence
------------

The state and the phase-2 enables change at the rising edge. The phase-1 enables are loaded
with the next clock's values at the falling edge before it, because they are used only while
CLK is high. At either edge the phase generator therefore switches between two settled
enables, and a line that stays on across an edge (FA from AZC into CONV 0) does not open
for the dead time.

========= ======= ========================================== ==========================================
State     Clocks  Phase 1                                    Phase 2
========= ======= ========================================== ==========================================
IDLE      --      AZO AZX SA FA FBX FBO VPC HCOL             same
AZR       4       AZO AZX SA FA FBX FBO VPC HCOL             same
TX        3       SA FA FBX FBO VPC HCOL                     same
DEC       1       CLR SA FAV FBV DZ VPD HCOL                 CLR SA FAV FBV DZ VPC HCOL CKH
INT       1 or 16 SA FA FBX FBO VPC HCOL                     SB FA FBX FBO VPC HCOL (VPD at 1x)
AZC       1       AZO AZV SO VPC HREF                        SA FA VPC HREF
CONV 0    1       SA FA VPC HREF CKH CKL                     SA FA FBX VPC HREF and one of DP DZ DN
CONV 1-11 11      SA FA FBV FBO VPC HREF CKH CKL             SA FA FBX VPC HREF and one of DP DZ DN
CONV 12   1       SA FA FBV FBO VPC HREF CKH CKL             SA FA FBV FBO VPC HREF
========= ======= ========================================== ==========================================

A row takes 23 clocks at 1x and 38 at 16x (11.5 us or 19 us).

- RST is high in AZR clocks 0 and 1, so it falls two clocks before AZR ends.
- TX is high in the first TX clock.
- SEL is high from the START edge to the end of CONV 12.
- In DEC both halves of CF are cleared with both plates on VCM while CLR closes the loop.
  Comparator H is strobed at the falling edge, and VPI returns to VCM behind the strobe while
  CF is still off X, so the 35 mV step of X reaches no capacitor that integrates.
- In a 1x row INT phase 2 has VPD in place of VPC, so X sits 35 mV below the held reset while
  CS transfers. The result carries a negative pedestal, and a CDS difference of 0.8 V stays inside
  the converter's range. The phase-2 enables are loaded at the rising edge that ends DEC, with the
  gain decision already known.
- In AZC, CFA and CFB float with v0 while the OTA re-zeroes with CS on OUT. CFA returns in
  phase 2, and CONV 0 amplifies with the charge that CFB kept, so it has no sample phase.
- GAIN16 is the inverse of CMPH sampled at the
  edge that ends DEC, unless FORCE_GAIN forces it. The same edge sets the INT length.
- The comparators are strobed at the rising edge that starts each CONV step. The digit
  of a step is sampled at the rising edge that ends it.
- DP2, DZ2 and DN2 are the only combinational outputs. They follow the comparator latches
  during the CONV 0-11 amplify phases, so the DAC level tracks the decision of the same step.
  DZ2 is also on in DEC phase 2, for the clear of CFB's bottom plate.

Code formation
--------------

Each digit is D = +1 when CMPH is high, -1 when CMPL is low and 0 otherwise. The sequencer
adds D_k 2^(11-k) for k = 0 to 11 and then 1 when the final comparison (D_12) is +1. The
fixed constants of the next paragraph are applied, the result is saturated to the 13-bit
range and loaded into CODE with VALID at the edge that ends CONV 12.

Two parameters hold fixed constants, the same at every corner: ``OFFSET_1X`` and
``OFFSET_16X`` are subtracted from the digit sum in LSB. ``OFFSET_1X`` is negative, because it
also adds back the 1x pedestal. The gain is set by VR in the references, so that 0.8 V at 1x
still reaches 4095. The values in use are taken once from the
typical extracted core and are given, with the run that gave them, in
``doc/design_notes.rst``. VALID stays high until the next START edge. CODE holds until the next row ends,
but GAIN16 changes at the next DEC, so both must be read while VALID is high.

With VR matched to the integrator gain the code is CODE = G D / LSB with LSB = 0.8 V / 4096 at the column. Note
these two properties of the digit sum:

- The digit sum goes no lower than -4095 (every digit -1), so a 1x row with its pedestal
  added back goes no lower than about -3900. Only the upper saturation at 4095 ever acts, for
  example at 0.8 V and 1x.
- The final comparison rounds up from a residue of VR/4, so the code sits about 1/4 LSB
  above the rounded ideal value (1639 for 20 mV at 16x, where G D / LSB is 1638.4).

Test and forced gain
--------------------

TEST is sampled with START and held for the row. During a test row RST, TX and SEL stay
low and TST is high, so both samples see the test input and the code shows the column
offset alone. In IDLE, TST follows TEST one clock late. FORCE_GAIN is read at the edge
that ends DEC.

Reset
-----

RST_N clears the sequencer to IDLE. The enables take their IDLE pattern, the pixel lines,
TST, GAIN16 and VALID go low and CODE goes to 0. No output depends on CMPH or CMPL in
reset or in IDLE, so unknown comparator latches at power-up do not reach the outputs.

Phase generator timing
----------------------

Because L1 is loaded at the falling edge and L2 at the rising edge, the mux in
``misca_phase`` never selects an enable that is changing. Loading both at the rising edge,
as the first cut did, left a line that stayed on across a rising edge open for the dead time
and gave a runt strobe on CKH and CKL at the end of CONV 12.

Co-simulation
-------------

``misca_seq_cosim`` wraps the sequencer for d_cosim with Icarus. ``make rtl`` builds
``build/rtl/misca_seq_cosim.vvp``. The Icarus shim of d_cosim maps the first node of a
port to its most significant bit and carries at most 32 bits per port (a 33-bit output
hangs ngspice 45). The outputs are therefore split into ``dout_high[31:0]`` and
``dout_low[28:0]``. Listed one after the other in the instance, they form a single list
of 61 nodes.

===== ============== ===========
Node  Wrapper bit    Signal
===== ============== ===========
0     din[7]         CLK
1     din[6]         RST_N
2     din[5]         START
3     din[4]         TEST
4     din[3]         FORCE_GAIN[1]
5     din[2]         FORCE_GAIN[0]
6     din[1]         CMPH
7     din[0]         CMPL
===== ============== ===========

======= ================= ================================================
Nodes   Wrapper bits      Signals
======= ================= ================================================
0-31    dout_high[31:0]   AZO1 AZO2 AZX1 ... VPC1 VPC2, in the order of the line list
32-41   dout_low[28:19]   VPD1 VPD2 HCOL1 HCOL2 HREF1 HREF2 CKH1 CKH2 CKL1 CKL2
42-45   dout_low[18:15]   TST RST TX SEL
46-47   dout_low[14:13]   GAIN16 VALID
48-60   dout_low[12:0]    CODE[12] down to CODE[0]
======= ================= ================================================

The output order is that of ``benches/column_fixture.sp``, which names the same lines on
``misca_column``. These model lines ran a 1x and a 16x row in ngspice 45 with the comparators
tied, from the project root:

.. code-block:: spice

   .model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-10 fall_delay=1e-10)
   .model seq d_cosim simulation="ivlng" sim_args=["build/rtl/misca_seq_cosim.vvp"] delay=5e-10
   .model to_volt dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=2e-10 t_fall=2e-10)

We keep the d_cosim delay at 0.5 ns or more. At 0.2 ns and below, ngspice warns that the
reset values at time zero were scheduled with an impossible delay. The path in
``sim_args`` is relative to the folder that ngspice runs in.

Verification
------------

``benches/logic.sh`` builds ``tb/misca_seq_tb.sv`` with Icarus and runs it. The testbench
drives the sequencer from a behavioural column model in real arithmetic: integrator
v0 = G (CS/CF) D with CS/CF = 1/2 (less (CS/CF) 35 mV where VPD is on during a transfer), cyclic residue v(k+1) = 2 v(k) - D_k VR with
VR = 0.4 V, comparators at +-VR/4, and comparator H against COL in DEC (CMPH = 1 above
35 mV). The model reacts to the lines as ``misca_phase`` would drive them, and it flags
any charge transfer, sample or amplify phase with a wrong switch set, a DEC that does not
clear CF on VCM, and an AZC with CF in the loop or CS off OUT. Its column reset
level is 1.62 V against VCM = 1.50 V, so a missed re-zero at AZC changes the code.

The bench checks codes and gain at 0, +-0.8 V, beyond +-VR, +-0.3 V, 20 mV at 16x and
0.4 LSB, the gain decision at 20 mV, 0.3 V and 0.7 V under each FORCE_GAIN, a test row,
START during a row, reset during a row, the RST order, the VALID window, the strobe counts
(14 on CKH, 13 on CKL), the fixed constants on a copy built with other values (the DUT itself
takes OFFSET_1X = -179, the behavioural column's pedestal), and the conflicting sets SA/SB/SO, FA/FAV, FBX/FBV, FBO/DP/DZ/DN, VPC/VPD,
HCOL/HREF and AZX/AZV/CLR in every phase. The reset test holds every input unknown
through reset and counts unknown output bits.

=================== ======== ==============================
Figure              Result   Run
=================== ======== ==============================
cases               38 of 38 ``benches/logic.sh``, Icarus 13
failures            0        ``benches/logic.sh``, Icarus 13
reset_unknowns      0        ``benches/logic.sh``, Icarus 13
=================== ======== ==============================

Stock flow
----------

``make flow`` takes ``misca_seq`` through the ORFS flow of the kit (``flow/config.mk``)
into ``build/flow``, with the parameters at their defaults. Synthesis reads the RTL with
``read_slang``. The flow repairs the slow corner (1.08 V, 125 C) and the fast corner
(1.32 V, -40 C) together, with 0.1 ns of setup and hold margin. The constraints are in
``flow/misca_seq.sdc``:

- the 500 ns clock on CLK, with 0.2 ns of setup and 0.05 ns of hold uncertainty,
- 5 % derates, early and late,
- inputs driven by ``sg13g2_buf_2``, 10 fF on every output and a fanout limit of 8,
- input delays of 0.5 to 5 ns and output delays of 0 to 5 ns, counted from the mean clock
  arrival at the registers once the tree is built.

The phase-2 lines, DP2, DZ2 and DN2 included, are timed to the falling edge because they
are used while CLK is low. The phase-1 lines and the row outputs are timed to the rising
edge. The port delays depend on the tree, so the SDC is read again after clock tree
synthesis and the timing is repaired then (``flow/post_cts.tcl``). The falling-edge
registers are clocked through inverters that the flow clones next to them.

After the flow, ``flow/corner_report.tcl`` times the routed design at each corner in a
session of its own, from the extracted SPEF and the committed SDC. At typical it also
reports the power with the activity of the first 16x row of the testbench. That activity
comes from the routed netlist itself, simulated in Icarus beside the testbench's RTL
(``flow/activity.sv``) with zero delays, so every pin is annotated and glitches are not
counted. The simulation stops if the netlist and the RTL differ at any clock edge.
``benches/flow.sh`` only reads these reports and the routing log.

================== ================== ========================================
Figure             Result             Run
================== ================== ========================================
route_violations   0                  ``make flow``, then ``benches/flow.sh``
setup_slack_ns     238.62 (slow)      same; 239.30 at fast
hold_slack_ns      0.101 (fast)       same; 0.308 at slow
logic_uw           17.5               same; typical corner, one 16x row at 2 MHz
cells              665, 9270 um2      ``6_report.log``, without fill cells
================== ================== ========================================

The die is 187.6 um square at 35 % core utilization. The worst setup path is the recovery
check of RST_N at a falling-edge register, and the worst hold path runs from the RST
register to its output port.
