Design failures
===============

Each failure met while building the column, with its cause and fix. Figures are
from the named bench at tt on the schematic unless the entry says otherwise.

Common mode held by the CMFB sink's gate, not by the CMFB
---------------------------------------------------------

The first CMFB kept its sense capacitors (3 units a side) on the outputs and
swapped refresh capacitors in and out, and the OTA gave half of each sink
(W 2, L 8) to VCMFB. The 270 fF of sink gate on VC outweighed the 60 fF of
sense capacitance, so a refresh moved VC by a fraction of the error and VC kept
the value the operating point had left it at (-0.29 V). In the read bench the
output common mode was still at 1.48 V in the fourth row, the lines followed it
in reset, and the row select could not transfer the pixel (line minus pixel
282 mV when ROW fell).

Fix: two capacitor pairs of 10 units a side that alternate, one sensing while
the other is refreshed, so the loop is closed in reset too and a fresh pair
takes over every half-row; and the CMFB half of each sink made W 1, L 4 (same
W/L, a quarter of the gate). The common mode settles in the first row and the
first read equals the third within 0.05 mV (read bench, first_read_mv).

Gain 4% low at the nominal trim code
------------------------------------

The three trim T-networks add 0.42, 0.83 and 1.67 fF, and code 4 switches in
the largest, so Cf is 41.8 fF at code 4 instead of 40 fF. With the loop gain's
1% the untrimmed pixel gain came out near -5%, beyond function_tt's 3.5%.

Fix: a fixed T-network from each input to the other side's feedback plate
acts as negative feedback capacitance. With a 3-unit tap it took 2.0 fF off,
and the read bench gave -0.09% at code 4 (4-unit tap: -0.90%). On the drawn
array the network has two input units on a 6-unit tap, because the extracted
plates and wiring add feedback capacitance (below), and the untrimmed test gain
lies between GAIN = 3 and 4: +0.31 and -0.43% at tt (gain steps bench, array
extracted).

Operating points of the noise and stability benches
---------------------------------------------------

Four faults, one after the other, each found because the bench compares its
operating point with the transient's outputs:

* 100 GOhm holds to the transient's levels on the inputs and VC railed both
  outputs, because these nodes sit in high-gain loops that are open at DC.
  Fix: a choke (1 GH) in series with a source of the transient's voltage
  across each feedback and sense capacitor closes the loops at DC only.
* ngspice's gmin (1 pS on every junction) outweighed the 100 GOhm holds and
  pulled the lines to 0.07 V. Fix: gmin of 1e-15 for the operating point.
* The node of the 127 unselected photodiodes floats in an operating point and
  went to VSS, where the unselected row selects pulled the line down. Fix: it
  is held like the other capacitor-held nodes.
* The auto-zero switch's bootstrapped gate fell to 1.6 V, because only its
  capacitor holds it above VDD. The switch then measured 313 kOhm and the
  reset loop 28 degrees of margin. Fix: the gate is held at the transient's
  level; the reset loop then shows 76 degrees (stability bench, reset_pm_deg).

Previous row's signal dumped onto the outputs during transfer
-------------------------------------------------------------

At PH_SHS's rise the signal hold capacitors still carry the previous row's
level, up to 0.5 V a side from the new one. That charge kicks the outputs while
the pixel is connected, and the pixel keeps the line's unsettled difference
when ROW falls. A dark read after a 40 fC read came out 2.1 mV high
(lag_pct 0.21), and the second row after power-up read 0.6 mV low.

A first fix let the signal pair track from PH_SHR's rise. That doubled the
load during the reset sample, which then did not settle (first read 15 mV off,
lag_pct -1.05), and was dropped. The fix kept: the signal pair is pre-charged
to VPRE_S and VPRE_D while PH_SHR is high, the levels the outputs start from.
lag_pct fell to 0.12 and the second row reads within 0.04 mV of the third.
The rest of the lag is the transfer's own settling when ROW falls, which the
OTA's speed sets.

Complement ahead of the true phase
----------------------------------

The drivers made each complement with one inverter and the true phase with
two, so PHIB rose before PHI fell. The booster then forward-biased junctions
by up to 0.39 V at turn-off and drew 85 fC from the OTA output (booster bench
at ff_hot). Fix: the complement passes an always-on transmission gate where the
true phase passes its second inverter, so both edges land together.

