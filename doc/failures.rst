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
acts as negative feedback capacitance. With a 3-unit tap it takes 2.0 fF off,
and the read bench gives -0.09% at code 4 (4-unit tap: -0.90%).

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
lag_pct is now 0.016, 0.019 and 0.034 at tt, ss_cold and ff_hot, and the
parasitic samples lie within +/- 0.16 mV at every corner.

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
gain. The row stays open; the next attempts are a larger input area at a
lower noise gain, and a CMFB half with less flicker.
