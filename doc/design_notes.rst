Design notes
============

Each failure met while the column was built, with its cause and the fix. The runs are
``signoff sim`` runs at the corner named, on the schematic until the core was drawn and on the
extracted core (``misca_ota`` and ``misca_capsw``) since, unless the note says otherwise.

Core and column
---------------

- **OTA output held at 0.1 V in every core bench.** The core's port ``FAB`` (the complement of the
  FA line) and its inner node ``fab`` (the bottom plate of CFA) are one node to SPICE, which ignores
  case. The CFA bottom plate was tied to a gate line at 0 V, and through its switch so was OUT.
  We renamed the plate nodes ``cfa_top``, ``cfa_bot``, ``cfb_top``, ``cfb_bot`` and ``cs_top``.
- **1.1 mV of offset on v0 after DEC.** When DEC ended, VPI stepped from VCMD back to VCM with CF
  already in feedback. X moved 35 mV, and its parasitic (about 30 fF with the switch junctions)
  pushed 1 fC into CF. The sequencer now returns VPI to VCM in the second half of DEC, after the
  strobe of comparator H and while CLR still shorts CF. The ``offset`` bench went from 2.4 mV to
  0.28 mV column-referred at tt.
- **Injection on X.** Plain gates on the switches that touch X left about 0.4 mV on v0. Every
  switch on X and G, the CS switches to COL and X, and the top-plate switches of CFA and CFB are
  now charge-matched gates with half-size dummies on both sides (``misca_capsw_swd``, and
  ``misca_capsw_swdw`` for CFB). The CS switch to OUT and the bottom-plate switches stay plain
  gates, because what they inject moves no charge onto an isolated plate.
- **Wrong gain decision at 10 mV.** In the held DEC the comparator's strobe pulled COL, through
  the 4 kOhm input gate, 190 mV down and OUT only 100 mV, so comparator H saw OUT above COL. The
  kick comes from the input pair's gates when the tail falls. Each comparator input now has the
  same RC in front of its gate, so the kick is common mode. With 10 kOhm and 0.1 pF the threshold
  moved from wrong at every strobe to 36.8 mV at tt. A first try with 0.22 pF loaded OUT enough to
  slow the CONV amplify phase to a 0.17 mV residue, so the capacitor was halved. The resistors
  were later raised to 50 kOhm (commit 2ed9549), so that the RC outlasts a decision.
- **No operating point for the whole column.** The 22 up-shifter latches, the self-holding phase
  lines, the strobe latches and the comparator latches are bistable, and gmin and source stepping both failed. The column bench
  ramps its supplies in 100 ns and starts from zero (``uic``).
- **Reset level of 1.95 V.** A soft reset from the 3.6 V row rail left the floating diffusion near
  3.0 V. The bench pixel now resets hard to a fixed 2.5 V drain, which puts VP at 1.44 V (ss_cold),
  1.51 V (tt) and 1.59 V (ff_hot), near VCM = 1.5 V.
- **Column swing read 0.75 V.** The first swing bench called the load out of saturation once its
  current fell 2 %, which the channel-length modulation of the load alone does over 0.7 V. The bench
  now sweeps the floating diffusion and takes the column level where the follower gain falls to 90 %
  of its value at the reset level.
- **CONV amplify residue of 0.58 mV at ss_cold.** In the amplify phase CFB is charged from the DAC
  through two gates of about 15 kOhm each at ss_cold, a 30 ns time constant that the OTA cannot
  hide. A 25 % larger OTA tail only brought it to 0.41 mV. The DAC and CFB bottom-plate gates are
  now 2/0.45 and the CFB top-plate gates 1.5/0.45 with their dummies, and the residue at ss_cold
  is 0.033 mV.
- **Column runs stopped with "timestep too small"** (cause unrecorded, or a level-shifter latch
  node) about 0.3 ns after a clock edge, in 16x rows only, at a different edge in each run. The
  mux select, then in ``misca_phase``, switched within tens of picoseconds of the dead-time
  signal, so an enable about to rise could slip a runt pulse onto SA or SB, which toggle at every
  edge of INT. A delay cell in front of the select mended it (the multiplexers have since moved
  into the sequencer, commit 5b2f5e3), and the shifter latch nodes and
  the comparator outputs carry their estimated wire loads. A 16x row at ss_cold still stopped
  13 ns after the first INT edge, when SB closes. More transient iterations (itl4) did not help
  and a larger gmin did not either. Looser absolute tolerances did: abstol = 1e-11 A and
  vntol = 10 uV, against a reltol of 1e-4 that already allows 150 uV at 1.5 V. Every bench now
  runs with them. The next full run then stopped the 0.3 V rows at tt (0.3 ns after the AZC
  falling edge) and at ff_hot (at an INT edge). A band of 0.4 to 0.6 VDDD on the bridges into
  the sequencer let the tt row through in a short run, but in whole rows every run read a CDS difference
  near 0.3 mV at all three levels, so no row sampled its signal. The band was taken back before
  that cause was found. These two runs are
  open in signoff/pending. Trapezoidal integration for the column decks ran both 0.3 V rows
  through (3.6 LSB at tt, 10.0 LSB at ff_hot), but then the 20 mV rows at tt and ss_cold, the
  0.7 V row at tt and the power row stopped instead, one of them at a latch node of the FBX
  shifter. Gear was kept. The failures move with every change of method or tolerance, which
  points at the shifter latches and the bridges rather than at one device.
- **Offset grew with the CFB gates.** The wider CFB top-plate gates inject more charge than their
  dummies take back when one side of the gate is a low-impedance reference, and each cyclic step
  adds it. The column's offset at tt rose from 22 to 36 LSB. It is removed by the fixed offset
  constant, and its spread over the corners is in the code_error_corners row.
- **Long column runs.** A print step of 2 ns capped the time step at 2 ns. The deck now asks for
  20 ns and lets the step control follow the clock edges, about 170 time points each.

Row steps, offsets and switch drivers
-------------------------------------

These notes come from the revision that clears CF on VCM in DEC, loads OUT with CS during AZC and
runs the first cyclic step on CFB's own charge. Runs are ``signoff sim`` at tt unless named.

- **The column rows stopped with "timestep too small".** A 2 ns maximum time step
  (``tran 20n 20.5u 0 2n uic``) in every transient that runs the sequencer through d_cosim ran all
  column runs through. They now take about 17 CPU minutes each.
- **+36 LSB of offset at 1x in the column, -0.3 mV in the offset bench.** Two causes were found
  with copies of the offset bench. First, the comparators' reset at the end of each CONV sample
  phase kicked OUT just as FBO opened, so CFB sampled the kick (+1.2 mV at the column in the copy).
  The strobes now end with a second RC timer in ``misca_phase``, about 65 ns after their edge
  (63 to 65 ns at tt in ``phase_block``). That alone left the column at +36 LSB. Second, OUT of each
  up-shifter came one inverter after OUTB. With 0.3 ns edges one half of a charge-matched gate
  opened while the other half still conducted, and the dummies' charge of the late half was left
  on X. Delaying ON by 0.25 ns in the vector bench moved its offset from -0.3 mV to +5.1 mV with
  0.4 ns edges, but only to -0.7 mV with 3 ns edges.
- **Slow switch drivers stopped the ss_cold column.** A first mend made the up-shifter's output
  stage weak (2.6 ns edges). The 1x offset fell from 37 to 20 LSB, but the 16x offset rose from 80
  to 95 LSB at tt, and the 20 mV column at ss_cold stopped with "timestep too small" at 18 us. It
  was taken back.
