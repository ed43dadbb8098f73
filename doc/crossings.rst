Crossings
=========

The signed-off corners are tt, ss_cold (ss, 3.0 V, -20 C, passives wcs) and ff_hot (ff, 3.6 V,
85 C, passives bcs). The crossings below take the other ends of the specification's ranges: fast
and hot at the lowest supply, the skewed device corners with the reset level at its extremes, and
the passives at their other corner against the transistors. They are corners of
``benches/crossings.toml`` and run outside CI with ``make crossings``, each block's shortest bench
once and no mismatch. The figures come from that run on the revision of this document, with both
core leaves drawn and extracted and every other block on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ff_hot_3v0
     - ff, 3.0 V, 85 C, bcs
   * - sf_cold_3v0
     - sf, 3.0 V, -20 C, wcs
   * - fs_hot_3v6
     - fs, 3.6 V, 85 C, bcs
   * - ss_cold_bcs
     - ss, 3.0 V, -20 C, bcs
   * - ff_hot_wcs
     - ff, 3.6 V, 85 C, wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_3v0
     - sf_cold_3v0
     - fs_hot_3v6
     - ss_cold_bcs
     - ff_hot_wcs
   * - swing, column swing in V (at least 1.0)
     - 1.443
     - 1.372
     - 1.425
     - 1.342
     - 1.454
   * - decision, threshold in mV (20 to 50)
     - 34.1
     - 35.5
     - 34.3
     - 34.9
     - 35.4
   * - core_loop, gain in dB (at least 72)
     - no result
     - 82.8
     - 75.9
     - 82.8
     - 76.4
   * - core_loop, phase margin in degrees (at least 60)
     - no result
     - 68.2
     - 69.1
     - 64.0
     - 72.5
   * - core_loop, OTA excess noise factor (at most 1.5)
     - no result
     - 1.320
     - 1.307
     - 1.316
     - 1.311
   * - core_settle, residue in mV (at most 0.1)
     - 0.131
     - 0.111
     - 0.128
     - 0.138
     - 0.102
   * - core_settle, INT step over (CS/CF) D
     - 1.0295
     - 1.0243
     - 1.0296
     - 1.0304
     - 1.0237
   * - noise, 16x in uVrms (at most 120)
     - 100.1
     - 72.0
     - 96.9
     - 80.5
     - 90.9
   * - noise, 1x in uVrms (at most 450)
     - 371
     - 282
     - 366
     - 313
     - 332
   * - offset, one sample in mV
     - 1.35
     - 1.18
     - -0.75
     - 1.39
     - -0.46

What the crossings showed
-------------------------

- **The loop bench found no operating point at ff_hot_3v0.** Gmin and source stepping failed and
  the transient operating point had not finished after 20 CPU minutes, so the run was stopped and
  gives no figure. The same bench needs ``itl1=1000`` at ff_hot already. This is a fault of the
  bench's DC servos, not a finding on the OTA, but it stays open until the bench converges there.
- **The settling residue misses at every crossing, as at the corners.** It is the slow creep of
  the extracted OTA described in ``design_notes.rst``, and it is in ``signoff/pending``.
- **The INT gain moves by 0.7 % between the crossings** (1.0237 at ff_hot_wcs to 1.0304 at
  ss_cold_bcs), because the extracted wiring on the CS top plate does not follow the MIM corner.
  At 0.7 V and 1x that is up to 12 LSB of code error on top of the offset.
- Swing, decision threshold, noise and the offset stay well inside their limits everywhere.

- **The column at the reset-level extremes** (20 mV, 16x, with the offset constants of the
  typical core) decides 16x in both runs and codes within 12.3 LSB at sf_cold_3v0 and 16.8 LSB at
  fs_hot_3v6 of the CDS difference times 16, inside the 20 LSB of the corner row.
