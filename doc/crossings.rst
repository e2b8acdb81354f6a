Crossings
=========

The specification's corners move process, supply, temperature and MIM
capacitance together. Two crossings pull them apart where a block is weakest:

* ``ss_cold_cap_low``: ss, 1.71 V, -20 C, MIM units low. The charge gain is at
  its highest (about 28 mV/fC) while the devices are slowest and the headroom
  smallest, so the outputs swing furthest at the weakest corner.
* ``ff_hot_1v71``: ff, 1.71 V, 85 C, MIM units low. The fast, leaky corner at
  the lowest supply, where the DAC and the booster have the least voltage.

``make crossings`` runs each block's shortest bench once at both, outside CI,
from benches/crossings/crossings.toml (the OTA, CMFB, offset DAC and feedback
array extracted, as in the sign-off) and the headroom check from the OTA's
schematic. Every figure below is from that run, printed in
build/crossings.CORNER.BENCH.log, against the limit of the row the bench
serves at the specification's corners.

=====================  ===========================  ===============  ===============  ============
bench                  figure                       ss_cold_cap_low  ff_hot_1v71      limit
=====================  ===========================  ===============  ===============  ============
read                   gain_error_pct (pixel)       +11.7%           +11.7%           -25 to +30%
read                   offset_mv (dark)             1.73             1.32             +/- 62
read                   lag_pct                      0.00003          -0.0005          +/- 0.5
read                   first_read_mv                -0.04            0.53             (reported)
read                   overrange_dark_mv            0.006            0.004            +/- 5
read                   power_uw                     143.3            144.7            (180 at tt)
settle                 time_us (step 1117 mV)       1.81             2.13             3
inl                    inl_pct                      0.0022           0.014            1
inl                    OUT_S low / high, mV         -361 / +208      -365 / +200      (reported)
inl                    OUT_D low / high, mV         -270 / +280      -278 / +277      (reported)
stability              pm_deg                       61.8             65.5             60
stability              cm_pm_deg                    118.7            116.5            45
dac                    dac_step_low_mv              3.48             3.47             3.76 to 4.24
dac                    dac_step_high_mv             3.48             3.48             3.76 to 4.24
dac                    dac_span_mv                  54.2             54.2             58.28 to 65.72
dac                    bridge_over_vdd_mv           34.9             39.1             (reported)
startup                error_mv                     -0.09            -0.20            +/- 10
noise                  out_rms_mv                   1.083            1.233            1.5
stress                 worst_v                      1.944            1.883            1.95
headroom               min_margin_mv                53.6             55.5             (reported)
=====================  ===========================  ===============  ===============  ============

Every block works at both crossings. The differential loop keeps 61.8 deg at
slow and cold with cap low, the lowest margin of any run (64.5 deg at ss_cold
with cap high). The worst device voltage at slow and cold,
1.944 V, is the booster's xcontrol_off (``|Vds|``), 6 mV inside the row.

The DAC misses its step and span at both, as it does at ss_cold: at 1.71 V
the step follows the supply, and the drawn bridge and feedback array take
about 8% off it (doc/failures.rst, "Drawn DAC below the step"). These crossing
figures add nothing to the open rows dac_step_low, dac_step_high and
dac_span in signoff/pending, which carry the same cause.

The over-range dark read was 5.98 mV at slow and cold with cap low and
6.44 mV at fast and hot with 1.71 V before the row selects were held into the
next row's reset (same target, the design before that change); it is now
within 0.01 mV at both.
