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
   * - ss_hot_3v0
     - ss, 3.0 V, 85 C, wcs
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

The figures come from one ``signoff sim benches/crossings.toml`` run of the short benches at
commit 002eecc (rshunt 1e15, 12/8 column load), except the core_loop rows, which come from
``signoff sim benches/crossings.toml core_loop`` at commit 519cc13 (with the hold configuration
and 100 GOhm shunts), the only bench run at ss_hot_3v0 so far. The run of 002eecc came before the
1x pedestal. Only the offset row depends on it, because the offset bench now runs its 1x row with
VPI on VCMD in INT phase B, and it was not run again at the crossings. With the pedestal its single sample reads about 40 mV lower (-39.9 mV mean at tt).

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_3v0
     - ss_hot_3v0
     - sf_cold_3v0
     - fs_hot_3v6
     - ss_cold_bcs
     - ff_hot_wcs
   * - swing, column swing in V (at least 1.0)
     - 1.300
     - not run
     - 1.247
     - 1.279
     - 1.216
     - 1.310
   * - decision, threshold in mV (20 to 50)
     - 34.0
     - not run
     - 35.4
     - 34.3
     - 34.7
     - 35.4
   * - core_loop, gain in dB (at least 72)
     - 71.90 (see below)
     - 69.25 (see below)
     - 82.75
     - 75.88
     - 82.70
     - 76.35
   * - core_loop, phase margin in degrees (at least 60)
     - 66.40
     - 64.78
     - 68.17
     - 69.10
     - 64.03
     - 72.46
   * - core_loop, OTA excess noise factor (at most 1.5)
     - 1.313
     - 1.297
     - 1.320
     - 1.306
     - 1.316
     - 1.311
   * - core_settle, residue in mV (at most 0.1)
     - 0.022
     - not run
     - 0.001
     - 0.021
     - 0.001
     - 0.018
   * - core_settle, INT step over (CS/CF) D
     - 1.0292
     - not run
     - 1.0240
     - 1.0293
     - 1.0300
     - 1.0234
   * - noise, 16x in uVrms (at most 120)
     - 108.0
     - not run
     - 82.6
     - 108.2
     - 91.0
     - 98.3
   * - noise, 1x in uVrms (at most 450)
     - 376
     - not run
     - 288
     - 373
     - 320
     - 337
   * - offset, one sample in mV
     - 1.15
     - not run
     - 1.02
     - -0.96
     - 1.18
     - -0.62

What the crossings showed
-------------------------

- **The OTA gain misses at the lowest supply when hot.** It reads 71.90 dB at ff_hot_3v0 and
  69.25 dB at ss_hot_3v0 in INT and in the CONV sample phase, where OUT sits at 2.05 V, 0.95 V
  below a 3.0 V supply (core_loop at commit 519cc13). The PMOS cascodes of the OTA lose their
  margin at the top of OUT's swing there, so a cascode bias that follows the supply is the next
  step. Both misses stay listed in ``signoff/pending``. With 1 TOhm shunts the bench had found no
  operating point at ff_hot_3v0; with rshunt 1e15 and no option of its own it had read 71.93 dB
  (commit 002eecc). Every phase margin holds, the hold configuration's lowest being 73.6 degrees
  at ss_cold_bcs.
- **The INT gain moves by 0.7 % between the crossings** (1.0234 at ff_hot_wcs to 1.0300 at
  ss_cold_bcs), because the extracted wiring on the CS top plate does not follow the MIM corner.
  At 0.7 V and 1x that is up to 12 LSB of code error on top of the offset.
- The settling residue, swing, decision threshold, noise and the offset stay inside their limits
  everywhere. The noise is highest where the devices are fast and hot (108 uVrms at 16x).

- **The column at the reset-level extremes** (20 mV, 16x, offset constants of this revision)
  converts with the right gain at both crossings. ``signoff sim benches/crossings.toml column``
  (the column part of ``make crossings``) read code 1412 against 1424.36 at sf_cold_3v0 (-12.4
  LSB) and 1711 against 1696.66 at fs_hot_3v6 (+14.3 LSB), inside the 20 LSB of the corner row.
  The 1x pedestal does not act in a 16x row, so these runs hold for it too.
