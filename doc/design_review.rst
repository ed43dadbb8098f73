Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked by hand on a
concrete case, the plan was changed, and the change is covered by the test or run named in the last
column. The figures in the failing cases are the review's hand estimates on the plan, made before
any circuit was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - INT moved CS's top plate onto X while its bottom plate sat on X, so both plates joined the X
       island and the charge cancelled. At 0.3 V and 1x the code came out near 8 instead of 1536.
     - blocks function
     - CS keeps its bottom plate on VCM. Its top plate goes to COL in phase A and to X in phase B,
       and CF stays in feedback through INT.
     - ``core_settle`` prints ``int_step_ratio``, the INT output step over (CS/CF) D at 0.8 V and 1x,
       at every corner. The ``column`` bench codes at 20 mV, 0.3 V and 0.7 V.
   * - 2
     - VCMD = VCM - 50 mV put the nominal decision threshold on the 50 mV limit, so about half of the
       mismatch samples would fail.
     - breaks decision rows
     - VCMD = VCM - 35 mV, centred in 20 to 50 mV.
     - ``decision`` bench: rows decision_threshold_corners and decision_threshold_mismatch.
   * - 3
     - The digit weights started at 2^13 and the sign of v0 was negative, so 0.3 V gave -1536 or
       3072, and 1x at 0.8 V wrapped a signed 14-bit word.
     - blocks function
     - v0 = +G (CS/CF) D and CODE = sum of D_k 2^(11-k) plus the final comparison, signed 13 bits,
       clamped.
     - ``logic`` bench cases at 0, +-0.8 V, beyond +-VR and +-0.3 V (row logic_bench_failures), and
       the ``column`` bench codes.
   * - 4
     - Comparator H needs COL in DEC and VREFH in CONV, but no block switched its input.
     - blocks function
     - A break-before-make transmission-gate pair in misca_column, VREFH and VREFL on its ports.
     - ``column`` bench at 0.3 V and 0.7 V (1x decisions), row gain_decision.
   * - 5
     - Switch charge injection on CS's top plate is integrated every sample, and the AZC step moves
       CF's floating plate. Together 8 to 34 LSB at 16x.
     - breaks code rows at 16x
     - Charge-matched gates with half-size dummies on every switch that touches X or G and on the
       top-plate switches of CS, CFA and CFB, plain gates on the bottom plates and on the CS switch
       to OUT, plates placed so that only small parasitics move, VCM near the typical VP.
     - ``column`` bench at 20 mV (rows code_error_typical and code_error_corners), ``offset`` bench.
       The column at the VP extremes ran at sf_cold_3v0 and fs_hot_3v6 (commit 3a206bb,
       ``doc/crossings.rst``); the crossings not run since are listed in ``signoff/pending``.
   * - 6
     - The switched top plate of CS carries 7 to 9 fF, a gain error of 0.5 to 0.8 %, 29 LSB at 0.7 V
       and 1x.
     - breaks code rows
     - Minimum-size switches on that plate, and a fixed gain constant from the typical netlist if
       the rows need one.
     - ``column`` bench at 0.7 V (rows code_error_typical and code_error_corners).
   * - 7
     - The CONV sample phase was missing from the settling budget. CFB swings up to 1.2 V, which
       filled the whole 250 ns at ss_cold.
     - degrades margin
     - VR = 0.4 V halves the steps, the OTA tail carries 30 uA, and the sample phase is in the
       budget.
     - ``core_settle``: row ota_residue at every corner, sample phases included.
   * - 8
     - The CPU time was never summed. Bisection over truncated rows costs hours.
     - misses the CI aim
     - A CPU table, a decision bench that clocks comparator H fast in a held DEC, and the smallest
       netlist for the mismatch rows.
     - CI wall time printed by ``.ci/run`` and recorded in the README.
   * - 9
     - RST overlapping the end of AZR puts reset feedthrough into the dark signal, and an AZR
       sample taken before RST falls puts the floating diffusion's kT/C into the 16x noise.
     - breaks noise and code rows
     - RST falls at least one clock before AZR ends.
     - ``logic`` bench checks the order on every row. The ``noise`` bench samples the reset level
       with RST low. The ``column`` bench at 20 mV shows the dark behaviour.
   * - 10
     - The column must settle the CS kick every sample. With the 8 uA load this needs gm + gmb near
       80 uS, which only a follower of W/L 2.5 or more gives.
     - degrades margin
     - Bench pixel follower of W/L 10, and CS held between COL and VCM from AZR through DEC.
     - ``column`` bench at 0.7 V and 1x.

