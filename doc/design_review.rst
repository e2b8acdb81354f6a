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
       VCM +/- 0.40 V; min_margin_mv 52.7 mV at ss_cold, 54.9 mV at ff_hot with
       1.71 V. Slow and cold with cap low has the ss_cold operating point, because
       the OTA and its bias hold no capacitor at DC and the check already sets the
       outputs at the cap-low swing.
   * - 2
     - Test and DAC plates stepping up inject charge of the wrong sign; the DAC
       moved VOUT by (31 - 2 OFS) x 2 mV.
     - blocker
     - Every plate sits at VDD in reset and steps to VSS at PH_INJ; side S steps
       OFS units, side D 31 - OFS.
     - dac bench at tt: test_vout_mv 903.5 mV with the held levels from -351 to
       +324 mV of VCM; ofs0_mv, ofs15_mv, ofs16_mv, ofs31_mv -62.35, -2.03,
       +2.00, +62.34 mV.
   * - 3
     - One bridge moves 28 mV of VOUT per code.
     - blocker
     - Two-stage bridge, 0.081 fC per code.
     - trim bench at tt: dac_step_mv 4.03, dac_span_mv 62.5; dac bench rows
       dac_step_low, dac_step_high, dac_span: 3.82 to 4.27 mV and 59.2 to
       65.4 mV over the corners (4.27 at ff_hot is open).
   * - 4
     - PH_SHR too short to settle a discharged hold cap.
     - major
     - PH_RST 0.5 us, PH_SHR 0.6 to 2.4 us; CMFB pairs at least as large as
       the gate load on VC.
     - startup bench error_mv -0.20 to +0.71 mV over the corners; read bench
       first_read_mv 0.04 mV at tt.
   * - 5
     - Flicker noise of short current sources and the pixel reset term left out
       of the noise budget.
     - major
     - Current sources 4 um long or more; the noise figure carries the pixel
       term.
     - noise bench: out_rms_mv 1.34, 1.06, 1.71 mV at tt, ss_cold, ff_hot (ff_hot
       open), device_* and pixel_reset_mv 0.51 mV at tt; the weighting is tested
       against one-pole spectra (tests/noise).
   * - 6
     - .noise and .ac find a meaningless operating point on capacitor-held
       nodes.
     - major
     - Held nodes get DC from the transient; the bench fails beyond 10 mV.
     - noise and stability benches print op_out_*_v beside tran_out_*_v; the
       largest difference was 0.015 mV (noise, ff_hot) and 5.3 mV (stability,
       reset state, ff_hot).
   * - 7
     - One-sided parasitic current (blooming, leakage) stays in the output.
     - major
     - None adopted: the swapped second window adds about 2.6 mV of noise.
       Reported instead.
     - parasitic bench one_sided_mv -73.1 mV at tt (mean of 8 samples) for
       3.1 fC on LINE_S.
       The over-range read at ff_hot is not run yet.
   * - 8
     - At cap low the swing per side leaves a +/- 0.35 V window.
     - major
     - Pre-charge at VCM -/+ 0.33 V; A0 over VCM +/- 0.40 V.
     - inl bench at ff_hot: out_s_low_mv -382, out_s_high_mv +232,
       out_d_high_mv +327, out_d_low_mv -284.
   * - 9
     - A short row select and a narrow auto-zero switch at ss_cold.
     - major
     - Row select L 0.5 um; the auto-zero switch is bootstrapped.
     - read bench pixel_lag_mv 0.0006 mV at ss_cold; stability bench
       reset_pm_deg 63.3 at ss_cold (62.6 at ff_hot).
   * - 10
     - A column trimmed at an end code drifts 11 mV with its codes held.
     - major
     - DAC step within 6% over corners; raw offset within +/- 20 mV.
     - trim bench offset_mv 1.91 to 2.04 mV over the corners; row
       offset_held_mismatch -2.36 to 2.07 mV over both corners. The planted +/- 58 mV trim run is not
       built yet.
   * - 11
     - The test charge scales with VDD.
     - minor
     - Gain against 20 fF x the VDD of the read.
     - trim procedure test at 1.71 V (tests/trim, 105 passed with 2 listed
       misses).
   * - 12
     - Midway between gain codes 1% steps leave 0.52%.
     - minor
     - Untrimmed gain centred on a code; the better neighbour is chosen by its
       confirm read.
     - trim tests at -3.5, -2.5 and +3.5% (the midway cases at -3.5 and -2.5%
       keep 0.52 and 0.51%, listed misses); trim bench at tt: untrimmed +0.18%,
       gain_low_pct +0.17, gain_high_pct -0.84.
   * - 13
     - The kit's ``mult`` does not multiply a device.
     - minor
     - m = 127 on the instance, checked against 127 instances.
     - doc/line_model.rst.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - outcome
     - fix or reason
     - covered by
   * - 1
     - The DAC's first bridge node, reset to VCM, falls below VSS at the end
       codes and clamps on a junction.
     - fixed
     - Both bridge nodes reset to VDD through PMOS switches, 1 um long so that
       they do not leak the charge away at ff_hot.
     - dac bench at every corner: dac_step_low, dac_step_high, dac_span. The
       low step is 4.27 mV at ff_hot, over 4.24, and stays open.
   * - 2
     - At ss_cold no VDD-driven switch conducts over part of the output range.
     - handled in part
     - The case holds for PMOS of 0.5 um or more. With 0.15 um devices a
       transmission gate conducts at every level at ss_cold (75 kOhm at worst,
       at 0.9 V, for 2/0.15), which the hold, pre-charge, CMFB and feedback
       switches tolerate. The auto-zero switch sits inside the reset loop and
       is bootstrapped.
     - row lag (read.lag_pct, at most 0.5%): 0.015, 0.019, 0.031% at tt,
       ss_cold, ff_hot.
   * - 3
     - The held-offset row runs without mismatch.
     - fixed
     - Project row offset_held_mismatch, 8 samples at ss_cold and ff_hot with
       each sample's mismatch kept between the trim and the held read. Raw
       offsets with mismatch came out within +/- 0.4 mV, because the auto-zero
       and the double sampling remove the switches' mismatch, so the case's
       20 mV does not arise.
     - offset_held_mismatch: -1.94 to 1.83 mV at ss_cold, -2.36 to 2.07 mV at
       ff_hot.
   * - 4
     - Noise and settling pass on schematics that the specification wants
       extracted.
     - not built yet
     - A configuration of kind analog for the drawn core, with DRC, LVS and the
       noise and settling benches on the extracted netlist, comes with the
       layout.
     - pending row analog-config.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The trim networks add 1.67 fF at code 4, so Cf is 41.8 fF and the
       untrimmed gain about -5%.
     - blocker
     - A fixed cross-coupled T-network (1.67 fF) to the other side's feedback
       plate.
     - read bench gain_error_pct -0.18% at tt (row function_tt); trim bench
       gain_untrimmed_pct +0.18%.
   * - B2
     - The CMFB sink's gate on VC outweighs small sense capacitors, so the
       common mode does not settle.
     - blocker
     - Two alternating pairs of 10 units a side; the CMFB half of the sinks
       W 1, L 4.
     - read bench first_read_mv; stability bench cm_pm_deg 103 to 106 deg.
   * - B3
     - The previous row's signal on the hold caps kicks the outputs while the
       pixel is connected.
     - major
     - Signal pair pre-charged to VPRE during PH_SHR.
     - row lag.
   * - B4
     - A slow transfer leaves the line unsettled when ROW falls.
     - major
     - OTA at its 30 uA budget with input cascodes, A0 88 dB.
     - row lag; settle bench time_us 1.15 to 1.39 us.
