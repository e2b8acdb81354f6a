# nowell-readout

nowell-readout is a column readout macro for a passive-pixel CMOS image sensor on
SKY130. Each column is a fully differential, auto-zeroed charge amplifier that reads a
pixel's charge on the signal line against a light-shielded dummy line, double-samples
the result onto hold capacitors and gives 25 mV/fC differential (1.0 V at the 40 fC full
scale, 10 us per row). A 5-bit offset DAC (4 mV steps, +/- 62 mV) and a 3-bit feedback
trim (steps just under 1%) are set in production by a Tcl trim procedure run at 27 C.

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

The datasheet, for a designer who places the column, is doc/datasheet.md. The production
trim procedure and how a tester calls it are in trim/README.md, and the real-number model
of the column in doc/model.rst.

The charge gain follows the absolute MIM capacitance, which moves by -18.5% to +21% over
the kit's cap corners: on the schematic it is 20.6 mV/fC at ss_cold (cap high) and
30.6 mV/fC at ff_hot (cap low). The trim cannot see that spread, because it works
through a MIM test capacitor (20 fF x VDD per test read), so production trims the gain
against the test capacitor, and the pixel gain is what the MIM gives.

The row selects come from the sensor's timing. Each must stay closed from 2.5 us of its
row until 0.4 us after PH_RST rises in the next row, so that the photodiode is left at
the auto-zeroed line level even after an over-range read.

## Results

Figures are from `signoff run signoff/readout.toml` with the OTA, CMFB, offset DAC and
feedback array drawn and extracted (capacitance only) and the drivers, bias, refs,
switches, booster and hold pairs from their schematics. tt is 1.80 V and 27 C, ss_cold
1.71 V and -20 C with cap high, ff_hot 1.89 V and 85 C with cap low. Rows marked
"project" are the project's own, beyond the specification.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| noise, double sampling included | 1.5 mV rms | 0.978 mV | 0.790 mV | 1.231 mV | noise | met |
| noise_stretch | 1.0 mV rms at tt | 0.978 mV | | | noise | met, but only because the extracted gain is 7% low (doc/failures.rst) |
| settling to 0.1% of full scale | 3 us | 1.74 us | 1.52 us | 2.08 us | settle | met |
| INL | 1% of full scale | 0.007% | 0.002% | 0.013% | inl | met |
| parasitic, 1 nA into both lines (8 samples) | within 4 mV | 0.02 to 0.09 mV | 0.02 to 0.08 mV | 0.02 to 0.07 mV | parasitic | met |
| offset_trimmed (8 samples) | within 3 mV | -1.31 to 1.85 mV | | | trim | met |
| offset_held | within 8 mV | 1.82 mV | 1.83 mV | 1.53 mV | trim | met |
| gain_trimmed | within 0.5% | +0.31% | | | trim | met |
| gain_held | within 2.5% | +0.31% | -0.23% | -0.03% | trim | met |
| power, bias current included | 180 uW at tt | 150.7 uW | 141.0 uW | 162.6 uW | read | met |
| model against transistors, 20 fC read | within 5 mV | +0.24 mV | +0.25 mV | +0.43 mV | model | met |
| function_tt, pixel gain before trim | within 3.5% at tt | -7.18% | | | read | open, see below |
| function, dark offset before trim | within 62 mV | 1.82 mV | 1.84 mV | 1.52 mV | read | met |
| function_pixel, pixel gain before trim | -25 to +30% | -7.2% | -22.4% | +11.8% | read | met |
| stability, differential phase margin | at least 60 deg | 65.3 deg | 64.5 deg | 65.1 deg | stability | met |
| cm_stability | at least 45 deg | 113 deg | 112 deg | 116 deg | stability | met |
| startup, first read after the ramp against the tenth | within 10 mV | -0.10 mV | -0.14 mV | -0.23 mV | startup | met |
| lag, dark read after a 40 fC read (project) | within 0.5% | 0.0004% | -0.0001% | -0.0002% | read | met |
| over-range, dark read after an 80 fC read (project) | within 5 mV | 0.012 mV | 0.012 mV | 0.001 mV | read | met |
| DAC step, codes 0 to 1 (project) | 3.76 to 4.24 mV | 3.745 mV | 3.62 mV | 3.84 mV | dac | open at tt and ss_cold |
| DAC step, codes 30 to 31 (project) | 3.76 to 4.24 mV | 3.748 mV | 3.62 mV | 3.85 mV | dac | open at tt and ss_cold |
| DAC span (project) | 58.28 to 65.72 mV | 58.4 mV | 56.4 mV | 60.0 mV | dac | open at ss_cold |
| offset_held_mismatch (8 samples, project) | within 8 mV | | -1.36 to 1.86 mV | -1.60 to 1.36 mV | trim | met |
| stress, largest device voltage (project) | at most 1.95 V | 1.99 V | 1.94 V | 2.04 V | stress | open at tt and ff_hot |