- **Up-shifter skew matched instead.** OUTB's driver now sits behind an always-on transmission
  gate (0.4/0.45 and 0.8/0.45) whose delay matches the extra inverter in front of OUT's driver.
  ``phase_block`` with 20 fF per line gives an OUT-to-OUTB skew at switch-off of 0.13, 0.17 and
  0.12 ns before (tt, ss_cold, ff_hot) and within 0.03 ns after. On the drawn core the column
  offsets at tt fell from 30 to 14 LSB at 1x and from 129 to 85 LSB at 16x, and all column runs
  went through.
- **Digital gain constant removed.** The gain is set by VR (0.4034 V on the schematic core), the
  same for every part and corner, so 0.8 V at 1x reaches the top code. The sequencer keeps only
  the two offset constants.

Drawn core
----------

- **LVS refused the estimated wire loads.** ``cparasitic`` in a drawn leaf's schematic is an ideal
  element. The loads were taken out of ``misca_capsw`` once it was drawn; the wires between the two
  leaves keep theirs in ``misca_core``.
- **Couplings onto G and across CF in the first layout.** The extracted capsw had 4.1 fF from
  cs_top and 1.8 fF from COL onto G (the frozen auto-zero island), and 8.2 fF from CFB's top plate
  to CFA's bottom plate (a 0.8 % radix error in every cyclic step). ``core_settle`` on it showed an
  8.7 mV step at AZC. G now drops straight onto its switch and every crossing is shielded. All
  those couplings are under 0.2 fF, and G to OUT is 0.4 fF (inside the AZO gate).
- **The shields loaded cs_top.** The second layout put 39 fF of wiring on the switched top plate of
  CS, a 4.2 % gain error (``int_step_ratio`` 1.042). The cap corners move the MIM by 10 % but not the
  extracted wiring, so the gain then moves by 0.45 %, 16 LSB at 0.7 V. The CS halves were moved next
  to the switch strip with one short strap (see the README for the extracted figure).
- **OTA redrawn for the resized devices.** The 1 um mirror fingers leave no room for buses over
  the diffusion, so their gates are contacted above the row and the shared VDDA strip drops onto the
  tie below. The 0.8 pF capacitor sits beside the cascodes with its top edge below the sinks. The
  extracted wiring on G is 14.3 fF (21.9 fF in the previous drawing), of which 9.0 fF is to tail, the
  pair's own source and well. G to OUT is under 0.01 fF.

- **Settling residue of 0.11 to 0.125 mV on the extracted core.** ``core_settle`` compares OUT at
  the end of each 250 ns phase with its value 1.7 us later. With the drawn OTA, OUT keeps creeping
  by about 0.08 mV/us long after the loop has settled, at every corner alike, so the row reads 0.123,
  0.112 and 0.125 mV (tt, ss_cold, ff_hot) against 0.1. X rises with OUT while G stays put. With the
  schematic OTA the creep is about a third as fast and the row reads 0.049 mV at tt. Tighter
  tolerances (reltol 1e-5, vntol 0.1 uV), the extracted wiring capacitance, the junction areas and
  ``pre_layout`` of the extracted devices changed nothing, and the DC gate current at G is 1e-17 A.
  The cause is ``rshunt=1e12`` in the ``[spice]`` options. ngspice puts it on every node, also on
  the inner gate node of each device, and the extracted input pair has 20 finger devices where
  the schematic has two. With G floating on 1 pF, the extracted OTA lost 107 uV in 7 us and the
  schematic OTA 19 uV; without rshunt neither moved. With ``rshunt=1e15`` ``core_settle`` reads
  0.003 mV at tt on the extracted core. The same leak acts on the G island through a whole row,
  so it is part of the fixed offsets. The option is now 1e15 in both configurations, the offsets
  were taken again from two column runs at tt (below), and ``core_settle`` reads 0.003, 0.008
  and 0.024 mV at tt, ss_cold and ff_hot, and 0.001 to 0.022 mV at the five crossings.

- **TopVia1 cuts outside TopMetal1 over the dummy row.** The VSSA roof of column gap 3 reaches
  down over the dummy row, below the lower end bar of the TopMetal1 strip, and the cuts that tie
  the strip to the roof were stepped over the whole roof: three of them, at x = 88.9 um, lay on
  Metal5 with no TopMetal1 over them. They joined nothing, so LVS matched, and the kit's TV1.d
  check measures the enclosure only where TopMetal1 has edges round a cut, so the sign-off DRC
  found nothing. A cut is now placed only where the strip or its end bar encloses it by 0.42 um,
  and a KLayout region check run once by hand (not in CI) found no cut from Via1 to TopVia2
  outside either of its metals in either leaf. The extracted capacitances moved by at most
  7 aF.

- **The planted VPI fault caught nothing once the core was drawn.** It swapped the gates of the
  two reference switches in the schematic of ``misca_capsw``, but the benches now simulate the
  extracted layout, so the copy ran unchanged. The circuit fault now swaps the input resistors of
  ``misca_cmp``, which is still simulated from its schematic: the decision threshold then read
  4.6 mV at ss_cold with the walking decision bench, and the search bench that replaced it finds
  no threshold at all (below).

- **The noise bench found no capacitors in the extracted capsw.** The extraction writes ``l=``
  before ``w=`` on each cap_cmim, and the bench read them in one order only. It now reads both
  sizes in any order and fails on a unit with neither; a test covers the extracted order.

Noise
-----

- **Dark noise near 180 uVrms at 16x and 730 uVrms at 1x (tt), first cut.** The estimate itself was
  wrong (findings 12 and 13): four of six operating points had the OTA at its rail, and the bench
  read voltages across switches. The bench now takes one ``.noise`` run per switch opening, reads
  the voltage across the plates of the capacitor that leaves its island, checks each operating
  point and weights each event to the column. With the first-cut OTA (excess factor near 2.7) it
  read 107, 95 and 127 uVrms at 16x and 431, 374 and 504 uVrms at 1x (tt, ss_cold, ff_hot). The
  largest terms at ff_hot were the held reset (115 uV, kT/C 70 uV) and the CONV sample (224 uV).
- **The noise bench ran with the pixel off.** Its pixel is held at the reset level by a noiseless
  1 TOhm from FD to VRD, and with ``rshunt=1e12`` ngspice put a second 1 TOhm from FD to ground, so
  FD sat at 0.63 V, the follower was off and COL lay on the load at 13 mV. The op check read only
  OUT and G, so the row's 82.0, 72.6 and 99.7 uVrms at 16x left out the column's own noise. With
  ``rshunt=1e15`` FD holds 2.496 V and the same bench read 110.4 uVrms at tt and about 126 uVrms at
  ff_hot against 120. The check now also fails a COL outside 1.0 to 2.0 V.
- **The column load's bias set the held reset.** With the pixel and load replaced by an ideal
  source the held reset read 75.1 uV at tt, against 103.5 uV with them and 76.5 uV with only the
  load replaced. The 240/4 load ran in weak inversion (gm near 240 uS at 8 uA, above the follower's
  100 uS), and the 1:6.7 mirror from ``misca_bias`` multiplied the noise of XN4, XP4 and the tail
  bias by 6.7 into COL. The load is now 12/8 at an overdrive near 0.3 V, and VBNL carries 2 pF with
  the mirror diode, so it is filtered above about 300 kHz. The held reset fell to 87.5 uV and the
  16x row to 94.0, 82.9 and 107.9 uVrms (tt, ss_cold, ff_hot). The column swing dropped to 1.27,
  1.22 and 1.31 V against 1.0. A 5 pF filter or a 6/8 load gave 82 to 84 uV at tt, for an area or
  a swing that we did not want to spend.