Offset DAC charge leaking away at ff_hot
----------------------------------------

The bridge nodes float for 3 us after PH_INJ with up to 1.84 V across their
off reset switches. With 0.15 um devices the step at ff_hot was 3.05 mV instead
of about 4.2 mV and the span 56.8 mV (dac bench), because the nodes drifted
12 mV/us. Fix: 1 um reset switches; the drift is gone (0.1 mV over 7 us).

First row after the operating point
-----------------------------------

A transient starts from an operating point in which VC floats, so the first
row runs with the CMFB control off its level. The trim bench took its first
read from that row, and its DAC step came out 3.40 mV at tt. Fix: every trim
run starts with one dark row that is not read; the step is then 4.05 mV.

Settling figure counting the hold switch's kick
-----------------------------------------------

The settling bench compared the output with its value at 19.5 us, 3 us after
PH_SHS had opened, so the hold switch's kick at 3.0 us after transfer counted
as a settling error (time_us 3.05). Fix: the bench keeps PH_SHS high through
its window (a parameter of the phases fixture), so the outputs keep their
load; time_us is then 1.91.

Image lag from the transfer's settling
--------------------------------------

With the first OTA (20 uA, 79 dB) the line was still 0.85 mV from its final
difference when ROW fell, 1 us after transfer, and the pixel kept that
difference. The next read of the pixel carried 0.12% of the previous signal at
tt and 0.20% at ff_hot (read bench lag_pct), and the trim bench's test reads
0.3%. The same OTA let the parasitic bench's mismatch samples spread from -3.1
to +5.2 mV at ss_cold. Fix: the OTA at its 30 uA budget (tail 25 uA, folding
sources 15 uA a side), a 96/0.45 input pair, input cascodes that keep the
input drains off the folding nodes, and L 4 sinks; A0 rose from 79 to 88 dB.
lag_pct was then 0.016, 0.019 and 0.034 at tt, ss_cold and ff_hot. With the
row selects held to 5.6 us and the present OTA it was 0.0026, 0.0036 and
0.0017% (read bench in the sign-off run, OTA, CMFB and DAC extracted). With the
selects held into the next row's reset and the feedback array drawn too, it is
0.0004, -0.0001 and -0.0002%, and the parasitic samples lie within 0.02 to
0.09 mV.

Noise over its limit at ff_hot
------------------------------

At ff_hot the MIM units are 18.5% low, so the charge gain is 30.6 mV/fC and
every noise source reaches the output 22% larger; the pixel term alone is
0.68 mV. The noise bench in the sign-off run gives 1.71 mV there against 1.5 mV
(1.34 mV at tt, 1.06 mV at ss_cold). The input pair gives about 1.41 mV of it, most of it
flicker that the 3.1 us double-sampling interval passes. The OTA retune above
was the first attempt: larger and shorter input devices, more current and input
cascodes kept the figure level (1.714 before, 1.719 after, noise bench at
ff_hot) while the lag fell,
because each larger input device adds capacitance to the input and so noise
gain. That left the row open after one attempt; the next section closes it.

Noise closed with more current and a larger load
------------------------------------------------

With the row selects held until after PH_SHS (5.6 us) the pixel term counts
once, and the bench's 2kTC is right. Each attempt below was run with the noise,
settle and stability benches at ff_hot on the schematic.

1. Twice the OTA current (tail 50 uA, folding sources 30 uA a side), an input
   pair twice as wide (192/0.45) and 3 pF hold caps: 1.300 mV at ff_hot and
   1.017 mV at tt, settling 2.14 us, but the reset loop kept only 50.9 deg
   (54.0 deg once the stability bench held the switch gate right, below). In
   reset the OTA drives the line alone, and twice the gm put the crossover at
   41 MHz with the folding pole near 100 MHz.
2. PMOS cascodes 0.5 um long instead of 0.9 um, in the OTA and its bias
   replicas: 60.2 to 60.4 deg, but the cascode's headroom at ff_hot with 1.71 V
   fell to 12.9 mV against 50 (make headroom). Dropped.
3. Folding sources of 35 uA, so that the transfer no longer cuts a cascode off:
   58.9 deg at ff_hot, 1.330 mV, and the NMOS cascodes and sinks left
   saturation at ss_cold (-162 mV of margin) even with cascodes twice as wide.
   Dropped; the OTA now says that a full-scale transfer cuts the cascode off for
   a few tens of ns.