function_tt is open because Magic extracts 0.548 fF between the plates of every MIM unit
(metal4 over the capm contact, counted against the metal3 plate that the capm shields),
so every drawn unit reads 5.5% large. With that coupling taken off the extracted array the
same read gives -2.28%, and with the whole column from schematics +1.25%. The charge gain
with the array extracted is 19.4 mV/fC at ss_cold and 27.9 mV/fC at ff_hot (20.9 and
31.0 mV/fC on the schematic).

Reported before trim (trim bench at tt): the dark read at the power-up codes (OFS 16,
GAIN 4) is 1.82 mV and the gain through the test capacitor -0.43%.
The gain steps at GAIN = 0 to 7 are +2.97, +2.08, +1.16, +0.31, -0.43, -1.27, -2.12 and
-2.93% at tt (`make gain-steps`). A column from -3.3 to +3.5% of the typical trims within
0.47%. Columns 3.4 and 3.5% low would keep 0.53 and 0.63%, and the procedure refuses them
as beyond the gain trim's reach (a listed miss of the procedure test). Noise on the schematic (every
block from its netlist) is 1.037 and 1.325 mV at tt and ff_hot.

What stays open, with its figure and reason, is in `signoff/pending`; the design failures
and the attempts behind each open row are in doc/failures.rst.

## Layout

The OTA, the CMFB, the feedback array and the offset DAC are drawn by Magic Tcl scripts
(layout/BLOCK.tcl) that place the kit's device generators and wire them. `make layout`
writes the GDS to build/layout/; nothing built is committed. Each block has a
configuration of kind analog (signoff/BLOCK.toml) with DRC, LVS and its locked row,
simulated with the block extracted and the rest of the column from its schematics.

| block | area | configuration | row, at tt, ss_cold and ff_hot | picture |
|---|---|---|---|---|
| ota | 7314 um2 | signoff/ota.toml | stability, 64.2 to 64.7 deg (at least 60) | doc/figures/layout_ota.png |
| cmfb | 2321 um2 | signoff/cmfb.toml | cm_stability, 110.2 to 114.0 deg (at least 45) | doc/figures/layout_cmfb.png |
| cap_array | 7434 um2 | signoff/cap_array.toml | inl, 0.0015 to 0.012% (at most 1%) | doc/figures/layout_cap_array.png |
| offset_dac | 3714 um2 | signoff/offset_dac.toml | dac_span at 1.80 V, 63.4 to 63.8 mV (58.28 to 65.72) | doc/figures/layout_offset_dac.png |

Each ends SIGNOFF PASS with DRC clean and LVS matched. The offset DAC's configuration
also plants a layout fault (a missing via on an input), which its LVS catches. The input
pair is common-centroid with dummies; every MIM array is common-centroid with a ring of
dummy units, and the two sides interleave.

The layout pictures in doc/figures/ are made by `make layout-png` (layout/png.py, KLayout's
Python module). The transfer curve and the noise spectrum there are made by `make figures`
from the inl and noise benches at tt.

## Set-up