- **The first row came before the load's bias had settled.** With the 2 pF filter, XP4's 1.2 uA
  takes near 2 us after power-up to charge VBNL at ss_cold, and the column benches started their
  row at 0.75 us. The column level was still falling while AZR held the reset level, so the
  reset on CAZ lagged COL, and at 16x the code at ss_cold read 20.4 LSB high against 20 (4.4 at
  ff_hot). The column and power benches now start the row at 3.25 us (at 2.75 us the 20 mV run at tt stopped with a time step too small at 13.56 us, twice), and the datasheet gives the
  bias 2 us after power-up.
- **Rows from 0.75 us with a start-up boost.** Waiting 3.25 us for the bias cost a tenth of every
  whole-column run. ``misca_bias`` now joins an eight-times copy of XP4 and XN4 to VBNL for the
  first 0.5 us after power-up, timed by a copy of XP2 charging 0.4 pF, so the line heads for its
  level nine times faster at the same current density. XSW opens before XS4 stops the copy, so
  the copy's charge stays on its own side. A first try that switched extra gates onto VBP held
  the bias off, and a switch in the line's own diode moved tens of mV onto VBNL as it opened.
  ``benches/bias_start.sp`` prints the drift of VBNL from the end of AZR to the last 16x sample
  of a row that starts at 0.75 us (schematic). Without the boost, on the bias of 23aff37
  before the start-up path, it read 5445, 14736 and 2266 uV (tt, ss_cold, ff_hot),
  and 3.5, 13 and 1.2 uV for a row at 3.25 us. With it (``signoff sim benches/crossings.toml
  bias_start``, commit 5b2f5e3) it reads 6.7, 7.0 and 7.1 uV, and 5.9,
  7.3, 7.1, 2.0 and 19.4 uV at ff_hot_3v0, sf_cold_3v0, fs_hot_3v6, ss_cold_bcs and ff_hot_wcs.
  VBNL dips about 3.3 mV when the boost ends near 0.57 us and is back before AZR ends; 19.4 uV on
  VBNL moves COL by about 10 uV through the load and the follower, under one 16x LSB. The row
  now starts at 0.75 us in the column and power benches, and the datasheet gives 0.75 us from
  power-up to the first START.

OTA and bias
------------

- **Open-loop gain read 10 dB low.** The 1 MH inductor that closed the DC loop loaded OUT with about
  63 MOhm at 10 Hz. The loop bench uses 1e12 H and reads the gain between 1 and 100 Hz.
- **50 degrees of margin in DEC and INT phase A.** There the load is light and the loop crossed at
  44 MHz, above the fold and mirror poles. On the first-cut OTA a 12/1 cascode, an 8/0.7 mirror
  and 0.1 pF on OUT gave 65 degrees or more at every corner. Those sizes were replaced later
  (below).
- **An rppd between IREF and VBN** gave "voltage greater than vmax" warnings and once an operating
  point with VBN near -4.5e17 V. An always-on hv NMOS replaced it.
- **Failed measures kept old values** and vectors made after ``op`` vanished once ``ac`` opened a
  new plot. Each measure now starts from an impossible value and is checked.
- **Excess noise factor of 2.73.** The first-cut sinks ran at gm/Id 5 and the mirror at 6.9, so
  together they had 1.7 times the gm of the 60/2 input pair (gm/Id 10). The pair is now 100/0.6 at
  15 uA (gm/Id 17), the sinks 4.2/6 at 22.5 uA and the mirror 1/1 at 7.6 uA, both below gm/Id 3,
  which gives 1.31 at every corner. The short pair gate also cuts the G capacitance from 0.35 pF to
  0.14 pF, which the CAZ divider would otherwise add to the noise.
- **Reading the noise factor.** Device names do not survive extraction, so ``@m...[gm]`` cannot
  be used in a signoff run. The loop bench drives a spare OTA at VPI and then at VBN and reads the
  AC voltage at the mirror gate, which gives the pair's and the sinks' gm relative to the mirror's.
  On the first-cut OTA it read 2.732 against 2.733 from the device gm at tt.
- **29 degrees of margin in DEC.** With twice the input gm, DEC and INT phase A crossed near
  80 MHz, and a 16/2 NMOS cascode put its gate capacitance on the fold nodes. A 10/1.5 cascode, a
  1/1 mirror and 0.8 pF on OUT give at least 68 degrees (DEC at ss_cold, where the CLR gate in
  series with CAZ adds a pole of its own).
- **Loop bench without an operating point at ff_hot.** The seven loops needed more than 100 Newton
  iterations, and the transient op that ngspice then ran left OUT 0.6 V from its level, because the
  1e12 H servos never settle. The bench sets ``itl1=1000`` and checks every level after ``op``.
- **Gain of 76 dB at OUT = 1.05 V at ff_hot.** Sinks at gm/Id near 2.3 need 0.64 V, so the fold nodes
  sit close to the sinks' saturation and the NMOS cascode has little room at the bottom of the
  swing. The OTA alone on a DC servo read 69 dB there. A lower VBNC (XN3 at 0.5/18) and a 1.5 um
  cascode bring the loop bench to 76 dB in CONV amplify. The middle of the swing reads 84 dB at
  ff_hot, and tt and ss_cold read 80 and 83 dB at 1.05 V.
- **54 degrees of margin in the hold of AZC phase 2 and CONV 0 phase 1.** There CFA alone sat
  from X to OUT, CFB floated and CS sat on COL, so the feedback factor was near one and OUT carried
  only CFA, the comparators and its wiring. The loop bench had no such copy. With one added (OUT
  at VCM + VR) it read 54.16 deg at ss_cold and 66.18 at tt (commit 3af7d3d, crossover about
  21 MHz). CS now stays on OUT through both phases, as in AZC phase 1, which loads OUT like
  CFB does in the CONV sample phase. The hold then reads 75.20 deg at ss_cold, 85.97 at tt and
  84.73 at ff_hot (commit 519cc13), and DEC is again the worst configuration. The OTA itself is
  unchanged.
- **The model bench misread the hold with CS on OUT.** CS's top plate follows OUT to VCM + v0
  in the hold and couples a charge in proportion to v0 onto the G and X island (X 0.24 mV low in
  the hold of a 0.36 V row at tt), and CS's return to COL at the first amplify takes it back. The
  first residues of the model bench's rows then match those of 3af7d3d within 0.02 mV, but its
  X-to-OUT gain, fitted on lines that held the hold's point, read 1448 against 1850 and the model
  INL 0.54 mV against 0.45 at tt (commit 519cc13). Letting CS float from the first amplify to the
  end of the row (commit c7f6036) restored the fit but kept the charge: the 1x codes at tt fell by
  about 0.2 % (0.7 V read 3361 against 3366.46, 0.85 V 4075 against 4082.71, 16x at 20 mV 1550
  against 1551.37), so that change was taken back. The sequencer is that of 519cc13 again, and
  the model bench leaves the hold out of its X lines (a test of a known core with a kick in the
  hold covers it).
- **Loop bench without an operating point at ff_hot with eight copies.** With the hold copy added
  and 1 TOhm shunts, gmin stepping and source stepping failed at ff_hot, and the transient op left
  every servoed OUT off its level, so the bench printed no figure. 100 GOhm shunts let dynamic gmin
  stepping finish. At tt and ss_cold the gain read at 100 Hz falls by about 0.05 dB with them
  (80.15 to 80.10 dB in CONV amplify at tt), and the margins move by less than 0.01 deg.

Comparator, shifters and phases
-------------------------------

- **Comparator stuck with 24 mV of hysteresis.** A NAND latch sat directly on the StrongARM outputs
  with a state-dependent gate load. An inverter on each output and then a NOR latch removed it.