4. A fixed MIM load on each output, which sets the reset crossover, with the
   hold cap made smaller so that the load in the samples stays about the same.
   2 pF holds with 1 pF loads gave 1.303 mV and 63.5 deg; 2.5 pF with 1 pF gave
   1.257 mV and 63.5 deg but settled in 2.44 us; 1.5 pF holds with 1.5 pF loads
   gave 1.304 mV, 2.11 us and 66.7 deg at ff_hot (65.6 at ss_cold), with
   53.6 mV of headroom. Kept.

With the OTA, CMFB, DAC and feedback array extracted the sign-off run gives
1.231 mV at ff_hot, 0.790 mV at ss_cold and 0.978 mV at tt, which meets the
1.0 mV stretch at tt. That is only because the extracted array lowers the
charge gain to 23.2 mV/fC (see "Extracted MIM plates read 5.5% large").
Referred to the input the extracted column has 0.042 fC rms at tt, slightly
more than the schematic's 0.041 fC (1.037 mV at 25.3 mV/fC, noise bench at tt
with every block from its schematic; 1.325 mV at ff_hot), so at 25 mV/fC the
stretch would be missed by about 5%. Power is 150.7 uW at tt with the bias
current counted.

The bootstrapped gate held by 100 GOhm in the stability bench
-------------------------------------------------------------

The stability bench held the auto-zero switch's gate at the transient's level
through 100 GOhm, but the booster's off devices leak more than that resistor
passes, and the operating point put the gate at 1.76 V instead of 2.65 V
(ff_hot). The switch then measured about 1 kOhm, whose pole with the line took
some 20 deg off the reset loop. Fix: 1 MOhm (noiseless) on these two gates,
which the 295 fF bootstrap capacitor still outweighs above 1 MHz, and the bench
now fails if either gate's operating point is more than 10 mV from the
transient's. The same bench now takes both states in the third row, because
the common mode of the second row's reset had not settled from the operating
point (10.05 mV apart).

First rows in the DAC bench
---------------------------

At ff_hot the DAC bench's low step read 4.28 mV (5.05 mV once the OTA was
doubled) against 4.19 and 4.20 mV for the middle and high steps. The code 0
read came from the second row after the operating point, which still settles
by about 0.8 mV. Fix: two warm-up rows; the low step is then 4.19 mV on the
schematic and 4.02 mV with the drawn DAC.

Gain steps not binary on transistors
------------------------------------

Taps of 26, 12 and 5 units (binary on paper) gave steps of 0.93 to 0.80% with
0.63% between GAIN = 3 and 4, and a spread of columns from -3.5 to +3.5%
trimmed within 0.48% at best (gain steps bench at tt, schematic). Two effects
add: the gain falls as 1/Cf, so a fixed step in Cf is a smaller step in gain
at the higher codes, and the switch junctions add about 0.3 units to every tap
node, which matters more for the small taps. A model fitted to those eight
reads chose taps of 25, 11 and 5 units, which on the schematic gave 0.63 to
1.00% steps, 6.2% in all, and trimmed every column from -3.5 to +3.5% within
0.457% (procedure test with the measured steps).

Gain steps of the drawn array
-----------------------------

Extracted, the drawn array with those taps gave -7.7% of pixel gain and a trim
span of only 5.24%. The tap nodes carry 0.7 to 3.6 fF per unit to VSS, and
the feedback plates see 3.0 fF from their own inputs. Ten sets of taps were
drawn, extracted and read on the gain steps bench at tt (each a full layout,
LVS clean). Each entry gives the taps of bits 0, 1, 2 and the cross network,
the span, the largest step, and the worst residual of the procedure test over
columns from -3.5 to +3.5% of the typical:

============  ===========  ============  ==============
taps          span         largest step  worst residual
============  ===========  ============  ==============
23 10 3 2     6.39%        1.20%         0.81%
24 10 4 2     5.90%        0.92%         0.73%
24 11 4 2     5.79%        0.90%         0.72%
25 11 4 2     5.76%        0.88%         0.72%
23 10 4 2     5.92%        0.93%         0.74%
24 10 4 1     6.03%        0.93%         1.41%
24 11 4 3     5.71%        0.88%         1.40%
23 11 4 2     5.82%        0.93%         0.72%
22 10 4 2     5.96%        0.96%         0.74%
21 11 4 2     5.88%        1.00%         0.73%
============  ===========  ============  ==============

