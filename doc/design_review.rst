Design review
=============

The plan was reviewed before design work, a second reading raised four more
cases, and the first column was reviewed once it read at every corner. Each
table keeps the failing case, its severity or outcome, the fix (or the reason
for none) and the bench and figure that cover it now.

Figures are from the sign-off run (``signoff run signoff/readout.toml``) with
the OTA, CMFB, offset DAC and feedback array drawn and extracted (capacitance
only) and the other blocks from their schematics, at the corner named, unless
the entry says schematic (``--schematic``) or names another run. tt is 1.80 V
and 27 C, ss_cold 1.71 V and -20 C with cap high, ff_hot 1.89 V and 85 C with
cap low.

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
     - A PMOS input pair has no bias point at a 0.85 V input (pfet_01v8 ``|Vt|``
       near 1.06 V).
     - blocker
     - NMOS input pair, PMOS folding, VCM = VDD/2.
     - ``make headroom`` and ``make crossings``: vds - vdsat of every OTA device
       with the outputs at VCM +/- 0.40 V, min_margin_mv 53.6 mV at ss_cold
       with cap low and 55.5 mV at ff with 1.71 V and 85 C.
   * - 2
     - Test and DAC plates stepping up inject charge of the wrong sign.
     - blocker
     - Every plate sits at VDD in reset and steps to VSS at PH_INJ; side S
       steps OFS units, side D 31 - OFS.
     - dac bench at tt: test_vout_mv 897.9 mV; ofs0_mv, ofs15_mv,
       ofs16_mv, ofs31_mv -58.46, -2.04, +1.82, +58.26 mV.
   * - 3
     - One bridge moves 28 mV of VOUT per code.
     - blocker
     - Two-stage bridge.
     - dac bench rows dac_step_low, dac_step_high and dac_span (below).
   * - 4
     - PH_SHR too short to settle a discharged hold cap.
     - major
     - PH_RST 0.5 us, PH_SHR 0.6 to 2.4 us, and both hold pairs pre-charged
       (finding 22).
     - startup bench error_mv -0.10, -0.14, -0.23 mV at tt, ss_cold, ff_hot; read bench
       first_read_mv 0.09, 0.00, 0.31 mV.
   * - 5
     - Flicker noise of short current sources and the pixel reset term left
       out of the noise budget.
     - major
     - Current sources 4 um long; the noise figure carries the pixel term.
     - noise bench out_rms_mv 0.978, 0.790, 1.231 mV at tt, ss_cold, ff_hot, with
       pixel_reset_mv 0.47, 0.36, 0.62 mV; the weighting is tested against
       one-pole spectra (tests/noise).
   * - 6
     - .noise and .ac find a meaningless operating point on capacitor-held
       nodes.
     - major
     - Held nodes get DC from the transient; the benches fail beyond 10 mV.
     - noise and stability benches print each held node's operating point
       beside its transient level and check every measure.
   * - 7
     - One-sided parasitic current (blooming, leakage) stays in the output.
     - major
     - None adopted: the swapped second window adds about 2.6 mV of noise.
       Reported instead.
     - parasitic bench one_sided_mv -66.0 mV (mean of 8 samples at tt)
       for 3.1 fC on LINE_S. Project row overrange_dark (a dark read after an 80 fC
       read, within 5 mV): 0.012, 0.012 and 0.001 mV at tt, ss_cold, ff_hot,
       and within 0.01 mV at the crossings (doc/crossings.rst).
   * - 8
     - At cap low the swing per side leaves a +/- 0.35 V window.
     - major
     - Pre-charge at VCM -/+ 0.33 V; A0 held over VCM +/- 0.40 V.
     - inl bench at ff_hot: out_s_low_mv -410, +154, -256, +300 mV (low and high of
       OUT_S, then of OUT_D).
   * - 9
     - A short row select and a narrow auto-zero switch at ss_cold.
     - major
     - Row select L 0.5 um; the auto-zero switch is bootstrapped.
     - read bench pixel_lag_mv 0.028 mV at ss_cold; stability bench
       pm_deg 65.3, 64.5, 65.1 deg at tt, ss_cold, ff_hot.
   * - 10
     - A column trimmed at an end code drifts 11 mV with its codes held.
     - major
     - DAC step within 6% over corners; raw offset within +/- 20 mV.
     - trim bench offset_mv 1.82, 1.83, 1.53 mV at tt, ss_cold, ff_hot;
       offset_held_mismatch -1.60 to 1.86 mV over both corners; the
       planted +/- 58 mV trim (``make trim-planted``, doc/trim_runs.rst): within
       1 mV on the ss die, 7.6 and -8.6 mV on the cap-low ff die, where the
       planted charge reads 63 to 67 mV, beyond the DAC's reach.
   * - 11
     - The test charge scales with VDD.
     - minor
     - Gain against 20 fF x the VDD of the read.
     - procedure test at 1.71 V (tests/trim, supply_1v71 cases).
   * - 12
     - Midway between gain codes 1% steps leave 0.52%.
     - minor
     - Steps under 0.94% and the untrimmed gain between GAIN = 3 and 4
       (finding 21).
     - gain steps bench and procedure test (finding 21).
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
     - Both bridge nodes reset to VDD through 1 um PMOS switches, released
       only after PH_INJ has fallen (finding 16).
     - dac bench at every corner: dac_step_low, dac_step_high and dac_span
       from the reads at OFS 0, 1, 15, 16, 30 and 31; the steps at ss_cold
       stay open (finding B7).
   * - 2
     - At ss_cold no VDD-driven switch conducts over part of the output range.
     - handled in part
     - The case holds for PMOS of 0.5 um or more. With 0.15 um devices a
       transmission gate conducts at every level at ss_cold (75 kOhm at worst,
       at 0.9 V, for 2/0.15), which the hold, pre-charge, CMFB and feedback
       switches tolerate. The auto-zero switch sits inside the reset loop and
       is bootstrapped.
     - project row lag (read.lag_pct, at most 0.5%, a dark row after a 40 fC
       row): 0.0004, -0.0001, -0.0002% at tt, ss_cold, ff_hot.
   * - 3
     - The held-offset row runs without mismatch.
     - fixed
     - Project row offset_held_mismatch, 8 samples at ss_cold and ff_hot,
       each sample's mismatch kept between the trim and the held read. The
       auto-zero and the double sampling remove the switches' mismatch, so
       the case's 20 mV of raw offset does not arise.
     - offset_held_mismatch -1.60 to 1.86 mV.
   * - 4
     - Noise and settling pass on schematics that the specification wants
       extracted.
     - fixed
     - The OTA, CMFB, offset DAC and feedback array are drawn; each has a
       configuration of kind analog with DRC, LVS and its row, and the readout
       configuration simulates all four extracted in every bench.
     - noise 0.978, 0.790, 1.231 mV and settle 1.74, 1.52, 2.08 us at tt, ss_cold, ff_hot,
       extracted; the block configurations (table below).