- **Gain decision threshold of 13 mV at ss_cold.** The decision bench strobed comparator H at
  20 MHz, ten times a clock, so the kick charge of the input pair became a mean current into COL
  through the test gate, and at ss_cold the comparator called OUT above COL with COL 22 mV higher.
  In a row H strobes once in DEC and COL then has 500 ns to recover. The bench then strobed once a
  clock, 250 ns into DEC as in the row (high for 63 ns, as the strobe timer gives it), and stepped
  COL by 1 mV through the test input 200 ns ahead of each strobe. The threshold reads 35.9 mV (tt), 35.7 mV (ss_cold) and 35.4 mV (ff_hot)
  with OUT 35.6 to 35.7 mV below the reset level, and 29.1 to 41.8 mV over the 30 samples at tt
  (sigma 3.1 mV). A copy of the bench that walks down from a held 1x decision turned within the
  same 1 mV step at every corner, so the held state adds no hysteresis and the comparator was
  left as it was.
- **The decision bench walked 45 strobes for a 1 mV answer.** It stepped COL by 1 mV a strobe from
  15 to 55 mV, 25 us of held DEC and about 1.8 CPU minutes a run, 33 runs in CI. It now searches:
  ``benches/decision_search.sv``, built by ``make rtl`` and run in d_cosim, sets the test input's
  CDS difference one bit a strobe from 51.2 mV down to 0.1 mV, from comparator H's decision at
  the strobe before, ten strobes and 6.4 us in all, still one strobe a clock with TIN moved 400 ns
  ahead of it. The deck reads COL ahead of each strobe and Q 50 and 148 ns after it, prints the
  middle of the narrowest bracket between a 16x and a 1x decision, and prints nothing if a
  decision came late, if it saw one decision only, or if the bracket is wider than 0.25 mV. At
  commit 7291da7 the search read 34.62 mV (tt), 35.14 (ss_cold) and 33.76 (ff_hot), with
  brackets of 0.09 to 0.1 mV, and 27.07 to 40.39 mV over the 30 samples at tt (sigma 3.11 mV).
  The walk on the same circuits (commit cc4bbb9, same seeds) read 34.86 mV at tt and 27.12 to
  40.63 mV (sigma 3.14 mV): sample by sample the search reads 0.05 to 0.92 mV lower, 0.40 mV on
  average, because the walk printed the first 1x level of a 1 mV step, the top of its bracket.
  The 30 samples took 13.7 CPU minutes against 93.5 for the walk (both beside other runs). The
  planted fault with swapped comparator inputs gives no threshold at the three corners (the
  search saw one decision only).
- **Up-shifter OUT lagged OUTB by 0.95 ns at ss_cold.** OUT came from the node that rises slowly
  through the weak cross-coupled PMOS. Both outputs now come from the fast pull-down node.
- **Comparator offset sigma of 3.6 mV.** With an 18/1 pair the current-factor mismatch dominated at
  high overdrive. A 9/2 pair and a 4 um tail give 3.08 mV over 8 samples.
- **ngspice reads ``>`` in ``let`` as a redirection.** Comparisons in the benches use ``gt``,
  ``lt`` and ``eq``.
- **A runt strobe.** At the rising edge that ends CONV 12 the ``CLK ? L1 : L2`` mux of the first
  phase generator showed the old L1 until the enable register switched, a pulse of one
  clock-to-output delay on CKH and CKL. The code was not affected because D_12 is sampled at that
  edge. The mux has since moved into the sequencer (below), and the strobe lines keep the previous
  phase's enable in a latch until ST has risen.
- **Lines that stay on across a state change glitched off.** In the first cut a line enabled in
  phase 2 whose L1 rose only at the next edge opened for the dead time (FA and FBO from AZC into
  CONV 0), so the CFA top plate floated for about 10 ns. Loading L1 at the falling edge removed it.
- **The line multiplexers moved into the sequencer.** ``misca_phase`` held a mux2 on each of its 21
  lines and a buffered select chain, about a quarter of the column's transistors and so of a column
  run's device evaluation. Each line is now one registered output of the sequencer, the XOR of a
  rising-edge and a falling-edge register, so a line that keeps its level across an edge toggles
  nothing and no clock reaches a line through logic (``doc/sequencer.rst``, Switch lines). The
  phase generator keeps the dead-time gates, the timers and the drivers. It falls from 462 to 246
  transistors and the column from 920 to 704 (counted in the run netlists). A line now changes 1.0 ns after the edge in the column benches (the
  d_cosim delay) and 1.39 to 4.57 ns after it in the routed sequencer, after DTB has fallen (0.22 to
  0.46 ns over the corners and crossings). In ``phase_block`` (``signoff sim
  benches/crossings.toml phase_block``, schematic, commit 5b2f5e3 against cc4bbb9) at the three
  corners and the five crossings, with the enables 1 ns behind CLK, a line opens 1.44 to 1.59 ns after its edge (0.46 to
  0.98 ns with the mux), the dead time between AZO and AZX is 6.6 to 11.9 ns (7.6 to 12.5 ns), the
  on-time and the late-enable time are unchanged to 0.01 ns, and the skew between the two
  up-shifter outputs of a line is at most 0.01 ns. The first cut of the new strobe line let a
  1.2 ns runt through at ff_hot when its enable fell just after ST had risen again, which reached
  2.7 V at the comparator's clock; the latch on the previous enable removed it (largest strobe
  glitch 0.2 mV at every corner). At tt and 0.3 V the code moved from 1451 to 1452 (error 0.05 to
  0.59 LSB) with the lines 0.9 ns later, and a run took 23 % less CPU (two runs side by side on a
  loaded machine, 28.2 and 21.6 CPU minutes).

Sequencer
---------

- **A d_cosim port wider than 32 bits hangs ngspice 45.** The Icarus interface holds one 32-bit
  value a port. The wrapper splits its 40 outputs into 21 and 19 bits.
- **Icarus 13's $countones** returned 7 for a concatenation of two bits indexed by a localparam, so
  the testbench reported conflicts while idle. The pairs are summed as integers.
- **Outputs unknown after time 0** in the testbench: a declaration initialiser of RST_N makes no
  negedge. RST_N starts at x and is driven to 0.
- **Final comparison not caught** when it was removed from a copy: every code case allowed +-1. Two
  exact cases at +-0.4 LSB now depend on the final comparison alone.
- **d_cosim delay of 0.2 ns or less** warned of an output scheduled with an impossible delay at
  power-up reset. The bridge runs with 0.5 ns.
- **The sequencer's share of the power rose from 25.2 to 34.8 uW** when the flow was run again
  for the hold change. Its cells barely changed (670 to 678 after synthesis), but clock tree
  synthesis placed 43 buffers (42 buf_16, 1 buf_8) where it had placed 27 (10 buf_16, 17
  buf_8), and the clock's power went from 8.8 to 18.0 uW in the typical power report (``make
  flow`` at 3af7d3d and at 519cc13). The column's power at 20 mV and tt goes from 260.9 to
  270.5 uW against 420, so the tree's settings were left as they are.

Run time
--------

CI has to land inside 120 minutes on a machine that may have two cores, so the whole of
``.ci/run`` is held under 180 CPU minutes. The clean-clone run of 23aff37 took 306: ten
whole-column runs of 14 to 22 CPU minutes, the power bench's own whole-column run, 33 decision
runs near 1.8 minutes each and about 25 minutes for the rest. Device evaluation is almost all of
a column run's time (about 1,200 of 1,400 seconds in one run), so the levers cut the devices,
the simulated time and the time points. CPU minutes below are user time of one ``ngspice`` run
at tt, taken beside 6 to 12 other runs on the 8 cores, so they compare only within a line of
the table; the clean-clone CI run in the README gives the absolute figures. Codes are at tt, for
20 mV (16x), 0.3, 0.7 and 0.85 V (1x), with the constants unchanged (OFFSET_1X = -190, OFFSET_16X
= 74, VR = 0.41066 V); the code error is against the CDS difference measured on COL.