The trim needs +3.14% at GAIN = 0 for a column 3.5% low, but with a 2-unit
cross tap GAIN = 0 reads +2.87% whatever the other taps are, and a 1-unit tap
moves every code up by 1.15%. Steps under 0.94% shrink by about 10% from
GAIN = 0 to 7 (the 1/Cf effect), so seven of them cover 5.9 to 6.0%, not the
6.07% needed.

Two more attempts gave the cross network two input units, so that one tap unit
moves every code by about 0.4% (taps 24, 10 and 4, ``make gain-steps``):

1. Two input units on a 6-unit tap: every code 0.11% higher (+2.98 to
   -2.93%), steps unchanged, worst residual 0.63%. Kept.
2. The same on a 5-unit tap: every code 0.53% higher, worst residual 0.86%
   (a column 3.5% high).

A shift of every code cannot close the gap. GAIN = 0 must rise by 0.27% while
GAIN = 7 may rise by only 0.10%, so the span itself must grow, and the weak
step is the one from GAIN = 3 to 4 (0.74% against about 0.88%), where bit 2
is 5 to 9% too weak. A fit of the eight reads, which reproduces them within
0.01%, needs bit 2 up by 5 to 9%, bit 0 up by 4% and bit 1 up by 3.5% at
once, with the cross network within +/- 0.04%. Whole units cannot reach that,
and the array has no free slot for a finer bit 2. With the kept design and
the final read sequence (``make gain-steps``: +2.97 to -2.93%) columns 3.5 and
3.4% low keep 0.63 and 0.53%, and every other column trims within 0.47%. The procedure test stays in as a listed
miss. Closing it needs a finer bit 2 (more units, more area) or a fourth
trim bit.

Extracted MIM plates read 5.5% large
------------------------------------

With the drawn array the pixel read at tt is -7.18% (read bench, sign-off
run), over function_tt's 3.5%, while the test gain at GAIN = 4 is -0.43%.
Magic extracts 0.548 fF between the two plates of the kit's 10 fF MIM unit even
when the unit is drawn alone by the kit's generator: the metal4 over the capm
contact is counted against the metal3 plate, although the capm between them is
at the metal4's potential. Every unit then reads 5.5% large. The test gain is a
ratio of units and does not move, but the pixel gain, against a fixed charge,
drops by that much. The read bench's deck from the same run, with 0.548 fF
taken off the extracted coupling between the plates of each of the array's 118
units, gives -2.28% (+1.25% with the whole column from schematics). The row is
listed as a tool limitation, and the design is tuned to what is extracted.

Device stress at the DAC plates and the booster
-----------------------------------------------

The first stress run at tt gave 2.37 V across the driver of a DAC plate that
stays at VDD (XPBD4 ``|Vgd|``): when the stepped plates return at PH_INJ's fall,
the bridge node rises by up to 0.85 V within a nanosecond and drags the still
plates above VDD through their 160 fF. Attempts, all on the stress bench:

1. Plate drivers starved with 4 um devices to slow every plate: the still
   plate fell to 2.03 V, but the long gates coupled PH_INJ's edge into the
   small plates, 2.47 V at tt.
2. PH_INJ's buffer starved instead: the buffer's own node overshot to 2.57 V
   through its 8 um gates, and the plates still switched within 3 ns.
3. Wide holders (4 and 8 um) on the 8- and 16-unit plates that stay at VDD:
   the plates' overshoot is gone. The bridge-reset stack's middle node was
   driven 0.2 V below VSS by its own gate (1.99 V across its NMOS) and now has a
   keeper.
4. The booster's pass device made weaker, so that the switch joins output and
   line before its gate is fully up: 2.13 to 2.06 V at ff_hot.

What is left is the booster and the switch at the start of reset, 1.99 V at
tt, 1.95 V at ss_cold and 2.05 V at ff_hot (sign-off run, OTA, CMFB and DAC
extracted). The gate sits VDD above the output, and the output is up to 0.3 V
from the line when reset begins. The row stays open.

Over-range read leaves charge on the pixel
------------------------------------------

