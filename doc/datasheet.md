# nowell-readout column readout, datasheet

nowell-readout is one column of readout for a passive-pixel image sensor on SKY130, where each
pixel is a single row-select transistor over an N-well photodiode. The column reads the
charge of the selected pixel on its signal line against a light-shielded dummy line of equal
capacitance, with a fully differential folded-cascode charge amplifier that stores its own
offset during reset. Correlated double sampling onto two hold pairs removes the offset, the
reset charge injection and the kT/C of reset, and a downstream column ADC takes

    VOUT = (SIG_S - SIG_D) - (RST_S - RST_D)

which runs from 0 (dark) to +1.0 V at the 40 fC full scale, 25 mV/fC. A 5-bit offset DAC and
a 3-bit feedback trim are set in production at 27 C by the trim procedure (trim/README.md).
Parasitic current, row-select feedthrough and substrate noise that reach both lines alike come
out as common mode.

## Block diagram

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

Light draws charge off LINE_S and raises OUT_S. In reset each OTA output is shorted to its own
input, so the line, feedback, test and DAC capacitance store the OTA offset. The feedback
plates are pre-charged so that OUT_S starts 3/16 VDD below VCM and OUT_D as far above it, and
both outputs stay within VCM +/- 0.40 V over the full scale.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| LINE_S | inout | about VDD/2 | signal column line, about 1 pF with its pixels |
| LINE_D | inout | about VDD/2 | light-shielded dummy line, matched to LINE_S |
| SIG_S, SIG_D | out | VSS to VDD | held signal levels, valid from 5.5 us to 10.0 us of the row |
| RST_S, RST_D | out | VSS to VDD | held reset levels, valid over the same time |
| PH_RST | in | logic at VDD | reset: outputs to inputs, feedback plates to VPRE, CMFB refresh |
| PH_AMP | in | logic at VDD | amplify, the non-overlapping complement of PH_RST |
| PH_SHR | in | logic at VDD | the reset pair tracks the outputs |
| PH_SHS | in | logic at VDD | the signal pair tracks the outputs |
| PH_INJ | in | logic at VDD | its rise steps the DAC plates and, with TEST high, Ctest_S |
| TEST | in | logic at VDD | adds a light-like test charge of Ctest x VDD (20 fF x VDD) |
| OFS[4:0] | in | logic at VDD | offset code, VOUT moves by about (2 OFS - 31) x 2 mV, power-up 16 |
| GAIN[2:0] | in | logic at VDD | feedback trim, each code adds a little under 1% to Cf, power-up 4 |
| IBIAS | in | current | 5 uA into the pin |
| VDD, VSS | supply | 1.71 to 1.89 V | the column's supply |

Codes may change only while PH_INJ is low, for example 0.3 us into the row.

## Read timing

One row takes 10 us. Times are from the start of the row; every phase is a logic level of VDD.

| signal | high from (us) | to (us) | note |
|---|---|---|---|
| PH_RST | 0.0 | 0.5 | |
| PH_AMP | 0.55 | 9.95 | |
| PH_SHR | 0.6 | 2.4 | |
| ROW_S, ROW_D (sensor) | 2.5 | 0.4 of the next row | must stay closed until after PH_SHS falls and into the next reset |
| PH_INJ | 2.5 | 0.2 of the next row | |
| PH_SHS | 2.5 | 5.5 | samples 3.0 us after transfer |

The row selects are the sensor's. Each must stay closed until 0.4 us after PH_RST rises in the
next row. Opened before PH_SHS falls, the kT/C that its photodiode freezes would enter this
read as well as the next. Kept into the next reset, it leaves the photodiode at the auto-zeroed
line level even after an over-range read. The next row's select still rises at 2.5 us, so two
selects never overlap. Both held pairs are valid together from 5.5 us until PH_RST rises at the
start of the next row (10.0 us), when the reset pair is pre-charged again.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| bias current into IBIAS | | 5 | | uA |
| line capacitance, each line, matched | | 1.0 | | pF |
| load on each hold output | | an off mux switch and 50 fF | | |
| phase and code edges | | 2 ns through 1 kOhm | | |
| trim condition | | 27 C, 1.80 V | | |