.. list-table::
   :header-rows: 1

   * - Lever
     - Commit
     - Codes at tt (error in LSB)
     - CPU of one run
   * - none: row at 3.25 us, line multiplexers in ``misca_phase``, Sparse, 2 ns
     - 23aff37
     - errors 0.65, 0.11, 0.37 and 0.80 (README, clean-clone run of e7b1b87 with the same
       circuits)
     - 18.7 minutes at 0.3 V, alone on the machine
   * - bias start-up boost, row at 0.75 us
     - 85627aa
     - 1551 (0.70), 1451 (0.05), 3372 (0.14), 4085 (0.38)
     - 28.2 minutes at 0.3 V, beside 9 runs
   * - line multiplexers in the sequencer's RTL
     - 5b2f5e3
     - 1452 (0.59) at 0.3 V; the other levels not run with this step control
     - 21.6 minutes at 0.3 V beside the run above, 23 % less
   * - run ends 100 ns after VALID
     - 9bac453
     - 1452 (0.59) at 0.3 V, the same to the last digit; 20 mV stopped at 16.56 us with a time
       step too small
     - 16.8 minutes at 0.3 V beside 7 runs, against 21.6 to the end of the 20.5 us
   * - KLU with a 5 ns maximum step
     - b958681
     - 1551 (0.37) at 20 mV, where 9bac453 had stopped; the other levels in the README
     - 19.7 against 22.5 minutes for the whole 20.5 us at 0.3 V, side by side: 164,115 against
       173,825 iterations, 48,473 against 52,916 time points, factor time 81 against 136 s
   * - strobes end with the dead time (strobe timer removed), one clock inverter; taken back
     - 713efd8
     - 1549 (0.34), 1450 (0.26), 3367 (0.60), 4077 (0.92); the clean-clone CI run of f02646e
       stopped at ss_cold and 0.7 V with a time step too small (below)
     - 663 against 899 s at 0.3 V and 1005 against 1352 s at 20 mV (0.74), the four tt runs
       beside three others against the CI run of 87f77e6; 17,196 against 23,368 iterations over
       the first 4 us of the 0.3 V run

- **Where CI stands.** The clean-clone CI run of 87f77e6 (all of these levers) took 285 CPU
  minutes against 306 for 23aff37, above the aim of 180: the ten column runs took 168 minutes (21
  to 22 at 16x, 13 to 15 at 1x, on a fully loaded machine) and the power bench 19, while the
  decision bench fell from about 60 to 16 minutes (README, Run time). The codes there at tt are
  1551 (0.37 LSB), 1450 (0.12), 3367 (0.54) and 4082 (0.71). The side-by-side ratios of the
  table (0.89 for the boost from the 130 s that the wait before 3.25 us cost, 0.77, 0.78 at 1x
  and 0.875) multiply to about 0.47 of a 1x run and 0.60 of a 16x run. The run of 23aff37 came
  from another machine, so the two clean-clone totals do not compare one to one.
  Copies of the CI's tt runs with the timers sharpened (two more inverters behind each timer
  inverter) and trtol at 7 still stalled 52 to 62 ns after an edge: at 6.31 us (0.3 V) and
  7.81 us (0.7 V) with KLU and 5 ns, and at 0.30 us (20 mV) and 11.81 us (0.7 V) with Sparse and
  2 ns. Sharper timer edges do not make trtol 7 usable. The next levers are in the work per run: a cheaper
  up-shifter (264 of the column's 704 transistors) and fewer devices switching at every edge.
- **Where CI stands now.** The clean-clone CI run of d6cd81a (the circuits of 87f77e6 with the
  bench levers below and the flow's CLK pin moved) passed with every column code the same as in
  87f77e6's run, in 61 minutes and 297 CPU minutes. The whole run was slow: the same decks took 22
  to 43 % more CPU than in the run of f02646e two hours before it and the column runs 22 % more
  than in 87f77e6's, so a CPU figure from one run here moves by about a fifth; scaled by the
  column's 1.22 the run is about 243 minutes, still above 180 (README, Run time).
- **XSPICE runs every deck with trtol = 1.** ngspice prints "Reducing trtol to 1 for xspice 'A'
  devices", so a d_cosim deck takes the time-step tolerance seven times tighter than an analog
  one. ``set xtrtol=7`` gives the default back: at 0.3 V it cut the iterations from 173,825 to
  122,022 (30 %) with the code within 1 LSB, but it stalled 3 runs of 4 with a time step too
  small (at 0.7 V at 5.258 us, at 20 mV at 17.31 us, and with KLU at 0.3 V at 7.31 us). It is not
  used. ``option itl4=100`` did not move either stall it was tried on, so they are not Newton
  iteration limits.
- **Where the stalls sit.** Every stall met in these runs, and the one of finding 38, lies 8.5 ns or
  63 to 65 ns after a clock edge: the instants at which the dead-time and strobe timers' RC nodes
  cross the threshold of the unit inverter behind them (``misca_phase``). The strobe line's latch
  also opens there. The run at 20 mV that stopped at 16.56 us with Sparse and 2 ns ran through with
  KLU and 5 ns (code 1551, 0.37 LSB). A copy of that run with Sparse and 2 ns but two more
  inverters behind each timer inverter, which sharpen the edges that the XORs and the strobe
  latch see, ran through as well (code 1550, 0.02 LSB), so the timers' slow edges are a likely
  cause. The timers now have those two inverters, and the column bench time points at the timer
  ends (Stalls at the timer ends, below).
- **Why a stall never recovers.** A stalled run's last message, "timestep too small ... cause
  unrecorded", gives a step of exactly one eighth of the minimum step (6.25e-21 s with the 5 ns
  cap), so it is a Newton failure at the minimum step, not the truncation-error test. Copies of
  two stalled runs (the circuits of 7689bdd, whose strobes ended with the dead time, with
  ``chgtol`` at 1e-12: ss_cold at 20 mV, stopped at 51.1 ns in the supply ramp, and tt at 0.85 V,
  stopped at 5.26 us, 9.8 ns after an edge) were rerun under gdb with the floating-point
  invalid-operation trap armed late in the run: each trapped inside the kit's PSP103 model (a
  square root of a negative argument in an NMOS switch of ``misca_capsw``, and a logarithm of
  -8.47 in a PMOS of ``misca_bias``). At the first trap of the ss_cold copy the Newton iterate held
  2,877 of the 4,411 unknowns beyond 5 V, up to 7e7 V: the iterations of one step had diverged.
  With ``set ngdebug`` every later attempt reports its solution as NaN. The OSDI load routine of
  an ngspice source tree (read here; the sources of ngspice 45 were not) hands the compiled models
  ``CKTrhsOld``, the last iterate, with no prediction from the accepted points such as the
  built-in models make when a step is retried, and PSP103's Verilog-A has no limiting. So one
  step whose iterations diverge stops the run, whatever the step is then cut to, and looser
  tolerances, which take longer steps through the fast edges, stall more often.
