Column line model
=================

Every bench models a column line with the ``pixel_line`` fixture
(benches/fixtures/line.sp). It holds one real pixel, the 127 unselected rows
and the wire, so the amplifier sees about 1.0 pF with real junctions on it.
The dummy line uses the same fixture with its pixel kept dark.

Line parts
----------

========================  ==========================================  ========
part                      model                                       value
========================  ==========================================  ========
selected row select       nfet_01v8, W 1 um, L 0.5 um, gate on ROW
photodiode                capacitor from PD to VSS                    50 fF
unselected row selects    one nfet_01v8 with m = 127, gate at VSS
dark photodiodes          capacitor on the shared source node         6.35 pF
wire                      capacitor from LINE to VSS                  908 fF
========================  ==========================================  ========

The 128 drain junctions and gate overlaps add 92.0 fF at tt with the line at
0.9 V. We found this with a small-signal AC run of the fixture with its wire
removed, and gave the wire the rest of 1.0 pF.

The row select is 0.5 um long because the kit's nfet_01v8 has a threshold
about 0.25 V higher at 0.15 um. At ss_cold its gate is at 1.71 V and the line
at 0.855 V, so the transfer ends with the device near threshold, and a
short device would leave charge on the pixel.

Both photodiode nodes carry an ``.ic`` at VDD/2. A transient then starts with
every pixel reset to the line level. Without it the operating point leaves
them near VSS, where junction leakage alone sets their level.

One device with m = 127
-----------------------

The kit's ``mult`` parameter scales only the mismatch term of nfet_01v8, so
the unselected rows are one device with ``m = 127`` on the instance. We
compared it once with 127 separate instances of the same device in
benches/fixtures/line_m127_check.sp. The run used ff_hot (ff, 1.89 V, 85 C,
cap low), where leakage is largest, so VCM is 0.945 V there. Currents are
drawn from the line (positive when the line loses charge).

======================================================  ===========  =============  ==========================
figure                                                  m = 127      127 instances  run
======================================================  ===========  =============  ==========================
charge for a line step from VCM - 0.4 V to VCM + 0.4 V  66.458 fC    66.458 fC      line_m127_check.sp, ff_hot
leakage, line at VCM - 0.4 V, rows at the line          136.69 pA    136.69 pA      line_m127_check.sp, ff_hot
leakage, line at VCM - 0.4 V, rows at VSS               693.99 pA    693.99 pA      line_m127_check.sp, ff_hot
leakage, line at VCM, rows at the line                  187.49 pA    187.49 pA      line_m127_check.sp, ff_hot
leakage, line at VCM, rows 0.8 V below                  196.15 pA    196.14 pA      line_m127_check.sp, ff_hot
leakage, line at VCM + 0.4 V, rows at the line          238.29 pA    238.29 pA      line_m127_check.sp, ff_hot
leakage, line at VCM + 0.4 V, rows 0.8 V below          238.29 pA    238.29 pA      line_m127_check.sp, ff_hot
on current, rows selected, 0.1 V across                 1206.14 uA   1206.14 uA     line_m127_check.sp, ff_hot
======================================================  ===========  =============  ==========================

The two forms agree within 0.01% in every case, so the fixture keeps the
single device. With the line at VCM - 0.4 V the rows 0.8 V below would sit
under VSS, so that case holds them at VSS.

The same run also checks the kit's parameter. A single device carries
9.497 uA in the on case, ``mult = 127`` gives 9.497 uA as well, and
``m = 127`` gives 127 times that current.

Leakage at ff_hot
-----------------

Each line loses 0.14 to 0.69 nA to its unselected rows at ff_hot, which is
comparable to the 1 nA of the specification's parasitic row. With the rows at
the line level all of it is drain-to-body leakage, and since both lines carry
the same fixture it is common mode at equal levels. With the line at VCM,
rows 0.8 V below the line (lit pixels) draw only 9 pA more than rows at the
line level, because their gate at VSS sits 0.145 V below their source. The
large figure with the rows at VSS is the channel current of devices at zero
gate-source voltage. A normal read does not reach it, since the amplifier
holds the line near VCM.

The deck is listed as the bench ``line_m127`` with no row, so sign-off does
not run it. The table comes from ``signoff sim signoff/readout.toml line_m127
--corner ff_hot`` with the project's simulator options.