The project needs, on the machine: ngspice 45, the SKY130 kit (sky130A) under
`PDK_ROOT`, Magic, Netgen, KLayout, `tclsh`, GNU make, `taskset` (util-linux) and
`signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages (tcl,
make, util-linux, and Icarus Verilog for the model bench) where they are missing and
checks for the rest. The model and its tests run in Icarus Verilog (`iverilog`, `vvp`).
`make figures`, `make fpn` and `make snr`, which CI does not run, draw their pictures with
gnuplot and install it (Debian package gnuplot-nox) where it is missing.

One command reads a typical pixel and prints its figures:

    make read

One command runs the project's tests, builds the layouts and then runs every sign-off
configuration:

    make test

## Sign-off

`signoff run signoff/readout.toml` runs every bench at tt, ss_cold and ff_hot, with
fixed-seed mismatch samples where a row asks for them, and holds each figure to the
specification's limits in `signoff/readout.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. Rows not yet met and parts not yet built are listed in
`signoff/pending`, and the run prints them; with these it ends `SIGNOFF OPEN`.

Planted faults are patches that the sign-off applies to a copy of the project, each a slip a
designer could make, and each must make its row fail:

| fault | patch | must fail | status |
|---|---|---|---|
| signal_precharge_phase | the signal pair's pre-charge switches gated by PH_SHS's buffer instead of PH_SHR's (hold pairs) | model, which takes nothing from the hold pairs | caught at every corner (errors of 173 to 370 mV) |
| test_plate_tied_high | the test plate's gating tied to VDD (drivers) | function, the dark read | caught at every corner (dark reads of 0.85 to 0.94 V) |
| feedback_three_units | side S's feedback with three units in the schematic | function_tt | open: function_tt fails without it, and the drawn array replaces the schematic |
| missing_input_via (signoff/offset_dac.toml) | a via2 left out on IN_D of the drawn DAC | lvs | caught |

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file: ota, bias, cmfb, refs, cap_array, offset_dac, switches, booster, cds, drivers, and the top, column |
| layout/ | Magic Tcl scripts of the drawn blocks, their shared drawing helpers (lib/draw.tcl) and the PNG script |
| benches/ | ngspice decks (read, settle, inl, parasitic, noise, stability, startup, dac, stress, gain steps, headroom), the model's block decks (benches/model), the crossings configuration and fixtures (lines, phases, bias source, next stage) |
| model/ | the real-number SystemVerilog model of the column, its read testbench, its command bench, the model reader that trims model columns in lockstep, and the scripts of the model records |
| trim/ | the production trim procedure, its command bench and its README |
| tests/ | tests of the trim procedure, the model and its reader, the noise weighting, the curve scripts and the stress script, their cases, and planted faults |
| doc/ | datasheet, model, model records, design review, design failures, crossings, trim runs, line model, figures and the scripts that draw the curves |

## Make targets

| target | what it does |
|---|---|
| read | the typical pixel read |
| test | project tests, layouts, then every sign-off configuration, each timed |
| tests | the project's own tests only |
| layout | the drawn blocks' GDS in build/layout |
| layout-png | pictures of the drawn blocks in doc/figures |
| figures | the transfer curve with INL and the noise spectrum at tt, in doc/figures |
| headroom | vds - vdsat of every OTA device at ss_cold and at ff, 1.71 V, 85 C |
| gain-steps | the test-step gain at all eight gain codes at tt, and each step |
| crossings | each block's shortest bench at slow and cold with cap low and at fast and hot with 1.71 V (doc/crossings.rst) |
| trim-planted | trim with a planted offset of +58 and -58 mV, held at ss_cold and ff_hot (doc/trim_runs.rst) |
| montecarlo | 30 fixed-seed mismatch samples of the trim and parasitic benches at tt (doc/trim_runs.rst) |
| fpn | column fixed-pattern noise of 1024 model columns trimmed by the production procedure, and its picture (doc/model_records.rst); not run by CI |
| snr | signal-to-noise of a model column from 0.1 to 40 fC and the dynamic range, and its picture (doc/model_records.rst); not run by CI |
| benchmark | one 10 us read on one core, timed |

## Run times

`make benchmark` times one 10 us read at tt on one core, the whole `signoff sim` command
included: 8.7 and 8.8 s in two runs on an idle 8-core machine. The whole CI run
(`.ci/run` on a clean clone: tests, layouts and every sign-off configuration, the model
bench and the planted faults included) took 652 s on the same machine (`CI time` printed by
the run), of which the readout configuration took 538 s.
