# Production trim

Each column has a 5-bit offset DAC (OFS, about 4 mV a step, power-up code 16) and a 3-bit
feedback trim (GAIN, power-up code 4). The tester trims every column at 27 C. The procedure
in `procedure.tcl` averages untrimmed reads at the power-up codes, computes OFS from the dark
read and the measured DAC step, and GAIN from the test-step gain and the design's table of
code gains. It confirms each code with one read and finally reads the chosen pair of codes,
dark and test, to report the residuals.

## Calling the procedure

The tester supplies a reader and calls `::trim::run`:

```tcl
source trim/procedure.tcl
set result [::trim::run [list my_reader $column]]
puts [::trim::format_figures $result]
```

A reader is a command prefix. It is called with one extra argument, a list of requests, and
must return one reading for each request, in the same order. A request is a dict with the
keys `name`, `ofs`, `gain` and `test` (TEST is 0 for a dark read and 1 for a read with the
test step). A reading is a list `{vout_mv vdd}`: VOUT = (SIG_S - SIG_D) - (RST_S - RST_D)
in mV and the supply in V. Requests of the same name within a batch are copies of one read
to be averaged, and every copy must be read afresh.

Recorded reads can be trimmed from the command line:

```
tclsh trim/trim.tcl READINGS
```

READINGS holds one read a line, `OFS GAIN TEST VOUT_MV VDD`, with `#` comments. A key
(OFS GAIN TEST) that is read several times has as many lines, which are handed out in file
order. The figures are printed as `name = value` and the exit status is 0. On an error the
message is printed to stderr and the exit status is 1, and a file with fewer lines for a key
than the procedure asks for is such an error.

## Reads

| batch | reads | codes (OFS, GAIN, TEST) |
|---|---|---|
| untrimmed | 26 rounds of dark16, test16, dark0, dark31 | (16, 4, 0), (16, 4, 1), (0, 4, 0), (31, 4, 0) |
| offset confirm | confirm, and confirm_neighbour if the first is over half a step and 4.5 mV from its prediction | (OFS, 4, 0), (OFS +/- 1, 4, 0) |
| gain confirm | gain_low and gain_high: the predicted code and its neighbour across zero | (OFS, G, 1) |
| chosen pair | 26 rounds of final_dark, final_test | (OFS, GAIN, 0), (OFS, GAIN, 1) |

N = 26 reads are averaged. We take the specification's noise bound of 1.5 mV rms as the read
noise, so that every column that meets its noise row is covered, and 26 is the smallest N for
which 1.5 mV / sqrt(N) is under 0.3 mV. The DAC step is measured from OFS 0 to 31, because
the difference of two neighbouring codes' averages would carry 11% of a step.

OFS is the code nearest to 16 - dark16 / step. The averages know the residual there to about
0.3 mV and one confirm read only to the read noise, so the neighbour on the side the reading
points to is read only when the confirm read is over half a step and also more than 3 sigmas
of read noise (4.5 mV) from its prediction; then the smaller |reading| wins. GAIN is read at
the predicted code and at its neighbour across zero, each against the dark read that the
averages predict at the chosen OFS. The table and the averaged untrimmed gain predict both to
about 0.05%, so the prediction chooses, unless either read lies more than 3 sigmas (0.51% at
1.80 V) from its prediction, when the smaller measured |gain error| wins. A tie goes to the
lower code. With a seeded noisy reader, 100 of 100 synthetic columns land within 3 mV and
0.5% at 1.0 and at 1.5 mV rms of read noise (tests/trim/noisy.test).

## Results

| figure | unit | meaning |
|---|---|---|
| ofs_code | | chosen OFS, 0 to 31 |
| gain_code | | chosen GAIN, 0 to 7 |
| offset_mv | mV | dark read at the chosen codes, averaged |
| gain_error_pct | % | test minus dark at the chosen codes against 500 mV/V x VDD (20 fF x VDD at 25 mV/fC), averaged |
| offset_untrimmed_mv | mV | dark read at OFS 16, GAIN 4, averaged |
| gain_untrimmed_pct | % | gain at OFS 16, GAIN 4, averaged |
| dac_step_mv | mV | (dark at OFS 31 - dark at OFS 0) / 31 |
| dac_span_mv | mV | 15.5 steps, half the DAC's range |
| gain_low_pct, gain_high_pct | % | gain confirm reads at the lower and higher of the two GAIN codes |
| reads_averaged | | N |

