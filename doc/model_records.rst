Model records
=============

The model records use the real-number model of the column where transistor
runs would take far too long: a thousand columns trimmed one by one, or a few
thousand reads for one noise figure. Each record starts with its own model
bench run at tt (``signoff sim signoff/readout.toml model --corner tt``),
which simulates the OTA, CMFB, offset DAC and feedback array extracted and
writes the model's parameters. Every nominal parameter of the records comes
from that run's parameter file, and Icarus Verilog then reads the columns with
the model's row sequence, 10 us a row, VOUT taken 9 us into the row. Neither
record runs in CI.

Reading model columns
---------------------

The model reader (model/reader.tcl) trims many model columns at once with the
production trim procedure. Each column runs the procedure in a coroutine of
its own, and the reader it is given hands each batch of requests to a driver.
The driver writes the requests of every waiting column into one rows file,
runs the model once for all of them and resumes each column with its
readings. A trim of 1024 columns takes five model runs:

===  =======  ========  ==================================================
run  columns  rows      reads
===  =======  ========  ==================================================
1    1024     104       26 rounds of the untrimmed reads
2    1024     1         offset confirm
3    1024     up to 2   offset neighbour, or the two gain reads
4    1024     up to 52  gain reads, or the chosen pair averaged
5    376      52        chosen pair of the columns that read a neighbour
===  =======  ========  ==================================================

Every run draws the noise seed of every column afresh, from a hash of the
column and the run, so no run repeats the read noise of another. The seeds
are hashed rather than counted because the model's noise comes from a linear
congruential generator, in which neighbouring seeds give nearly the same
first draws. The reader fails on a testbench output with a garbled, missing
or out-of-order vout line or without its ``$finish`` note, on a compile
failure and on a wrong count of readings. A refusal by the procedure (an
error of kind TRIM) is a result of its column and does not stop the others.
``tclsh tests/run.tcl`` runs the reader's tests (tests/model/) with the
project's other tests.

Fixed-pattern noise
-------------------

``make fpn`` draws 1024 model columns, trims each with the production
procedure through the model with its read noise on, and then reads every
column without noise at the power-up codes (OFS 16, GAIN 4) and at its
trimmed codes, dark and with 20 fC on the signal line. The spread across the
columns is the fixed-pattern noise. A global offset is not fixed pattern, so
the mean is given beside it.

Each column draws three errors with a fixed seed, from the spreads of
``make montecarlo`` (30 fixed-seed mismatch samples at tt on the extracted
core, Trim runs, Mismatch samples):

=========================================  =========  ==============================================
error                                      sigma      applied to the column as
=========================================  =========  ==============================================
untrimmed offset                           0.647 mV   a charge on IN_S at PH_INJ (below)
untrimmed gain through the test capacitor  0.134%     every CFk divided by 1 + g
DAC step over OFS 0 to 31                  0.19%      all twenty DAC weights times 1 + d
                                                      (0.0071 mV on 3.766 mV)
=========================================  =========  ==============================================

The offset goes on as a charge rather than on the model's OFFSET, because a
mismatch of the switches' injected charge lands on Cf as a charge and scales
with the gain code. We add it to DAC_SS0 and DAC_DS0 alike, so that it reaches
IN_S at every OFS code and leaves every DAC step as it was. The charge is sized
for the drawn offset at GAIN 4 and 1.80 V. The columns drew 0.640 mV, 0.136%
and 0.194%. For these runs the model updates its settling
every 100 ns instead of 20 ns, because the held levels settle long before
they are sampled (TAU 0.23 us against the 3 us of PH_SHS). On 1024 columns
this moved no read by more than 0.25 uV and ran four times faster.

Results of ``make fpn`` on the extracted core at tt (1.80 V, 27 C), with the
model's read noise of 0.978 mV rms during trim. Percentages of VOUT are of the
1.0 V full scale, and the gain is the test-step gain that the procedure trims.

===================================  ===================  ===================
figure                               power-up codes       trimmed codes
===================================  ===================  ===================
dark VOUT, spread across columns     0.640 mV (0.064%)    1.515 mV (0.151%)
dark VOUT, mean                      +1.949 mV            -0.088 mV
20 fC VOUT, spread across columns    0.891 mV (0.089%)    1.973 mV (0.197%)
20 fC VOUT, mean                     466.12 mV            465.83 mV
20 fC less dark, spread              0.631 mV (0.063%)    1.295 mV (0.130%)
largest dark VOUT                    4.01 mV              2.30 mV
columns with dark VOUT over 3 mV     63                   0
test-step gain error, mean           -0.373%              +0.001%
test-step gain error, spread         0.135%               0.278%
largest test-step gain error         0.795%               0.436%
columns over 0.5%                    180                  0
===================================  ===================  ===================

Every one of the 1024 columns was trimmed and none was refused. The codes
went to OFS 15 (539 columns) and 16 (485), and to GAIN 3 (515) and 4 (509).

In plain words, the trim takes the mean offset from 1.95 mV to nearly zero
and the mean gain error from -0.37% to nearly zero, and brings every column
within the specification's trimmed limits, but it more than doubles the
fixed-pattern noise. The reason is where the typical column lies. Its dark
read at OFS 16 is 1.95 mV and the DAC step is 3.77 mV (model bench
dac_step_mv), so it sits almost exactly half a step from both OFS 15 and
OFS 16, and the untrimmed spread of 0.64 mV is small against the step. About
half of the columns then trim to near +1.9 mV and the other half to near
-1.9 mV, and the spread of the dark read grows from the mismatch's 0.64 mV to
the quantization's 1.5 mV. The gain does the same between GAIN 3 and 4,
which lie about 0.37% on either side of the typical column, against a
spread of 0.13%. The map shows the two bands of trimmed columns on either
side of the narrow untrimmed band:

.. image:: figures/fpn_map.png

Read noise still moves a few choices. For 95 columns a neighbouring OFS would
have left a smaller offset (by 0.24 mV on average, 0.71 mV at most), and for
67 columns a neighbouring GAIN a smaller gain error (by 0.035% on average,
0.127% at most). The procedure's own averaged final reads agree with the
noise-free reads within 0.194 mV and 0.030% rms, as 26 reads of 0.978 mV
predict (0.19 mV). An earlier procedure, which chose between neighbouring
codes by single confirm reads, left one column of 1024 over 3 mV and seven
over 0.5% in the same record; the procedure now chooses by its averaged
prediction and lets a confirm read overturn it only beyond 3 sigmas of noise.

A lower fixed pattern would need the typical column on a code rather than
between two, for example half a step of fixed charge on one side of the DAC,
which the specification's symmetric range of +/-62 mV in 4 mV steps does not
give. Nothing in the design was changed for this record.

The run took 186 s on an 8-core machine that was not idle (134 s of trim and
10 s of noise-free reads after the model bench), on two cores at most. The map is drawn by model/fpn_map.gp from the run's data
(build/fpn/fpn_map.dat), both in ``make fpn``.

Signal-to-noise
---------------

``make snr`` reads one nominal model column at the power-up codes at 16
levels of pixel charge, spaced evenly in log from 0.1 to 40 fC, 200 reads a
level with the model's read noise on, and 200 dark reads. Each read carries
the photo charge's shot noise, which the script draws with a fixed seed into
the pixel charge: a Gaussian of sqrt(Q / q) electrons rms. The model's read
noise of 0.978 mV rms (model bench noise_parameter_mv) is 0.857 mV of
amplifier noise (noise_amplifier_mv) and 0.472 mV of the pixel's reset noise
(noise_pixel_mv) in quadrature. The signal is the mean read less the mean
dark read, and the noise is the rms of the level's reads about their mean.
The analytic curve takes the model bench's gain of 23.21 mV/fC (its 20 fC
read less its dark read, over 20 fC) and adds the read noise and
23.21 mV/fC x sqrt(Q q) in quadrature.

Results of ``make snr`` on the extracted core at tt (1.80 V, 27 C):

========  =========  ========  ========  ===========
charge    signal     rms       SNR       analytic
========  =========  ========  ========  ===========
0.100 fC  2.283 mV   1.007 mV  7.11 dB   7.47 dB
0.149 fC  3.522 mV   0.883 mV  12.02 dB  10.92 dB
0.222 fC  5.223 mV   1.074 mV  13.74 dB  14.36 dB
0.331 fC  7.719 mV   0.960 mV  18.11 dB  17.79 dB
0.494 fC  11.536 mV  0.980 mV  21.42 dB  21.19 dB
0.737 fC  17.056 mV  0.977 mV  24.84 dB  24.57 dB
1.099 fC  25.436 mV  1.146 mV  26.93 dB  27.91 dB
1.638 fC  38.068 mV  1.019 mV  31.45 dB  31.19 dB
2.442 fC  56.777 mV  1.097 mV  34.28 dB  34.40 dB
3.641 fC  84.521 mV  1.224 mV  36.79 dB  37.50 dB
5.429 fC  125.95 mV  1.172 mV  40.62 dB  40.47 dB
8.094 fC  187.80 mV  1.343 mV  42.91 dB  43.29 dB
12.07 fC  279.95 mV  1.454 mV  45.69 dB  45.94 dB
17.99 fC  417.59 mV  1.732 mV  47.64 dB  48.42 dB
26.83 fC  622.50 mV  1.906 mV  50.28 dB  50.74 dB
40.00 fC  928.54 mV  2.340 mV  51.97 dB  52.91 dB
========  =========  ========  ========  ===========

=========================================  ===========  ========
figure                                     model reads  analytic
=========================================  ===========  ========
dark read noise                            0.922 mV     0.978 mV
dynamic range, 1.0 V over dark read noise  60.70 dB     60.19 dB
=========================================  ===========  ========

The read noise sets the SNR up to about 11 fC, where the shot noise of
23.21 mV/fC x sqrt(Q q) equals it, and the shot noise above. At the 40 fC full
scale the column reaches 52 dB, about 2 dB under the 54.0 dB of the shot
noise alone. The rms of 200 reads carries about 5% (0.4 dB) of its own, and
the points scatter about the curve by that much. The dark reads happen to
come out 6% under the model's noise parameter, so the measured dynamic range
is 0.5 dB over the analytic one. Note that 40 fC reads 929 mV rather than
1.0 V, because the pixel gain with the feedback array extracted is 7% low
(the open function_tt row), while the dynamic range is taken against the
1.0 V full scale.

.. image:: figures/snr.png

Two runs took 43 and 52 s (37 and 43 s of model bench, 6.5 and 8.2 s of reads
at the model's own 20 ns update) and gave the same figures. The picture is drawn by model/snr.gp from the run's data
(build/snr/snr.dat and build/snr/snr_curve.dat), both in ``make snr``.

Open points
-----------

With the spreads of the 30 mismatch samples, the trim leaves more
fixed-pattern noise than the untrimmed column has, in the dark (1.52 against
0.64 mV) and at 20 fC (1.97 against 0.89 mV), while every column meets the
trimmed limits. The design was not changed for these records.