A dark read after an 80 fC read was 0.81 mV off at tt but 5.70 mV at ff_hot,
over the 5 mV of 0.5% of full scale (read bench, sign-off run with the OTA, CMFB
and DAC extracted). At cap low the over-range pixel draws more charge than Cf
can take. Both outputs rail, and the lines keep the rest. The common part cancels
between the two pixels, but the difference does not: when the row selects
opened at 5.6 us, LINE_S was 4.5 mV below LINE_D and the pixel kept that
(0.23 fC, 7.3 mV at the next read, read bench at ff_hot on the schematic).
Once the feedback array was simulated extracted, its fixed wiring across Cf
took about 10% off the gain, and the figure at ff_hot fell to 2.27 mV. We
still fixed the cause, because a gain retune brings the swing back.

Every attempt below was run with ``signoff sim signoff/readout.toml read``, with
the four drawn blocks extracted unless the entry says schematic. The normal
read at tt before any change gave gain_error_pct -7.28, offset_mv 1.33,
lag_pct 0.0028 and power_uw 150.70.

1. Row selects held until 0.3 us into the next row's reset (phases fixture,
   and the copies of it in the noise and stability benches). The auto-zero
   loop then brings both lines to the same level before the photodiodes are
   let go. overrange_dark_mv 0.003 at ff_hot (7.29 to 0.017 on the
   schematic), 0.019 at tt and 0.008 at ss_cold. The normal read at tt gave
   -7.28%, 1.37 mV, 0.0007% and 150.70 uW. Settling went from 2.051 to
   2.062 us at ff_hot and from 1.720 to 1.726 us at tt, and the phase margin
   at ff_hot stayed at 65.03 deg. The reset loop is not the worst case with a
   pixel attached (65.46 deg with ROW high in the reset state). Noise at ff_hot
   went from 1.2256 to 1.2255 mV. The parasitic samples at ff_hot went from
   0.28 to 0.55 mV down to 0.04 to 0.09 mV, because a line current between
   the samples no longer stays on the photodiode. Stress at ff_hot went from
   2.040 to 2.039 V (still open, see above), startup at ff_hot from -0.72 to
   -0.24 mV, and INL at ff_hot from 0.0096 to 0.0129%.
2. The sequence kept, and a transmission gate (1/0.15 devices) across the two
   lines, closed from PH_SHS's fall until PH_INJ falls in the next reset and
   decoded in the column from those two pins. overrange_dark_mv -0.036 at
   ff_hot (0.043 on the schematic) and -0.002 at tt. The normal read at tt
   gave -7.28%, 1.34 mV, 0.0007% and 150.71 uW, and stress at ff_hot was
   2.037 V. It works, but it costs ten devices on the amplifier's inputs and
   leaves the OTA without differential feedback for 4.5 us of every row, so
   its outputs drift. Dropped in favour of the phase change.
3. As 1, with the selects falling 0.1 us into the reset. The outputs are
   still slewing back from the last row, so every read moved, not only the
   over-range one: offset 1.33 to -8.43 mV, first_read_mv 10.0, lag_pct 1.06
   and overrange_dark_mv -118.9 at tt (-212.8 at ff_hot). At 0.2 us the
   normal read was right again, but overrange_dark_mv was 17.97 at ff_hot
   (-0.24 at ss_cold). After an over-range read the auto-zero switch puts a
   423 mV difference onto the lines, and the loop needs about 0.25 us at
   ff_hot to bring it within 0.1 mV.
4. As 1, with the selects falling 0.4 us into the reset, which leaves 0.15 us
   beyond that recovery and 0.1 us for the loop to take up the select's own
   edge before PH_RST falls. Kept. overrange_dark_mv -0.003 at ff_hot, 0.012
   at tt and 0.012 at ss_cold (0.002 at ff_hot on the schematic). The normal
   read at tt gave -7.28%, 1.37 mV, 0.0005% and 150.70 uW. At ff_hot settling
   was 2.062 us (1.726 us at tt), phase margin 65.03 deg, noise 1.2255 mV,
   parasitic samples 0.05 to 0.10 mV, stress 2.040 V, startup -0.25 mV and
   INL 0.0126%.

The read sequence therefore asks the sensor's timing to keep a row select
closed until 0.4 us after PH_RST rises in the next row. The next row's select
still rises at 2.5 us, so two selects never overlap.

Drawn DAC below the step
------------------------