- **Breakpoints at the risky instants (tried, not taken).** The copy of the tt 0.85 V stall with
  zero-valued PWL corners every 1 ns from 6 to 14 ns after each edge ran through to 6 us with
  ``chgtol`` at 1e-12: 15,220 Newton iterations and 98 s, against 34,077 and 235 s with the
  configuration's tolerances and no corners (35,032 with the corners). The ss_cold copy ran
  through the supply ramp with corners every 2 ns. The whole column bench with ``chgtol`` at
  1e-12 and zero-valued sources whose corners fall every 2 ns from 5 to 19 ns and every 5 ns from
  50 to 85 ns after each edge and every 4 ns through the supply ramp (``signoff sim`` of the ten
  CI levels and corners on a copy of commit 6f9bede) still stopped in 6 of 10 runs, 8.4 to
  13.8 ns after an edge (the end of the dead time) and once 72 ns after one (the end of the strobe
  timer); the 0.85 V run that ended read 1.46 LSB against 0.71. The looser tolerance takes longer
  steps inside the fast edges themselves, so a diverging step stays likely however the steps
  ahead of an edge are held. Neither was taken with that tolerance; time points at the timer
  ends with the configuration's tolerances are (Stalls at the timer ends, below).
- **Where a half-period's time points go.** These and the next bullets come from copies of CI
  column run folders (extracted core, every other block on its schematic), rerun with one change
  each. A copy of the CI's tt run at 0.3 V (commit 87f77e6) run to 4 us with its time points written out: about 272 accepted points in each 250 ns
  half-period of the INT rows, where the 5 ns cap alone would take 50. About 90 lay in the first
  2 ns after an edge, in steps of 4 to 20 ps while the clock buffers, the dead-time XOR, the DTB
  driver and the strobe latches of ``misca_phase`` switched one after another, 54 at the end of
  the dead time (8 to 15 ns) and 54 where the strobe timer's RC node crossed its inverter (60 to
  70 ns). 27 % of all time points were rejected by the truncation-error test (itl4 at 5 or 20 left
  every count the same, so none was a Newton limit). A whole 1x run of 713efd8 at 0.3 V has
  22,721 accepted and 8,545 rejected points and 101,566 iterations; the twelve CONV steps take
  about 1,200 points a clock against about 410 in INT, because in the sample phase the two
  comparators decide 2 to 5 ns after the edge (about 250 points) and reset with the dead time.
- **What the timers cost.** Copies of that 4 us run with ideal pulses for DTB took 13 % fewer
  iterations, for ST 17 %, for both 37 %. An ideal comparator in place of each timer's slow
  inverter changed nothing, two more inverters behind each (sharper edges, taken since for the
  stalls, below) cost 11 % more, and a
  Schmitt trigger in place of each timer inverter stalled at 2.26 us. The cost is in the gates
  that switch one after another once a threshold is crossed, not in the slow crossing itself.
- **Strobes that ended with the dead time stalled a column run (taken back).** The strobe timer
  (105 kOhm and 1 pF) ends the strobes about 65 ns after their edge (63 to 65 ns at tt), to keep
  the comparators' reset kick away from the phase end (Row steps above). Commit 713efd8 ended them
  with the dead time instead, while every switch is open and OUT holds, dropped the strobe timer
  and the second clock inverter (the dead-time XOR takes either polarity of CLK), and cut
  ``misca_phase`` from 246 to 230 transistors. ``phase_block`` (``signoff sim
  benches/crossings.toml``, schematic, the three corners and the five crossings) gave strobes 6.4
  to 12.1 ns wide, no runt above 0.7 mV and the dead time 6.6 to 12.0 ns as before; ``cmp_block``
  (a block bench of the crossings since then) a decision 2.0 to 2.6 ns after the strobe at 1 mV and
  up to 4.1 ns at 10 mV with the common mode at 1.1 V; the decision bench with an 8.5 ns strobe
  read 34.72, 35.14 and 33.76 mV. The first 4 us of the 0.3 V run took 19 % fewer iterations
  without the strobe timer and 9 % fewer again with one clock inverter (none at all changed nothing
  more), and the four tt levels and the 17 levels of the sweep below ran through. The clean-clone
  CI run of f02646e then stopped at ss_cold and 0.7 V with a time step too small at 8.763 us, 13 ns
  after an edge: the end of the dead time at ss_cold, where the comparators' reset now fell
  together with the lines that close there and with the down-shifters that follow the comparators.
  The phase generator, the decision bench's 63 ns strobe and the documents went back to 374a6f4.
  Moving the reset away from the line edges without the timer's RC is the lever left here.
- **Step controls tried and left.** On the same 4 us: reltol 2e-4 and 5e-4 took 15 and 25 %
  fewer iterations, xtrtol 2 and 3 took 14 and 18 %, a 10 ns cap 2.5 % fewer and a 3 ns cap 4 %
  more; maxord 3, bypass, itl4, a 0.2 ns CLK edge and 100 ps bridge edges changed nothing, and
  trapezoidal integration stalled at 1.0 us. A supply ramp of 30 ns in place of 100 ns took 15 %
  fewer iterations over the first 300 ns only. ``chgtol`` sets the floor of the charge
  tolerance; with reltol 1e-4 the default of 1e-14 C asks every device's charge for 1e-18 C a
  step. At 1e-12 C a copy of the 0.85 V run took 57 % fewer iterations to 6 us with a 3 ns cap
  and 3e-13 C 45 % with 5 ns, but over the ten CI levels and corners 1e-12 C stalled with a time
  step too small in 4 of 6 runs with 5 ns and in 4 of the 5 that ended with 3 ns, 3e-13 C in the
  first 3 that ended, and 1e-12 C with a 1e14 Ohm shunt on every node still in 11 of the 15 that
  ended, during the supply ramp and at the ends of dead times. Each stall is a Newton failure
  that cutting the step down to its minimum does not mend. None of these is taken: the
  tolerances stay those of the configuration.
- **Bench levers.** ``core_loop`` ran each operating point's direct Newton attempt through all
  1000 iterations of itl1 (26 s at tt) before gmin stepping found it, and did five operating
  points; with ``noopiter`` and the noise factor's two excitations on the two loop-gain sweeps it
  does three, in 77 s a corner against 420 s in the CI run of 87f77e6, every figure the same to
  the printed digit. ``offset``, ``core_settle`` and the model's steps run asked ``tran 1n``,
  which caps the step at 1 ns; they now take the column's 5 ns: offset sigma 0.1333 against
  0.1334 mV, settling residues within 3 uV, model INL 0.4531 against 0.4528 mV at tt, 11 against
  24 s an offset sample and 139 against 245 s a model corner.
- **The flow's detailed routing fought one violation.** In the CI run of 87f77e6 detailed routing
  took 7.6 of the flow's 8.8 CPU minutes, about 25 of its iterations on a single Metal3 spacing
  violation between the CLK pin and a VDD via stack of the power grid: the pin placer had put
  CLK on the right edge beside it. ``flow/io.tcl`` places CLK on the bottom edge, and routing now
  ends after 3 iterations (flow 4.7 CPU minutes in the CI run of d6cd81a; slacks and power in
  ``doc/sequencer.rst``, routed).
- **1x runs end early.** A 1x row has its code at 12.25 us, but the bench ran every level to
  20.5 us. The deck now stops 100 ns after VALID rises, reads the code there and measures only the
  samples that lie inside the run. A run whose VALID never rises still runs to 20.5 us and fails
  in ``benches/column_post.py``.

