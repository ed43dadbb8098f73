Test mode
=========

In a test row the pixel is deselected and ``misca_testsw`` drives COL from the tester pin
TIN. The reset and signal samples then see the same voltage, and the code contains only the
column offset and its temporal noise. FORCE_GAIN holds the gain at 1x or 16x, because the
automatic decision would pick 16x for a zero difference. We convert a fixed TIN level many
times on every column and keep the codes as a frame set (frames x columns).

Inputs
------

============== ================================================================
Input          Setting
============== ================================================================
TEST           asserted for every row of the set
TIN level      one DC level inside the column swing, the same for every frame
FORCE_GAIN     01 for 1x or 10 for 16x, one gain a set
frames         64 (at least 2)
columns        every column of the array, 300 in the model (at least 2)
============== ================================================================

Results
-------

With x(f, c) the code of frame f in column c, F frames and C columns, m(c) the mean of a
column over the frames and s(c)^2 its variance over the frames with F - 1 in the denominator:

================== ========================================================== =========
Result             Definition                                                 Unit
================== ========================================================== =========
temporal noise     temporal^2 = mean over c of s(c)^2                         uVrms
column FPN         fpn^2 = var over c of m(c), C - 1 in the denominator,      uV
                   minus temporal^2 / F
================== ========================================================== =========

Codes are scaled by the column-referred LSB, 0.8 V / 4096 / G (195.3 uV at 1x, 12.2 uV at
16x). The temporal term removes the noise that each column mean still carries. A negative
fpn^2 is floored at zero and flagged, as the means then spread less than the noise explains.

The scatter of fpn^2 is about (fpn^2 + temporal^2 / F) sqrt(2 / (C - 1)), so a small FPN
under large temporal noise needs more frames. The tests keep one such case as a listed miss
(20 uV of FPN under 400 uV of temporal noise reads 18.2 uV over 2000 columns and 32 frames).

Refused frame sets
------------------

The procedure raises an error, rather than give a figure, for these sets:

- an empty set, fewer than 2 frames or 2 columns, or a set that is not two-dimensional
- ragged rows, NaN, non-integer codes, or codes outside -4096 to 4095
- any code on a clamp rail (-4096 or 4095), because a clipped code shrinks both figures

Model run
---------

``python3 -m model.test_mode [parameters.json]`` converts a zero CDS difference 64 times on
each of 300 model columns with their own mismatch draws and the same seed at both gains, and
prints ``fpn_16x_uv``, ``temporal_16x_uv``, ``fpn_1x_uv`` and ``temporal_1x_uv``.
