# nowell-readout

nowell-readout is a column readout macro for a passive-pixel CMOS image sensor on
SKY130. Each column is a fully differential, auto-zeroed charge amplifier that reads a
pixel's charge on the signal line against a light-shielded dummy line, double-samples
the result onto hold capacitors and gives 25 mV/fC differential (1.0 V at the 40 fC full
scale, 10 us per row). A 5-bit offset DAC (4 mV steps, +/- 62 mV) and a 3-bit feedback
trim (1% steps) are set in production by a Tcl trim procedure run at 27 C.

```
 ROW_S   pixel 50 fF + row select               PH_RST  PH_AMP  PH_INJ TEST OFS[4:0] GAIN[2:0]
   |     127 unselected row selects, wire            |       |       |     |      |        |
   v                                       +---------+-------+-------+-----+------+--------+
 LINE_S ---------------------------------> | IN_S   offset DAC (S)  Ctest_S   Cf_S + trim  |--> OUT_S --+-- SHR --> RST_S
                                           |        folded-cascode OTA, SC CMFB           |            +-- SHS --> SIG_S
 LINE_D ---------------------------------> | IN_D   offset DAC (D)  Ctest_D   Cf_D + trim  |--> OUT_D --+-- SHR --> RST_D
   ^     dark pixel, same line             +-------------------------------------------+            +-- SHS --> SIG_D
 ROW_D                                              bias (IBIAS 5 uA)   refs (VCM, VPRE)
```

VOUT = (SIG_S - SIG_D) - (RST_S - RST_D) runs from 0 (dark) to +1.0 V at 40 fC.

## Results

All figures are from `signoff run signoff/readout.toml` on the schematic (no block is
drawn yet), bench and corner as named; tt is 1.80 V and 27 C, ss_cold 1.71 V and -20 C
with cap high, ff_hot 1.89 V and 85 C with cap low.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| function_tt, pixel gain before trim | within 3.5% | -0.18% | | | read | met |
| function, dark offset before trim | within 62 mV | 2.00 mV | 1.91 mV | 2.07 mV | read | met |
| power | 180 uW at tt | 87.7 uW | 81.7 uW | 95.5 uW | read | met |
| noise, double sampling included | 1.5 mV rms | 1.34 mV | 1.06 mV | 1.71 mV | noise | open at ff_hot |
| noise_stretch | 1.0 mV rms at tt | 1.34 mV | | | noise | stretch, missed |
| settling to 0.1% of full scale | 3 us | 1.15 us | 1.23 us | 1.39 us | settle | met |
| INL | 1% of full scale | 0.002% | 0.003% | 0.008% | inl | met |
| parasitic, 1 nA into both lines (8 samples) | within 4 mV | -0.01 to 0.03 mV | -0.15 to 0.13 mV | -0.04 to 0.11 mV | parasitic | met |
| offset_trimmed (8 samples) | within 3 mV | -2.03 to 1.96 mV | | | trim | met |
| offset_held | within 8 mV | 2.00 mV | 1.91 mV | 2.04 mV | trim | met |
| gain_trimmed | within 0.5% | +0.17% | | | trim | met |
| gain_held | within 2.5% | +0.17% | +0.08% | +0.22% | trim | met |
| stability, differential phase margin | at least 60 deg | 66.4 deg | 63.3 deg | 62.6 deg | stability | met |
| cm_stability | at least 45 deg | 104.6 deg | 103.4 deg | 106.4 deg | stability | met |
| startup, first read after the ramp against the tenth | within 10 mV | 0.13 mV | -0.20 mV | 0.71 mV | startup | met |
| model against transistors | within 5 mV | | | | model | not built |
| lag, dark read after a 40 fC read (project row) | within 0.5% | 0.015% | 0.019% | 0.031% | read | met |
| DAC step, codes 0 to 1 (project row) | 3.76 to 4.24 mV | 4.04 mV | 3.82 mV | 4.27 mV | dac | open at ff_hot |
| DAC step, codes 30 to 31 (project row) | 3.76 to 4.24 mV | 4.04 mV | 3.83 mV | 4.23 mV | dac | met |
| DAC span (project row) | 58.28 to 65.72 mV | 62.3 mV | 59.2 mV | 65.4 mV | dac | met |
| offset_held_mismatch (8 samples, project row) | within 8 mV | | -1.94 to 1.83 mV | -2.36 to 2.07 mV | trim | met |

Reported before trim (trim bench): offset -0.0002 mV and gain +0.18% at tt. A read with
TEST = 1 gives 903.5 mV at tt with every held level within 351 mV of VCM (dac bench);
OFS 0, 15, 16 and 31 give -62.35, -2.03, +2.00 and +62.34 mV (dac bench, tt). One 10 us
read takes 4.6 s on one core (`make benchmark`, tt). The whole CI run (tests and sign-off) took 272 s on 8
cores.

## Set-up

The project needs, on the machine: ngspice 45, the SKY130 kit (sky130A) under
`PDK_ROOT`, `tclsh` with tcllib, GNU make, and `signoff`, the project's sign-off tool.
`.ci/run` installs the Debian packages (tcl, tcllib, make) where they are missing and
checks for the rest.

One command reads a typical pixel and prints its figures:

    make read

One command runs the tests, the trim procedure's and noise weighting's own tests and
then the whole sign-off:

    make test

## Sign-off

`signoff run signoff/readout.toml` runs every bench at tt, ss_cold and ff_hot, with
fixed-seed mismatch samples where a row asks for them, and holds each figure to the
specification's limits in `signoff/readout.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Rows not yet met and parts not yet built are listed in
`signoff/pending`, and the run prints them; with these it ends `SIGNOFF OPEN`.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file: ota, bias, cmfb, refs, cap_array, offset_dac, switches, booster, cds, drivers, and the top, column |
| benches/ | ngspice decks (read, settle, inl, parasitic, noise, stability, startup, dac) and fixtures (lines, phases, bias source, next stage) |
| trim/ | the production trim procedure and its command bench |
| tests/ | tests of the trim procedure and of the noise bench's weighting, cases and planted faults |
| doc/ | design review, design failures, line model |

## Make targets

| target | what it does |
|---|---|
| read | the typical pixel read |
| test | project tests, then the whole sign-off |
| headroom | vds - vdsat of every OTA device at ss_cold and at ff, 1.71 V, 85 C |
| benchmark | one 10 us read on one core, timed |