- **The sweep.** ``make sweep JOBS=6`` at commit b958681 ran the column at tt at 17 CDS
  differences that no row names, with KLU and 5 ns. Every level ran through and took the right
  gain. Codes against the CDS difference measured on COL (``benches/sweep.py``):

  ========= ==== ===== ======== ===========
  dcds (mV) gain code  ideal    error (LSB)
  ========= ==== ===== ======== ===========
  0         16   -2    0.36     2.36
  4         16   308   310.56   2.56
  8         16   619   620.87   1.87
  12        16   932   931.12   0.88
  16        16   1241  1241.30  0.30
  25        16   1938  1939.01  1.01
  45        1    214   217.88   3.88
  60        1    287   290.79   3.79
  100       1    481   484.48   3.48
  150       1    724   725.93   1.93
  200       1    965   967.40   2.40
  250       1    1211  1209.72  1.28
  400       1    1934  1933.08  0.92
  500       1    2414  2413.52  0.48
  600       1    2893  2891.49  1.51
  750       1    3608  3606.69  1.31
  800       1    3846  3845.76  0.24
  ========= ==== ===== ======== ===========

  The 1x codes from 45 to 200 mV read 2 to 4 LSB low, where the 1x offset fitted at 0.3, 0.7 and
  0.85 V leaves the levels between them (finding 24 of the review). The 17 runs took 288 CPU
  minutes beside other runs; a 16x run ran 31 minutes and a 1x run 12 to 14 minutes on its
  worker.
  A sweep of the same 17 levels at commit 7689bdd, with the strobes that ended with the dead
  time (taken back above), also took the right gain at every level, with errors of 0.05 to
  3.83 LSB; a level's error moved by at most 1.3 LSB against the table and its code by at most 5,
  with the COL level that the bench measured. It took 243 CPU minutes beside other runs.

- **Stalls at the timer ends (timers squared up, time points taken).** With the three TopVia1
  cuts gone (Drawn core), KLU with a 5 ns cap stopped the clean-clone CI run of 52ae947 at
  ss_cold and 0.7 V with a time step too small at 6.07279 us, 73 ns after a clock edge, where the
  strobe timer ends. Copies of that folder stopped as well with a 4 ns cap (at 9.82 us), a 2.5 ns
  cap (11.32 us), ``rshunt`` 1e12 (2.57 us) and ``gmin`` 1e-11 (6.07 us), and a TopMetal1 strip
  drawn over the three cuts, in place of their removal, stopped it at 4.57 us; KLU with 4.5 ns
  stopped both 20 mV runs. Sparse with 5 ns ran the ten CI runs through (clean-clone runs of
  b0c907c and f782a02), but not the levels between them: ``make sweep`` at f782a02 stopped
  0.2 V at tt at 7.56401 us (64 ns after an edge), ``signoff sim`` at ss_cold stopped 8 mV,
  0.1 V and 0.2 V at 6.07 to 6.57 us (72 to 74 ns after an edge) and ran 0.5 V, and at ff_hot
  ran all four. Each stop repeats at the same instant when its folder is rerun. Two changes were
  tried on copies of the run folders of f782a02, alone and together, with eight levels at ss_cold
  (0.05, 0.12, 0.18, 0.27, 0.35, 0.45, 0.55 and 0.65 V, 1x) as the common test:

  .. list-table::
     :header-rows: 1

     * - Setting
       - Eight levels at ss_cold
       - Other runs
     * - Sparse, 5 ns
       - 3 stop (0.18, 0.45 and 0.55 V, 72 ns after an edge)
       - as above
     * - Sparse, timers squared up
       - 1 stops (0.35 V at 11.8217 us, 72 ns after an edge)
       - ss_cold 8 mV, 0.1 and 0.2 V, which had stopped, ran
     * - KLU, time points
       - none stops
       - ``make sweep`` at tt: all 17 ran with the right gain, errors 0.23 to 3.87 LSB; ss_cold
         0.1, 0.2 and 0.5 V and ff_hot 8 mV, 0.1, 0.2 and 0.5 V ran, and ss_cold 8 mV stopped at
         16.824 us, 74 ns after an edge (Sparse with the time points stopped it at the same
         instant); with dead-time corners at 6 to 12 ns, the stalled copies of ss_cold 0.7 V and
         tt 0.2 V ran (codes 3091 and 965), and of both 20 mV runs with KLU and 4.5 ns (1551
         and 1409)
     * - KLU, time points, timers squared up
       - none stops
       - ss_cold 8 mV ran; see below for the CI run and the sweep

  The time points are three pulse sources on no device whose corners fall 7 to 16 ns and 50 to
  85 ns after each edge, around the ends of the dead-time timer (lines close 8.1 to 13.9 ns after
  the edge) and of the strobe timer (strobes end 52.4 to 83.0 ns after it) over the corners and
  crossings, so ngspice crosses both in steps of 0.3 to 0.5 ns (``benches/column.sp``). The
  squared-up timers put two unit inverters behind each timer's slow inverter in
  ``misca_phase``, so the XORs, the strobe latches, the up-shifters and the comparators see one
  sharp edge; ``phase_block`` (schematic, three corners and six crossings) read the lines closing
  8.1 to 14.1 ns and the strobes ending 52.5 to 83.0 ns after an edge before, and the same runts
  (0.1 mV) and held levels after. The column now has both, with KLU and a 5 ns cap. The
  clean-clone CI run of 7a85a67 ran every column run through with each code within 2 LSB of the
  run of b0c907c (the 0.85 V code 5 LSB lower, 0.07 LSB from its ideal), in 82.6 CPU minutes for
  the ten against 93.6 for f782a02 on the same host.
- **A stall in the start-up (corners every 2 ns up to the first edge).** These column runs have
  the extracted core and every other block on its schematic. ``make sweep`` at
  6c28770 (the circuits and bench of 7a85a67) ran 16 of the 17 levels with the right gain and
  errors of 0.05 to 3.85 LSB, and stopped 0.1 V at 133.27 ns with a time step too small, 33 ns
  after the supplies end their ramp and RST_N rises, before the first CLK edge at 250 ns, where
  no time point held the step below 5 ns. ``signoff sim`` of the same commit ran 8 mV, 0.1, 0.2
  and 0.5 V through at ss_cold and at ff_hot (errors 0.77 to 11.6 LSB). The stop repeated at the
  same instant in a copy of its folder, and a copy with a zero-valued source whose corners fall
  every 2 ns from 0 to 250 ns ran through (code 481, 3.02 LSB from its ideal). The column bench
  has that source since 3aa0da9; over the first 2 us of the tt 0.3 V run it costs 5 % more CPU
  (121.8 against 115.5 s, side by side). The clean-clone CI run of 3aa0da9 ran the ten column
  runs through with each code within 1 LSB of the run of 7a85a67. ``make sweep`` at 3aa0da9 ran
  all 17 levels with the right gain, each code the same as in the sweep of 6c28770 and 0.1 V at
  481 (errors 0.05 to 3.85 LSB), in 338 CPU minutes with eight runs side by side on the host of
  that CI run, and ``signoff sim`` at ss_cold and ff_hot ran 8 mV, 0.1, 0.2 and 0.5 V through
  (errors 0.77 to 12.1 LSB, each code within 1 LSB of 6c28770's).
  No setting makes a stall impossible: a stall is one step whose Newton iterations diverge
  inside PSP103, and the step that meets one moves with any change, so these runs say how often
  the column stops, not that a level or corner not run will not.

Fixed code constants
--------------------

The gain is set by the references and the sequencer removes a fixed offset from every code. Both
were taken once from the typical extracted core (both leaves drawn) and are the same at every
corner:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - From
   * - VR (VREFP - VCM = VCM - VREFN)
     - 0.41066 V
     - ``core_settle`` at tt on the extracted core: ``int_step_ratio`` = 1.02666, the INT step
       over (CS/CF) D, so VR = 0.4 V times that ratio
   * - ``OFFSET_1X``
     - -190 LSB
     - ``column`` at tt with the 1x pedestal, dcds = 0.3, 0.7 and 0.85 V, rshunt 1e15, 12/8
       column load, row at 3.25 us: codes 1427, 3346 and 4055 against 1451.89, 3370.63 and
       4080.8 with -165 in place, so the constant became -190
   * - ``OFFSET_16X``
     - 74 LSB
     - ``column`` at tt, dcds = 20 mV, rshunt 1e15, 12/8 column load, row at 3.25 us: code 1549
       against 1549.65 with 74 in place

With rshunt at 1e15 and the 240/4 load the same runs had given 14 and 73.5 LSB. With the new load
and the row at 0.75 us the 16x offset read 90 LSB, because the bias had not settled (see
Noise), and a constant of 90 put ss_cold 27.5 LSB low once the row waited for the bias. With 74
the clean-clone CI run of e7b1b87 read -12.3 LSB at ss_cold and +13.0 LSB at ff_hot at 20 mV. With rshunt at 1e12 the same
runs had given 85 LSB at 16x, and a build without constants gave
1573 against 1499.2 at ss_cold and 1898 against 1796.2 at ff_hot at 20 mV (16x), a spread of
about 28 LSB around tt. The 1 TOhm on the floating diffusion and on G had drooped the samples
and the held reset level, which is why the 16x offset fell by 11.5 LSB with the option. The 16x offset is mostly the charge that the CS gates leave on X in every sample, which
moves with the gates' overdrive over the corners. The gain part of the first cut (CS top-plate
wiring) is larger on the drawn core, 2.7 % at tt, because the common-centroid array puts 22.7 fF
of wiring on the CS top plate.

