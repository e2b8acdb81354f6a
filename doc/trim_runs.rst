Trim runs
=========

The trim bench (trim/bench.tcl) trims a column as the tester does, on the
corner's process at 27 C and 1.80 V, and then reads it with the codes held at
the corner's own temperature and supply. Both runs below use it with the OTA,
CMFB, offset DAC and feedback array extracted, as in the sign-off.

Planted offset
--------------

``make trim-planted`` adds a charge to one line that steps with PH_INJ, worth
58 mV at 25 mV/fC and 1.80 V (LINE_S for +58 mV, LINE_D for -58 mV). It is a
stimulus of the bench and no part of the column. Each case was trimmed at
27 C on the corner's process and held at that corner (build/trim_planted.CORNER.OFFSET.log):

===========  =======  ===============  ========  =========  ===============  =============
held at      planted  read before      OFS code  GAIN code  offset held      gain held
===========  =======  ===============  ========  =========  ===============  =============
ss_cold      +58 mV   +46.9 mV         4         4          +0.88 mV         -0.27%
ss_cold      -58 mV   -43.2 mV         27        4          -0.95 mV         -0.18%
ff_hot       +58 mV   +66.5 mV         refused   refused
ff_hot       -58 mV   -63.0 mV         refused   refused
===========  =======  ===============  ========  =========  ===============  =============

The planted charge is fixed, so its reading follows the MIM capacitance: on the
ss die (cap high) it reads 43 to 47 mV and trims to within 1 mV, while on the
ff die (cap low) it reads 63 to 67 mV. That is beyond the DAC's reach there,
and the procedure refuses both columns with its offset-reach error, for example
"the dark read at OFS 16 GAIN 4 is 66.521 mV, beyond the offset DAC's reach of
-57.142 to 60.829 mV (step 3.6866 mV)". An earlier procedure took the end code
instead and held 7.6 and -8.6 mV, the second just over the 8 mV of offset_held.
The DAC's reach in mV does not follow the MIM, because its charge and the
feedback capacitance scale together. A charge offset of 58 mV at 25 mV/fC is
therefore out of reach on a cap-low die. The column's own raw offset is 1.8 mV
(below), far inside.

Mismatch samples
----------------

``make montecarlo`` runs the trim and parasitic benches at tt with 30
fixed-seed mismatch samples each (build/montecarlo.trim.log and
build/montecarlo.parasitic.log). The sign-off keeps its 8 samples a row.

=================================  ==========  =========  =================
figure                             mean        sigma      range
=================================  ==========  =========  =================
residual offset after trim         +0.37 mV    1.44 mV    -1.88 to +1.85 mV
gain after trim                    -0.02%      0.29%      -0.37 to +0.36%
offset before trim (OFS 16)        +1.79 mV    0.65 mV    +0.55 to +3.29 mV
gain before trim (GAIN 4)          -0.42%      0.13%      -0.72 to -0.14%
DAC step, OFS 0 to 31 over 31      3.766 mV    0.007 mV   3.746 to 3.778 mV
parasitic shift (1 nA, both)       +0.05 mV    0.03 mV    -0.03 to +0.12 mV
parasitic, LINE_S only             -65.99 mV   0.08 mV    -66.18 to -65.79
=================================  ==========  =========  =================

The residual offset is the DAC's quantization (a step of 3.77 mV leaves up to
half a step) rather than mismatch: the auto-zero and the double sampling keep
the raw offset within 0.65 mV rms. Sixteen samples took GAIN = 3 and fourteen
GAIN = 4, because the typical column lies between the two; OFS was 15 in
eleven samples and 16 in nineteen.

The procedure takes the DAC step as the mean over OFS 0 to 31, which varies by
0.2% across the samples. The step at the midscale transition alone (OFS 15 to
16), which an earlier procedure took, varied by 1.35% (0.052 mV) over the same
30 samples in an earlier ``make montecarlo`` run.
