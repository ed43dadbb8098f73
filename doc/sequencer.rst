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
AZO_EN ... CKL_EN   out    enable of each switch line, one port a line (21)
TST                 out    test switch, static for the row
RST, TX, SEL        out    pixel reset, transfer and select
CODE[12:0]          out    signed two's complement code
GAIN16              out    1 when the row was integrated 16 times
VALID               out    CODE and GAIN16 belong to the last row
=================== ====== ==========================================================

The 21 lines are: AZO, AZX, AZV, CLR, SA, SB, SO (CS top plate to OUT), FA, FAV (both
plates of CFA to VCM), FBX, FBV, FBO, DP, DZ, DN, VPC, VPD, HCOL, HREF, CKH, CKL. Each
enable carries the line's phase-1 value while CLK is high and its phase-2 value while CLK is
low. ``misca_phase`` adds the dead time and ends the strobes CKH and CKL about 65 ns after
their edge.

Row sequence
------------

The state and the phase-2 enables change at the rising edge. The phase-1 enables are loaded
with the next clock's values at the falling edge before it, because they are used only while
CLK is high. At either edge the line outputs therefore switch between two settled words, and
a line that stays on across an edge (FA from AZC into CONV 0) does not open for the dead time.

========= ======= ========================================== ==========================================
State     Clocks  Phase 1                                    Phase 2
========= ======= ========================================== ==========================================
IDLE      --      AZO AZX SA FA FBX FBO VPC HCOL             same
AZR       4       AZO AZX SA FA FBX FBO VPC HCOL             same
TX        3       SA FA FBX FBO VPC HCOL                     same
DEC       1       CLR SA FAV FBV DZ VPD HCOL                 CLR SA FAV FBV DZ VPC HCOL CKH
INT       1 or 16 SA FA FBX FBO VPC HCOL                     SB FA FBX FBO VPC HCOL (VPD at 1x)
AZC       1       AZO AZV SO VPC HREF                        SO FA VPC HREF
CONV 0    1       SO FA VPC HREF CKH CKL                     SA FA FBX VPC HREF and one of DP DZ DN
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
- CS stays on OUT from AZC phase 1 to the end of CONV 0 phase 1. With CFA alone in feedback the
  loop's feedback factor is near one, and without CS the light load on OUT leaves too little
  phase margin (``core_loop``, hold configuration). CS must return to COL at the first amplify:
  its top plate follows OUT to VCM + v0 in the hold and couples a charge in proportion to v0 onto
  the G and X island, which the return takes back. Left floating instead, it made a gain error
  of about -0.2 % at 1x.
- GAIN16 is the inverse of CMPH sampled at the
  edge that ends DEC, unless FORCE_GAIN forces it. The same edge sets the INT length.
- The comparators are strobed at the rising edge that starts each CONV step. The digit
  of a step is sampled at the rising edge that ends it.
- In the CONV 0-11 amplify phases the phase-2 values of DP, DZ and DN come from the comparator
  latches, taken at the falling edge 250 ns after the strobe, so the DAC level follows the
  decision of the same step. DZ is also on in DEC phase 2, for the clear of CFB's bottom plate.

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

Switch lines
------------

Each line output is the XOR of two registers, one loaded at the rising edge with the phase-1
value and one at the falling edge with the phase-2 value, each against the other half. No
clock reaches an output through logic, and a line that keeps its level across an edge toggles
no register. This matters because ``misca_phase`` holds an enabled line through its own
output, so a glitch from a mux on CLK would open that switch for the whole dead time. Every
output is registered, so the lines and the row outputs change only at clock edges.

``misca_phase`` relies on two timing rules at each CLK edge:

- an enable must not change before DTB has fallen, or a newly enabled line would close with
  no dead time,
- a strobe enable must not change before ST has risen, because the strobe latch keeps the
  enable of the previous phase only from that moment on.

Both are met when the enables change no earlier than 1.0 ns after the edge. The flow holds the
routed outputs to that (the minimum output delay in ``flow/misca_seq.sdc``), and the column
benches model it with the 1 ns delay of d_cosim and the 0.5 ns edges of the output bridges.
DTB falls at most 0.35 ns after the edge (``phase_block``, every corner below).

Co-simulation
-------------

``misca_seq_cosim`` wraps the sequencer for d_cosim with Icarus. ``make rtl`` builds
``build/rtl/misca_seq_cosim.vvp``. The Icarus shim of d_cosim maps the first node of a
port to its most significant bit and carries at most 32 bits per port (a 33-bit output
hangs ngspice 45). The outputs are therefore split into ``dout_lines[20:0]`` and
``dout_row[18:0]``. Listed one after the other in the instance, they form a single list
of 40 nodes.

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
0-20    dout_lines[20:0]  AZO_EN AZX_EN AZV_EN ... CKL_EN, in the order of the line list
21-24   dout_row[18:15]   TST RST TX SEL
25-26   dout_row[14:13]   GAIN16 VALID
27-39   dout_row[12:0]    CODE[12] down to CODE[0]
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
HCOL/HREF and AZX/AZV/CLR in every phase. Just after each edge and just before the next, every
line must equal its phase-1 enable while CLK is high and its phase-2 enable, with the DAC
select of the comparators, while CLK is low. The reset test holds every input unknown
through reset and counts unknown output bits.

=================== ======== ==============================
Figure              Result   Run
=================== ======== ==============================
cases               39 of 39 ``benches/logic.sh``, Icarus 13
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
- input delays of 0.5 to 5 ns, counted from the mean clock arrival at the registers once
  the tree is built, and output delays from the same point,
- row outputs timed to the rising edge, with output delays of 0 to 5 ns,
- line outputs timed to both edges, because they change at both, with output delays of
  -1.0 to 5 ns. The minimum of -1.0 ns keeps every line from changing within 1.0 ns of
  either edge (Switch lines above).

The port delays depend on the tree, so the SDC is read again after clock tree synthesis and
the timing is repaired then (``flow/post_cts.tcl``). The falling-edge registers are clocked
through inverters that the flow clones next to them. The hold repair puts about four delay
cells on each line output, and the lines then change 1.39 ns (fast) to 4.57 ns (slow) after
the CLK edge at the port, well inside the dead time of every corner.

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
setup_slack_ns     240.90 (slow)      same; 243.16 at fast
hold_slack_ns      0.104 (fast)       same; 0.319 at slow
logic_uw           25.2               same; typical corner, one 16x row at 2 MHz
cells              890, 14132 um2     ``6_report.log``, without fill cells
================== ================== ========================================

The die is 213.0 um square at 35 % core utilization. The worst setup path is the recovery
check of RST_N at a falling-edge register, and the worst hold path runs from a rising-edge
line register through its delay cells to its output port (AZX_EN). The two line registers
and the hold buffers take the cells from 665 to 890 and the power from 17.5 to 25.2 uW.
The CLK pin sits on the bottom edge (``flow/io.tcl``): on the right edge, where the pin placer
put it, it met a VDD via stack of the power grid on Metal3, and detailed routing took about 25
iterations to clear that one spacing violation; on the bottom edge it finishes after 3.