## Electrical characteristics

Minimum and maximum are over the three corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -20 C,
cap high) and ff_hot (1.89 V, 85 C, cap low); typical is tt. Unless a line says otherwise the
figures are from `signoff run signoff/readout.toml`, the project's sign-off run in `.ci/run`
on a clean clone, with the OTA,
CMFB, offset DAC and feedback array drawn and extracted (capacitance only) and the other
blocks from their schematics. Noise is an estimate from .noise, because ngspice's devices are
silent in transient.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| charge gain, pixel | 20 fC, untrimmed | 19.4 | 23.2 | 27.9 | mV/fC | read, extracted |
| gain through the test capacitor, untrimmed | GAIN 4, against 25 mV/fC | -0.74 | -0.43 | -0.18 | % | trim, extracted, at 27 C and 1.80 V on each corner's process |
| gain through the test capacitor, trimmed | codes held at the corner | -0.23 | +0.31 | +0.31 | % | trim, extracted |
| dark offset, untrimmed | OFS 16, GAIN 4 | 1.52 | 1.82 | 1.84 | mV | read, extracted |
| residual offset, trimmed | codes held at the corner | 1.53 | 1.82 | 1.83 | mV | trim, extracted |
| residual offset, trimmed, 8 mismatch samples | tt | -1.31 | | 1.85 | mV | trim, extracted |
| output noise, double sampling included | transfer state | 0.790 | 0.978 | 1.231 | mV rms | noise, extracted, estimate |
| settling to 0.1% of full scale | 40 fC, from transfer | 1.52 | 1.74 | 2.08 | us | settle, extracted |
| integral nonlinearity | 0 to 40 fC | 0.002 | 0.007 | 0.013 | % of full scale | inl, extracted |
| output shift from 1 nA into both lines | between the samples, 8 mismatch samples | 0.02 | | 0.09 | mV | parasitic, extracted |
| lag | dark read after 40 fC | -0.0002 | 0.0004 | 0.0004 | % | read, extracted |
| dark read after an 80 fC read | against the usual dark read | 0.001 | 0.012 | 0.012 | mV | read, extracted |
| power, bias current included | | 141.0 | 150.7 | 162.6 | uW | read, extracted |
| phase margin, differential loop | worst of reset and transfer | 64.5 | 65.3 | 65.3 | deg | stability, extracted |
| phase margin, common-mode loop | | 112 | 113 | 116 | deg | stability, extracted |
| first read after a supply ramp | against the tenth read | -0.23 | -0.10 | -0.10 | mV | startup, extracted |
| offset DAC step | codes 0 to 1 | 3.62 | 3.745 | 3.84 | mV | dac, extracted |
| offset DAC span | half of OFS 0 to 31 | 56.4 | 58.4 | 60.0 | mV | dac, extracted |
| gain trim step | between neighbouring codes, tt | 0.74 | | 0.92 | % | `make gain-steps`, extracted |
| largest device voltage | row after an over-range read | 1.94 | 1.99 | 2.04 | V | stress, extracted |
| model against transistors | 20 fC read | +0.24 | +0.24 | +0.43 | mV | model, extracted against the model |
| column fixed-pattern noise, dark, untrimmed | 1024 columns, tt | | 0.64 | | mV rms | `make fpn`, model |
| column fixed-pattern noise, dark, trimmed | 1024 columns, tt | | 1.52 | | mV rms | `make fpn`, model |
| column fixed-pattern noise at 20 fC, trimmed | 1024 columns, tt | | 1.97 | | mV rms | `make fpn`, model |
| signal-to-noise at full scale | 40 fC, shot and read noise, tt | | 52.0 | | dB | `make snr`, model |
| dynamic range | 1.0 V over the dark read noise, tt | | 60.2 | | dB | noise, extracted (60.7 dB over 200 model reads, `make snr`) |