The drawn DAC's bridge nodes carry about 37 fF (first node) and 9 fF (second
node) of wiring, which took 2.5% off the step. Once the feedback array was
drawn too, its larger extracted capacitance took about 6% more, and the dac
bench gave 3.51, 3.63 and 3.70 mV for the low step at ss_cold, tt and ff_hot,
with spans of 54.7, 56.5 and 58.0 mV, under 3.76 and 58.28. A DAC-only bench
(tt, inputs on 1 nF) with each group of strays taken out of the extracted
netlist showed that the second node's capacitance to VSS costs 10%, the first
node's 2.2% and the coupling between the two first nodes 1.5%. About 3.8 fF of
the second node's 7.3 fF is the g units' own plate fringe, which no wiring
change removes. Attempts, dac bench at ss_cold unless said:

1. The coupling unit turned over, so that n2 is its top plate and its metal3
   stays on n1: 1.2 fF came off n2, but n1 gained 0.9 fF and the n1 to n2
   stray fell, so the step was unchanged (3.52 mV).
2. The two first-node rails spread 1 to 2 um apart: at most +0.2% on the
   DAC-only bench. Dropped.
3. Four units from n2 to VSS instead of five, with 4 units from n1 to VSS to
   hold the span: +3.25% on the DAC-only bench from an edited netlist. It needs
   a ninth array row and was not drawn.
4. Attempt 1 with the coupling unit drawn 4% wide (2.18 by 2.09 um): +3.6% on
   the step. The dac bench gives 3.63, 3.77 and 3.84 mV for the low step at
   ss_cold, tt and ff_hot, and spans of 56.4, 58.3 and 59.9 mV. Kept.

The offset_dac configuration, which simulates the drawn DAC with the feedback
array from its schematic, then reads a span of up to 63.8 mV at 1.80 V against
its locked 65.72 mV (``signoff run signoff/offset_dac.toml``), so the DAC cannot
grow by the 3.5% that ss_cold still needs.
The two configurations differ by the MIM plate coupling that extraction adds to
every drawn unit (see above): it is in the DAC's units in both, but in the
feedback capacitance only in the readout configuration. The rows at ss_cold
(and the high step at tt, 3.745 mV) stay open.

The model bench's DAC deck (benches/model/offset_dac.sp), which steps the bits
of one side at a time into held inputs, shows the coupling between the two
sides' bridges as charge on the other input: a bit of side S puts 1.6 to 3.6%
of its charge on IN_D and a bit of side D 0.7 to 2.2% on IN_S (tt, drawn DAC
extracted, ``signoff sim signoff/readout.toml model --corner tt``). Because side
D steps 31 - OFS, that charge works against the step and takes about 2.9% off
the low step, more than the 1.5% that the first-node coupling cost on the
DAC-only bench with both sides at fixed codes. A first version of the deck
stepped both sides together, where the coupling cancels, and put the model's
step at 3.89 mV against the dac bench's 3.75 mV; stepped apart it gives 3.77 mV.
Attempt 2 above (the first-node rails spread apart) gained at most 0.2%, so the
rest of the coupling lies elsewhere in the interleaved array. Where exactly was
not traced, and no shield was drawn.

Model offset taken out by the double sampling
---------------------------------------------

The first model added its OFFSET to the level the loop heads for from the start
of PH_AMP, so the reset pair held it as well as the signal pair and VOUT did
not move (3 mV read 0.00 mV, tests/model). Fix: the offset enters with the
transfer at PH_INJ and leaves at PH_RST, so only the signal sample holds it.

Trim codes chosen by single noisy reads
---------------------------------------

The procedure chose between neighbouring codes by their single confirm reads.
With a seeded noisy reader a known column on OFS 20 drew a confirm read 2.8
sigmas high, read its neighbour and kept the worse code (4 of 2000 runs at
1.0 mV rms, 112 of 2000 at 1.5 mV), and ``make fpn`` left one of 1024 model
columns over 3 mV and seven over 0.5%. The averages predict the residuals to
0.3 mV and 0.05%, one read only to the read noise. Fix: the averaged prediction
chooses both codes, and a confirm read overturns it only when it lies more than
3 sigmas of read noise from its prediction. The noisy reader then puts 100 of
100 columns within the rows at 1.0 and 1.5 mV rms, and ``make fpn`` none over
the limits.
