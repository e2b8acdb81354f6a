Design review
=============

The plan was reviewed before design work, and a second reading of it raised four
more cases. The table keeps each failing case, its severity, the fix (or the
reason for none) and the bench and figure that cover it. Figures are from the
schematic, at the corner named, as printed by ``signoff sim signoff/readout.toml
BENCH --corner CORNER``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A PMOS input pair has no bias point at a 0.85 V input (pfet_01v8 |Vt| near
       1.06 V).
     - blocker
     - NMOS input pair, PMOS folding, VCM = VDD/2.
     - ``make headroom``: vds - vdsat of every OTA device with the outputs at
       VCM +/- 0.40 V, at ss_cold and ff at 1.71 V; figure min_margin_mv.
   * - 2
     - Test and DAC plates stepping up inject charge of the wrong sign; the DAC
       moved VOUT by (31 - 2 OFS) x 2 mV.
     - blocker
     - Every plate sits at VDD in reset and steps to VSS at PH_INJ; side S steps
       OFS units, side D 31 - OFS.
     - dac bench: test_vout_mv and the held levels against VCM
       (test_sig_s_mv ...), ofs0_mv, ofs15_mv, ofs16_mv, ofs31_mv.
   * - 3
     - One bridge moves 28 mV of VOUT per code.
     - blocker
     - Two-stage bridge, 0.081 fC per code.
     - trim bench: dac_step_mv and dac_span_mv; dac bench: dac_step_low_mv,
       dac_step_high_mv, dac_span_mv (rows dac_step_low, dac_step_high,
       dac_span).
   * - 4
     - PH_SHR too short to settle a discharged hold cap.
     - major
     - PH_RST 0.5 us, PH_SHR 0.6 to 2.4 us; CMFB pairs at least as large as
       the gate load on VC.
     - startup bench error_mv (row startup); read bench first_read_mv.
   * - 5
     - Flicker noise of short current sources and the pixel reset term left out
       of the noise budget.
     - major
     - Current sources 4 um long or more; the noise figure carries the pixel
       term.
     - noise bench: out_rms_mv with device_* and pixel_reset_mv; the weighting is
       tested against a one-pole spectrum (tests/noise).
   * - 6
     - .noise and .ac find a meaningless operating point on capacitor-held
       nodes.
     - major
     - Held nodes get DC from the transient; the bench fails beyond 10 mV.
     - noise and stability benches: op_out_*_v beside tran_out_*_v.
   * - 7
     - One-sided parasitic current (blooming, leakage) stays in the output.
     - major
     - None adopted: the swapped second window adds about 2.6 mV of noise.
       Reported instead.
     - parasitic bench one_sided_mv.
   * - 8
     - At cap low the swing per side leaves a +/- 0.35 V window.
     - major
     - Pre-charge at VCM -/+ 0.33 V; A0 over VCM +/- 0.40 V.
     - inl bench out_s_high_mv, out_s_low_mv, out_d_high_mv, out_d_low_mv at
       ff_hot.
   * - 9
     - A short row select and a narrow auto-zero switch at ss_cold.
     - major
     - Row select L 0.5 um; the auto-zero switch is bootstrapped.
     - read bench pixel_lag_mv at ss_cold; stability bench reset_pm_deg at
       ss_cold.
   * - 10
     - A column trimmed at an end code drifts 11 mV with its codes held.
     - major
     - DAC step within 6% over corners; raw offset within +/- 20 mV.
     - trim bench offset_mv at every corner; row offset_held_mismatch.
   * - 11
     - The test charge scales with VDD.
     - minor
     - Gain against 20 fF x the VDD of the read.
     - trim procedure test at 1.71 V (tests/trim).
   * - 12
     - Midway between gain codes 1% steps leave 0.52%.
     - minor
     - Untrimmed gain centred on a code; the better neighbour is chosen by its
       confirm read.
     - trim tests at -3.5, -2.5 and +3.5%; trim bench gain_low_pct and
       gain_high_pct.
   * - 13
     - The kit's ``mult`` does not multiply a device.
     - minor
     - m = 127 on the instance, checked against 127 instances.
     - doc/line_model.rst.