The test-step gains at GAIN = 0 to 7 are +2.97, +2.08, +1.16, +0.31, -0.43, -1.27, -2.12 and
-2.93% at tt (`make gain-steps`). A column whose gain at GAIN 4 lies from -3.79 to +3.08%
(-3.37 to +3.53% about the typical column) trims within 0.5%, and the procedure refuses a
column beyond that, whose best code would leave more.

## Main curves

| figure | what it shows | made by |
|---|---|---|
| doc/figures/transfer.png | VOUT against pixel charge with the best-fit line, and the INL | `make figures`, inl bench at tt, extracted |
| doc/figures/noise.png | output noise density, the double-sampling weighting and the weighted density | `make figures`, noise bench at tt, extracted |
| doc/figures/fpn_map.png | 1024 model columns, dark and mid-scale error before and after trim | `make fpn`, model |
| doc/figures/snr.png | signal-to-noise from 0.1 to 40 fC with shot, read and pixel reset noise | `make snr`, model |
| doc/figures/layout_*.png | the four drawn blocks | `make layout-png` |

## Drawn blocks

| block | area | checks |
|---|---|---|
| ota | 7314 um2 | DRC clean, LVS matched, stability 64.2 to 64.7 deg (signoff/ota.toml) |
| cmfb | 2321 um2 | DRC clean, LVS matched, cm_stability 110.2 to 114.0 deg (signoff/cmfb.toml) |
| cap_array | 7434 um2 | DRC clean, LVS matched, INL 0.0015 to 0.012% (signoff/cap_array.toml) |
| offset_dac | 3714 um2 | DRC clean, LVS matched, span at 1.80 V 63.4 to 63.8 mV (signoff/offset_dac.toml) |

The bias, references, switches, booster, hold pairs and drivers are not drawn yet, so the
column has no pitch or total area.

## Known limits

- Parasitic current on one line only is not removed. Double sampling cancels what reaches
  both lines, but 1 nA into LINE_S alone between the two samples moves VOUT by -66 mV at tt
  (`make montecarlo`, 30 samples). A saturated pixel blooming into its own line, or
  subthreshold leakage of lit pixels at 85 C, does this.
- The absolute charge gain follows the MIM capacitance, which moves by -18.5% to +21% over
  the kit's cap corners. The trim works through the test capacitor, a ratio of MIM units, and
  cannot see it. The pixel gain runs from 19.4 to 27.9 mV/fC over the corners.
- The pixel gain at tt is 7.2% low (function_tt open), because Magic extracts 0.55 fF between
  the plates of every MIM unit, which the kit's own unit does not have. The test gain, a ratio,
  does not move.
- The offset DAC step is 3.62 to 3.75 mV at ss_cold and tt, under 4 mV within 6%, and its span
  56.4 mV at ss_cold, because of the bridge wiring and the coupling of the two sides' bridges.
  The procedure refuses a column whose dark read at the power-up codes lies beyond the DAC's
  reach, -15.5 to +16.5 steps (-58.4 to +62.1 mV at tt).
- The bootstrapped auto-zero switch's booster puts up to 2.04 V across a device at ff_hot,
  over the 1.95 V that the project holds every device to.
- Trimming each column adds fixed pattern. The untrimmed typical column reads +1.95 mV at the
  power-up codes, half a DAC step from both OFS 15 and 16, and its test gain lies 0.37% from
  both GAIN 3 and 4, while mismatch spreads the columns by only 0.64 mV and 0.13%. Trimmed
  columns therefore split into two bands, and the dark fixed pattern of 1024 model columns
  grows from 0.64 to 1.52 mV rms, though every column meets the trimmed limits
  (doc/model_records.rst).
- The noise figure is an estimate from .noise. Leakage on the lines makes no noise in
  ngspice's models; at a few pA it adds about 3 uV.