`::trim::run` returns these in a dict, together with `dark_read` and `gain_read` (the chosen
pair, averaged) and `reads` (every read by name).

## Errors

Every error is a Tcl error whose message starts with `trim: ` and whose error code is
`{TRIM kind}`. No codes are returned with an error, so the column must not be programmed.

| kind | when | message |
|---|---|---|
| READING | a reading is missing, is not two finite numbers, has VDD of 0 or less, or the reader returns too many | `trim: read 'test16' (OFS 16 GAIN 4 TEST 1, 4 of 26): garbled reading '93O.0 1.80' (...)` |
| SUPPLY | VDD of a reading outside 1.6 to 2.0 V (both ends accepted) | `trim: read ...: VDD 1800 is outside 1.6 to 2.0 V (it looks like millivolts, VDD is read in volts)` |
| RAILED | \|VOUT\| over 1500 mV, or every untrimmed read the same | `trim: read ...: VOUT 1790.0 mV is far beyond the full scale of 1000 mV, the column is railed` |
| DEAD | test step under 10% of 500 mV/V x VDD | `trim: dead column: the test step reads 0.000 mV (test minus dark at OFS 16 GAIN 4), expected about 900.0 mV` |
| DAC | measured DAC step of 0 or less | `trim: the offset DAC does not step: OFS 0 reads ... mV and OFS 31 ... mV` |
| OFFSET_REACH | dark16 outside -15.5 to +16.5 steps, where even OFS 0 or 31 leaves more than half a step | `trim: the dark read at OFS 16 GAIN 4 is 72.000 mV, beyond the offset DAC's reach of -62.000 to 66.000 mV (step 4.0000 mV)` |
| GAIN_REACH | the best code of the table leaves more than 0.5% (the specification's bound after trim at typical) | `trim: the gain at GAIN 4 is +3.5000%, beyond the gain trim's reach: the best code, GAIN 7, leaves +0.9064% against 0.5%` |
| CONFIRM | a confirm read misses its prediction by more than its tolerance | `trim: confirm read 'confirm' (OFS 13 GAIN 4 TEST 0) reads 20.000 mV against 0.000 mV predicted, ...` |

With the design's table the gain trim reaches an untrimmed gain from -3.79 to +3.08% at
GAIN 4. The confirm tolerance is 5 sigma of the prediction's noise (one read of 1.5 mV rms
plus the averages) and 0.48 mV for every code between OFS 16 and the read's code, since each
DAC step and their mean lie within 4 mV +/- 6%. It is 7.64 mV at OFS 16 and 15.40 mV at
OFS 0.

A planted offset of 58 mV on a cap-low die reads 63 to 67 mV before trim (Trim runs, Planted
offset). That is beyond the DAC's reach there, so those runs will now end with an
OFFSET_REACH refusal where they took the end code before. They have not been run again.

## Noise

The tests drive the procedure with Gaussian read noise from a fixed seed. At 1.0 mV rms
(the noise measured at typical) 100 of 100 columns drawn from the spreads (offset within
20 mV, step 4 mV within 6%, gain within 3%) land within 3 mV and 0.5%, and at 1.5 mV rms 91
of 100. The misses come from the confirm reads, which are single reads, so the choice
between two neighbouring codes can go to the worse one.

## Transistor bench

The trim bench (`trim/bench.tcl`) runs the procedure on the column in ngspice through
`simulator.tcl`. The transient has no device noise, so each distinct read of a batch is
simulated once and its reading is returned for every copy. At the trim condition (27 C,
1.80 V) the bench reports the procedure's chosen pair. At other corners it reads the pair
once more with the codes held. With the whole column from its schematics at tt and no
mismatch samples, it took OFS 16 and GAIN 6 and left 1.96 mV and -0.43%, in four ngspice
runs of 5, 2, 3 and 3 rows.