The 1x offset capped the top of the range. The column read 14 LSB high at 1x, and the digits and
the final comparison add up to 4096 at most, so with OFFSET_1X taken off after the converter a 1x
row never read above 4082 (the model bench found it first). A CDS difference above 0.7973 V read
4082 where 4095 was due, and the own row at 0.797 V (code 4078 against 4080.2) did not see it. A
digital constant cannot mend this, because v0 above VR overflows the cyclic steps. The offset
now goes negative ahead of the converter. In a 1x row the sequencer puts VPI on VCMD for INT
phase B, the one charge transfer, so X and G sit 35 mV below the held reset while CS transfers.
v0 falls by (CS/CF) 35 mV = 17.5 mV and by the charge of the island's own parasitics, (C_X +
C_G)/CF 35 mV. The three 1x column runs at tt read 24 LSB below the (CS/CF) part alone, which
matches C_X + C_G = 0.145 pF of the model bench (2.5 mV, 26 LSB). ``OFFSET_1X`` = -190 adds the
pedestal back, a CDS difference of 0.8 V leaves v0 about 20 mV inside VR, and below zero a 1x row now
reaches about -3900. A 16x row keeps VPI on VCM through INT, so ``OFFSET_16X`` and every 16x run
are unchanged. The noise bench keeps VPI on VCM in its INT phase B configuration, because one
``signoff sim`` of it at tt with VPI on VCMD there gave the same 325.45 uVrms at 1x (and 93.99 at
16x); VCMD has the same 50 Ohm and 100 pF as VCM.

The ``offset`` bench runs one 1x row from its own switch table (``benches/vectors.py``), and its
INT phase B now has VPI on VCMD as the sequencer gives it. Its 30 samples at tt read a mean of
-39.9 mV, the pedestal referred to the column, and a sigma of 0.133 mV, where the same bench
without the pedestal had read 0.121 mV in the clean-clone CI run of commit 3a206bb. The pedestal's
own mismatch adds about 55 uV. The model takes this sigma as the column offset at both gains, so
its 16x FPN is somewhat high. The model's comparator and offset sigmas (``comparator_sigma_tt``
and ``offset_sigma_tt``) are these tt figures at every corner, because the mismatch rows run at
tt only. ``core_settle`` keeps VPI on VCM in its INT phase B, because its
``int_step_ratio`` is the integrator gain that VR is taken from.

Model
-----

The model (``model/column.py``) takes its parameters from block simulations that
``benches/model.py`` runs at each corner on the extracted core: INT rows and held cyclic steps
through the core's own switches, the OTA with its bias and VPI gate, and the column (pixel, line,
load and its bias) with .noise. These notes come from ``signoff sim`` of that bench.

- **X follows OUT ten times more than the OTA's gain allows.** In the held cyclic steps X falls by
  0.54 mV for each volt of OUT, a gain from X to OUT of 1849 at tt (2059 at ss_cold, 1661 at
  ff_hot), while the OTA block with G driven reads 18400 at tt. The G and X island floats in CONV, and
  the path that moves its charge with OUT was not isolated. It gives a radix error near 0.04 % in
  every step. The model takes its gain from the steps, not from the OTA block.
- **The DAC step depends on the digit.** The gates that an amplify opens move CFA's voltage by
  -0.34, -0.27 and -0.39 mV for D = -1, 0 and +1 at tt, and the step that CFB takes from the
  references is 0.41048 V against VREFP - VCM = 0.41066 V. The model keeps one offset a digit.
- **The AZC offset follows the CDS difference.** X settles 0.25 mV above VCM, plus 0.24 mV for
  each volt of CDS difference, within 4 uV over the five rows at tt. At v0 this is a gain error near
  0.07 % and adds no INL.
- **CFB/CFA is 0.9985 at every corner.** With the finite gain the model INL without mismatch is
  0.74, 0.74 and 0.81 mV (tt, ss_cold, ff_hot). The fixed-seed draw moves CFB/CFA by +0.06 % and
  gives 0.58, 0.58 and 0.66 mV. The plan's budget had 0.2 mV for the finite gain and 1.0 mV for
  mismatch at 2.5 sigma (0.14 %).
- **The 1x code stopped at 4082.** The digits and the last comparison add up to 4096 at most, and
  the sequencer took OFFSET_1X = 14 from that, so a 1x row never read above 4082 however far COL
  fell, and the model's INL ran over the transition levels that lie inside 0 to 0.7973 V. The
  model now carries the 1x pedestal (``pedestal`` and the island term of ``Column.codes``), and
  its typical 1x transfer reaches 4095 at 0.81 V.
- **Model noise is 8 % above the transistor estimate at 16x** (119.2 against 110.4 uV at tt, 105.8
  against 97.4 at ss_cold, 135.8 against 126.1 at ff_hot). Event by event at tt: held reset 111.7
  against 103.5 uV, INT phase A 117.0 against 108.6, INT phase B 89.6 against 81.2, AZC 94.1
  against 82.0, CONV sample 108.4 against 118.0. The column block gives its noise at COL (86 uV with
  CS, CAZ and CF on it, 105 uV with CS alone), and the model adds it whole, while the AZX and SA
  gates filter part of it before it reaches CAZ and CS. The device contributions of the AZR .noise
  run at tt put about 60 uV of the held reset's 104 uV in the load's bias (XN4, XP4 and XP1 of
  ``misca_bias``).
- **A planted fault in a schematic block.** ``cfb_size`` edits the layout script, so a second
  fault that the model must catch sits in a schematic block: ``bias_tail_mirror`` draws the PMOS
  diode on VBP in ``misca_bias`` wider, which cuts the OTA tail and every other PMOS mirror on VBP.
  ``signoff sim`` of the model bench at tt on a patched copy of 1cd0563 read a model INL of
  1.02 mV with the diode twice as wide (the tail at half its current, not caught), 3.47 mV with it
  three times as wide (OTA gain from X to OUT 459 against 1849, caught by the 1.56 mV row), and at
  four times the transfer no longer reached full scale (3,975 transition levels) and the bench
  stopped. The fault draws the diode three times as wide.
- **A step bench that ran away.** The first bench held eight later steps a row with the digits set
  ahead of time. With the planted CFB fault (CFB halves 18.5 um square) OUT left its range, because
  an error doubles in every step, and the fit read a gain of 5. The rows now stop after three later
  steps, and the fault reads CFB/CFA = 1.031 and a model INL of 7.1 mV at tt and ff_hot.