Review of the first column
--------------------------

Findings 14 to 27 came from the review of the first column; the repairs of the
review (R1 to R8) are marked beside them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The row selects opened at 3.5 us, so the kT/C frozen on each photodiode
       reached two reads.
     - major
     - Row selects held past PH_SHS; they now fall 0.4 us into the next
       row's reset (B8), which keeps the pixel term counted once.
     - noise bench (2kTC term right); lag 0.0004, -0.0001, -0.0002% at tt, ss_cold, ff_hot.
   * - 15
     - Noise 1.71 mV at ff_hot (1.80 corrected) against 1.5 mV.
     - major
     - Tail 50 uA, folding sources 30 uA a side, 192/0.45 pair, 1.5 pF holds
       and 1.5 pF fixed output loads (attempts in doc/failures.rst).
     - noise bench: 0.978, 0.790, 1.231 mV at tt, ss_cold, ff_hot extracted; schematic
       1.037 and 1.325 mV at tt and ff_hot. The 1.0 mV stretch is met at tt
       extracted only because the extracted array lowers the charge gain
       (finding B5); at 25 mV/fC it is missed by about 4%.
   * - 16 (R1)
     - PH_INJ returned while the DAC bridge reset held its nodes at VDD, and
       the plates lifted them to 3.14 V.
     - blocker
     - BRIDGEB = NAND(RST, not PH_INJ): the bridges reset only after PH_INJ
       has fallen; a keeper on the NAND stack's middle node.
     - dac bench at ff_hot: bridge_peak_ofs0_v, _ofs16_v, _ofs31_v
       1.926, 1.920, 1.935 V at 1.89 V, at most 45 mV over VDD.
   * - 17 (R2)
     - The booster's edges put 2.02 to 2.04 V across 1.8 V devices, and
       nothing checked device voltages.
     - major
     - Stress bench and project row (1.95 V) after an over-range row; wide
       holders for the still DAC plates; a weaker booster pass device.
     - stress bench worst_v 1.99, 1.94, 2.04 V at tt, ss_cold, ff_hot (worst device
       the auto-zero booster's xcontrol_off, ``|Vds|``, at tt and ff_hot); open at tt and ff_hot, four attempts in
       doc/failures.rst.
   * - 18 (R3)
     - A full-scale transfer steers more tail current into one folding node
       than its source carries, and a cascode cuts off.
     - minor
     - Folding sources raised to 30 uA with the doubled tail; the OTA's
       netlist says that the cascode still cuts off for a few tens of ns.
     - settle bench time_us 1.74, 1.52, 2.08 us (steps 929, 778, 1118 mV).
   * - 19 (R4)
     - CMFB switches to VBN and VC were 0.42/0.15 NMOS only.
     - minor
     - Transmission gates 1/0.15, 36 kOhm at ss_cold.
     - stability bench cm_pm_deg 113, 112, 116 deg; read bench at ss_cold and the
       crossings.
   * - 20
     - Nothing at ss_cold or ff_hot showed that pixel charge reaches the
       output.
     - major
     - Locked row function_pixel.
     - read bench gain_error_pct -7.2, -22.4, +11.8% at tt, ss_cold, ff_hot (within
       -25 to +30%).
   * - 21
     - With 1% steps a column midway between codes keeps 0.52%.
     - major
     - Taps of 24, 10 and 4 units with a 2-unit cross tap on the drawn array.
     - ``make gain-steps``: +2.97, +2.08, +1.16, +0.31, -0.43, -1.27, -2.12, -2.93% at GAIN = 0 to 7 (tt, array
       extracted); procedure test worst residual 0.63% over -3.5 to
       +3.5% (listed miss, finding B6).
   * - 22
     - 2 pF holds with no pre-charge of the reset pair read the first row
       3.7 mV off.
     - major
     - Reset pair pre-charged to VPRE during PH_RST.
     - read bench first_read_mv 0.09, 0.00, 0.31 mV; startup error_mv
       -0.10, -0.14, -0.23 mV.
   * - 23 (R5)
     - Power counted VDDC only.
     - minor
     - IBIAS counted at VDD.
     - read bench power_uw 150.7 uW at tt.
   * - 24 (R8)
     - The untrimmed offset was the mean of the OFS 15 and 16 reads.
     - minor
     - offset_untrimmed_mv is the dark read at the power-up codes (OFS 16,
       GAIN 4).
     - trim bench offset_untrimmed_mv 1.82 mV at tt.
   * - 25
     - The trim procedure finishes on a dead column or a VDD in mV, and takes
       one read per code.
     - major
     - 26 averaged reads (1.5 mV over sqrt(26) is under 0.3 mV), the DAC step
       from OFS 0 to 31, refusals of dead, railed and out-of-reach columns,
       a VDD outside 1.6 to 2.0 V and a confirm read beyond its tolerance,
       and the chosen pair read together at the end.
     - procedure tests (tests/trim), with a seeded noisy reader: 100 of 100
       columns within the rows at 1.0 and at 1.5 mV rms; trim bench at every
       corner.
   * - 26 (R6)
     - A failed meas keeps its old value; one vector for several levels.
     - minor
     - One vector each, every measure checked; the settle bench prints its
       step and fails under 500 mV; ``make headroom`` keeps both corners.
     - noise, stability and settle benches, read in full.
   * - 27
     - With binning a row selected before the binned PH_SHS brings its kT/C
       in twice.
     - minor
     - Binning is not built; its rule is in the plan.
     - none yet.
   * - R7
     - README figures (benchmark, CI time) not reproduced; MIM gain and tcllib.
     - minor
     - Measured again and named; the charge gain's MIM dependence and the
       trim through the test capacitor are stated; tcllib dropped,
       util-linux listed.
     - README.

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
     - The trim networks add feedback capacitance at code 4, so the untrimmed
       gain was about -5%.
     - blocker
     - A fixed cross-coupled T-network to the other side's feedback plate.
     - gain steps bench: GAIN = 3 and 4 at +0.31 and -0.43% (tt, array extracted).
   * - B2
     - The CMFB sink's gate on VC outweighed small sense capacitors.
     - blocker
     - Two alternating pairs of 10 units a side.
     - stability bench cm_pm_deg 113, 112, 116 deg.
   * - B3
     - The previous row's signal on the hold caps kicked the outputs during
       transfer.
     - major
     - Signal pair pre-charged to VPRE during PH_SHR.
     - row lag.
   * - B4
     - A slow transfer left the line unsettled when ROW fell.
     - major
     - Faster OTA with input cascodes.
     - row lag; settle bench.
   * - B5
     - Magic extracts 0.548 fF between the plates of every MIM unit, so the
       drawn arrays read 5.5% large and the pixel gain 5.5% low.
     - major
     - None in the design: the coupling lies under the capm, which shields it
       in silicon. The design is tuned to what is extracted.
     - function_tt -7.18% at tt, open with a 'tool:' reason; the same
       deck with that coupling taken off gives -2.40%.
   * - B6
     - On the drawn array the eight gain codes span 5.90%, so columns 3.3 to
       3.5% low keep up to 0.73%.
     - major
     - Ten tap sets tried (doc/failures.rst).
     - procedure test procedure-spread-worst, a listed miss.
   * - B7
     - The drawn DAC's wiring and the extracted feedback array take about 8%
       off the DAC step.
     - major
     - Coupling unit turned over and drawn 4% wide (+3.6%).
     - dac bench: tt low 3.75, high 3.75 mV, span 58.4 mV; ss_cold low 3.62, high 3.62 mV, span 56.4 mV; ff_hot low 3.84, high 3.85 mV, span 60.0 mV (open at ss_cold and for the high step at tt).
   * - B8
     - After an over-range read the lines differ by a few mV when the row
       selects open, and the pixel keeps it: 5.70 mV at ff_hot, 5.98 and
       6.44 mV at the crossings.
     - major
     - Row selects held until 0.4 us into the next row's reset, so the
       auto-zero loop equalises the lines first (four attempts in
       doc/failures.rst).
     - read bench overrange_dark_mv 0.012, 0.012, 0.001 mV at tt, ss_cold,
       ff_hot.
   * - B9
     - The two sides' DAC bridges couple in the drawn array, so a side's
       plates put 0.7 to 3.6% of their charge on the other input and the
       low step loses about 2.9%. A model DAC deck that stepped both sides
       together hid it.
     - minor
     - The model's DAC deck steps one side at a time and the model carries
       the cross terms; the drawn array is unchanged (DAC rows open).
     - model bench dac_step_mv 3.77 mV at tt against the dac bench's span
       of 3.77 mV a code.
   * - B10
     - The typical untrimmed column lies half a DAC step from OFS 15 and 16
       and 0.37% from GAIN 3 and 4, against a mismatch spread of 0.64 mV and
       0.13%, so trimming each column splits the columns into two bands and
       raises the dark fixed pattern of 1024 model columns from 0.64 to
       1.52 mV rms.
     - minor
     - No fix: centring the column on a code needs half a step of fixed DAC
       charge, which the symmetric +/-62 mV range does not give. Every
       column still meets the trimmed rows. Stated in the datasheet.
     - ``make fpn`` (doc/model_records.rst).
   * - B11
     - The trim chose between neighbouring codes by single confirm reads,
       so read noise took the worse code (one of 1024 model columns over
       3 mV, seven over 0.5%).
     - minor
     - The averaged prediction chooses, and a confirm read overturns it only
       beyond 3 sigmas of noise.
     - procedure tests with the noisy reader (100 of 100 at 1.0 and
       1.5 mV rms); ``make fpn``, none over the limits.
   * - B12
     - The datasheet held both pairs valid until 10.6 us, but the next row's
       PH_RST pre-charges the reset pair (finding 22).
     - minor
     - Datasheet: valid until 10.0 us.
     - None. The benches read the pairs at 9 us.

Drawn blocks
------------

Each drawn block has a configuration of kind analog (signoff/BLOCK.toml) with
DRC, LVS and its locked row, simulated with the block extracted and the rest
of the column from schematics.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 30 32

   * - block
     - area
     - DRC, LVS
     - row
     - figure
   * - ota
     - 7314 um2
     - clean, matched
     - stability (phase margin, at least 60 deg)
     - 64.2 to 64.7 deg
   * - cmfb
     - 2321 um2
     - clean, matched
     - cm_stability (at least 45 deg)
     - 110.2 to 114.0 deg
   * - cap_array
     - 7434 um2
     - clean, matched
     - inl (at most 1%)
     - 0.0015 to 0.012%
   * - offset_dac
     - 3714 um2
     - clean, matched
     - dac_span at 1.80 V (58.28 to 65.72 mV)
     - 63.4 to 63.8 mV; the planted fault (a missing via on an input) fails lvs

Each ends SIGNOFF PASS (``signoff run signoff/BLOCK.toml``), at tt, ss_cold and ff_hot.