Review of the first cut
-----------------------

The first cut was read as a whole (netlists, benches, sequencer and one whole ``signoff run``),
and the plan was revised with each fix. A second review of the plan by reading found three more
cases (E1 to E3), which are findings 18, 17 and 14 of the same pass. Figures in the last column
come from the runs listed in the README's results table unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Whole-column transients stopped with "timestep too small" at clock edges, so two column
       rows at tt were not measured.
     - blocks the main rows
     - A 2 ns maximum step in every transient that runs the sequencer through d_cosim. The
       bridges keep ``in_low = in_high``.
     - ``column`` bench at three levels and three corners, ``power`` bench.
   * - 12
     - The noise bench solved its operating points with G and X floating, so the OTA sat at its
       rail and every ``.noise`` result was an open-loop figure.
     - invalidates the headline row
     - Noiseless 1 GOhm paths on every island (G to OUT, X and the floating plates to VCM), and
       the operating point of each configuration printed and checked. A failed check exits
       non-zero.
     - ``noise`` bench prints ``op_*`` figures; test ``test_floating_island_fails`` removes the
       paths from the INT B deck and must see the check fail (OUT at 3.3 V, G at 0.04 V).
   * - 13
     - The noise bench read voltages across switches and referred them with wrong weights, and
       it left out the clear of CF in DEC and the charge that CF splits at AZC.
     - invalidates the headline row
     - One ``.noise`` run per switch opening, reading the voltage across the plates of the
       capacitor that leaves its island, with the weights of the event table.
     - ``noise`` bench; tests of one switch on 1 pF (kT/C within 5 %), of a two-capacitor split
       (kT over the series capacitance) and of every weight of the table.
   * - 14 (E3)
     - The OTA's excess noise factor near 2.7 and no load on OUT during AZC put the 1x noise
       near 650 uV.
     - breaks the 1x noise row
     - OTA with its sinks and mirror at low gm/Id, CS from OUT to VCM in AZC, the first cyclic
       step on CFB's own charge from INT.
     - ``noise`` bench at three corners, ``core_loop`` prints the excess factor (row
       ``ota_excess_noise``).
   * - 15
     - The loop bench measured stand-in switches and bare capacitors, not the core.
     - row does not measure the design
     - The loop runs through ``misca_capsw`` itself, broken at G between the two drawn leaves.
     - ``core_loop`` at three corners, on the extracted leaves once drawn.
   * - 16
     - The decision bench strobed comparator H at 20 MHz, so the kick charge became a mean
       current into COL and the threshold read 13.3 mV at ss_cold.
     - breaks the decision rows
     - One strobe a clock with COL stepped between strobes, and the comparator mended for
       what still misses.
     - ``decision`` bench at three corners and 30 samples.
   * - 17 (E2)
     - A digital gain constant below one capped the 1x code near 4028, so the top of the
       0.8 V range never converted.
     - breaks the 12-bit range
     - The gain is set by the references (VR a few percent above 0.4 V, the same at every
       corner and part), and the sequencer keeps only the offset constants. The positive 1x
       offset then capped the code at 4082, so a 1x row integrates with VPI on VCMD, a pedestal
       of -(CS/CF) 35 mV that OFFSET_1X adds back.
     - Own row ``code_error_near_full_scale``: the ``column`` bench at a CDS difference near
       0.8 V at tt. Sequencer testbench case ``full_scale_pos`` (4095 at 0.8 V at 1x) and
       model test ``test_pedestal_lets_1x_reach_full_scale``.
   * - 18 (E1)
     - CF's top-plate parasitic moved with VP at AZC, 15 to 19 LSB at 16x over the corners.
     - leaves no margin on a code row
     - CF is cleared with both plates on VCM in DEC while X-OUT closes the loop, so INT and the
       return to X after AZC move the same parasitic charge in opposite directions.
     - ``column`` bench at 20 mV at three corners; crossing runs at the VP extremes
       (``doc/crossings.rst``).
   * - 19
     - The first review's noise sums left out the OTA in AZC and the weight of the AZC error.
     - process
     - Every event of the noise table is budgeted as kT/C plus the OTA's share.
     - The ``noise`` bench prints both parts for every event.
   * - 20
     - Nothing loaded OUT during AZR, so the OTA alone added about 99 uV to the held reset.
     - breaks a row
     - CF stays on OUT through AZR and TX.
     - ``noise`` bench, event ``azr``, at three corners.
   * - 21
     - The event budgets left out the OTA's share at AZC, INT phase B and the CONV sample phase.
     - degrades margin
     - Budgets of kT/C plus the OTA's share, about 108 uV at 16x and 380 uV at 1x at 85 C.
     - ``noise`` bench output at three corners.
   * - 22
     - The two halves of CF cleared in DEC each carry weight 1/(2 N g), not 1/(N g).
     - degrades margin
     - Two rows of the event table at 1/(2 N g).
     - Test ``test_two_units_cleared_on_vcm_at_85c``: 49.7 uV at v0.
   * - 23
     - The offset bench stopped at the first residue, so it missed the AZC error that the later
       steps add and read low.
     - degrades margin
     - The bench runs through the second residue with zero digits and refers (v2 - v1) to the
       column.
     - ``offset`` bench, 30 samples (row column_offset_sigma).

