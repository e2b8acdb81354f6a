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

RESULTS_TABLE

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
