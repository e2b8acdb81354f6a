# Figures

The pictures here are drawn from builds and bench runs and are committed with the scripts that make them.

| picture | made by | command |
|---|---|---|
| layout_ota.png | layout/png.py | `make layout-png` |
| layout_cmfb.png | layout/png.py | `make layout-png` |
| layout_cap_array.png | layout/png.py | `make layout-png` |
| layout_offset_dac.png | layout/png.py | `make layout-png` |
| transfer.png | doc/figures/curves.tcl, then doc/figures/transfer.gp | `make figures` |
| noise.png | doc/figures/curves.tcl, then doc/figures/noise.gp | `make figures` |

`make figures` builds the layouts and runs the inl and noise benches at tt, one after the
other, with the OTA, CMFB, feedback array and offset DAC extracted
(`signoff sim signoff/readout.toml inl --corner tt --out build/figures/inl`, and the same
for noise). From an empty build/ it ran in 73 and 76 s (two runs). curves.tcl writes the
plotted data to build/figures/ and stops with an error when a run's reads do not give the figure that the
run printed (inl_pct, amplifier_rms_mv), so a picture agrees with its run. Each picture
names its run at the foot. The committed pictures show an INL of 0.0066% of full scale and
0.978 mV rms of noise at tt.

The transfer curve plots the eight reads of the inl bench against the best-fit line, with
the INL of each read in % of the 1.0 V full scale below it. The noise picture plots the
output noise density of the transfer state at the hold caps, the double-sampling weight
4 sin^2(pi f T) at T = 3.1 us and their product. Above 40/T the weight is drawn at its mean
of 2, which is how the noise figure integrates it. The peak near 25 Hz is not the column's.
It is the 1 GH choke that the noise bench places across each feedback capacitor to set its
DC level, resonating with that capacitor (about 40 fF). The weight there is below 1e-6, and
the peak adds about 1e-13 V^2 to a total of 7e-7 V^2.