Review of the signed-off column
-------------------------------

The signed-off column was read as a design review, and a second reader then worked the revised
plan by hand. Findings 24 to 38 came from those two passes. The rows below are those that this
revision covers; the others stay open for the revisions that build them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The pending list's header said that signoff runs every row, which the crossings and the CI
       run time are not, and the crossings not run since the circuits changed were not listed.
     - hides an open item
     - A header that says every key is the project's own and how each kind is run, and a row for
       each crossing not run on this revision with the run its figures come from.
     - ``signoff/pending`` against ``doc/crossings.rst`` and the git history of its figures;
       ``signoff validate`` of the configuration.
   * - 30
     - The only planted fault that must move a model figure edited the layout script.
     - misses a required fault
     - ``tests/faults/bias_tail_mirror.patch`` draws the VBP diode of ``misca_bias`` three times
       too wide, so the OTA tail and every PMOS mirror on VBP carry about a third of their current.
     - The model INL row: 3.47 mV against 1.56 at tt on a patched copy (``doc/design_notes.rst``,
       Model), and the fault run of ``.ci/run``.
   * - 32
     - Minor gaps in benches and documents (the parts covered here).
     - degrades trust
     - ``wiring()`` fails on a capacitor card it cannot read and the 16x noise agreement is a
       function; the loop bench's worst gain and margin are picked in ``benches/core_loop_post.py``;
       the swing bench prints the load's current drop at the bottom of the swing; the model's
       comparator and offset sigmas are named as tt figures; the documents follow the circuits
       (dummies, comparator inputs, strobe width, up-shifter count).
     - ``tests/test_model.py`` and ``tests/test_core_loop_post.py`` (known answers, both orders,
       missing and garbled input); ``signoff sim`` of swing and core_loop at tt gave the figures of
       the CI run unchanged. Still open: the noise bench's capacitors from the extracted netlist,
       VPI in the noise and core_settle benches' INT phase B, and the crossings not run since the
       circuits changed.
   * - 31
     - CI took 56 minutes on 8 cores and 306 CPU minutes, so on a two-core machine it would pass
       the 120-minute limit of a CI run. Each column run took 14 to 22 CPU minutes.
     - blocks landing
     - A budget of 180 CPU minutes for the whole of ``.ci/run``: the row starts at 0.75 us behind
       a bias start-up boost, the line multiplexers moved into the sequencer, a column run ends
       once VALID rises, a 5 ns step cap, and a decision bench that searches its threshold
       in ten strobes. No row, corner, level or sample was removed.
     - ``.ci/run`` on a clean clone of 4af7333 pinned to two cores (``taskset -c 0,1``): SIGNOFF
       PASS on both configurations in 111.9 minutes and 209.5 CPU minutes (README, Run time). It
       lands on two cores, but the budget of 180 CPU minutes is not reached and stays in
       ``signoff/pending``.
   * - 36
     - The plan's CPU table was stale, and its levers did not reach 180 CPU minutes.
     - blocks landing
     - A table of measured costs a bench (README) and the levers measured one by one
       (``doc/design_notes.rst``, Run time).
     - The two-core run above, with the CPU of each bench in the README; the design notes' table
       of codes and CPU a lever. Still open: the levers reach 209.5, not 180.
   * - 38
     - A whole-column run at tt below 20 mV stopped at 20.56 us in CONV with a time step too
       small. With the new sequencer lines the 20 mV row itself stopped at 16.56 us with Sparse
       and 2 ns.
     - a run that cannot finish fails its row
     - KLU with a 5 ns maximum step, time points at the ends of the dead-time and strobe timers
       and every 2 ns through the start-up, and two inverters that square up each timer's edge in
       ``misca_phase``. A stall is one step
       whose Newton iterations diverge (into NaN inside PSP103), which ngspice retries from that
       iterate, so no smaller step mends it; the stalls met lie at the ends of the dead time and
       the strobe timer, in the supply ramp and in the start-up before the first CLK edge
       (``doc/design_notes.rst``, Run time).
     - Eight levels at ss_cold from 0.05 to 0.65 V that no row names: none stopped, where Sparse
       without the time points and the squared-up timers stopped 3; the tt run at 0.1 V, which
       stopped at 133 ns without the start-up points, ran through with them; the ten column runs
       of the clean-clone CI run of 3aa0da9, ``make sweep`` at tt (17 levels) and 8 mV, 0.1, 0.2
       and 0.5 V at ss_cold and ff_hot ran through (``doc/design_notes.rst``, Run time).
       Still open: a stall is not ruled out at a level or corner not run.

Review of the CPU work
----------------------

The landings that cut CI's CPU time were read as a design review. The row below is the finding
that this revision covers; the others stay open for the revisions that build them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The power bench repeated the column bench's whole-column run at 20 mV at tt (17.7 CPU
       minutes) to average the supplies of the same row.
     - costs CPU
     - The column bench averages both supplies from START to VALID at every level and
       ``benches/column_post.py`` adds the sequencer's flow power; the power row reads the run
       at 20 mV, and the power bench is gone.
     - The power row on the column run at tt; tests of the sum, of a figure in watts and of
       missing or garbled supplies; the CPU table of the README.

Found in the column's own runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Hold of AZC phase 2 and CONV 0 phase 1 (CFA alone, OUT at VCM + VR): 54.2 deg at ss_cold,
       never measured.
     - breaks a row
     - CS stays on OUT there.
     - ``core_loop`` hold copy; the logic bench's model.
   * - L2
     - The datasheet left out the pixel's reset drain, where the 16x range ends and the conditions
       of the VBNL drift run.
     - hides an assumption
     - VRD 2.5 V, code 4022 and the ``bias_start`` conditions stated.
     - The datasheet against the column fixture and the bench.
