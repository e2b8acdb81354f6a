Real-number model
=================

model/column.sv is a real-number SystemVerilog model of one column with the
column's own pins, for chip-level simulation and for records too long for
transistors. The phases and codes are logic, and the lines, outputs, bias and
supply are reals. A line carries the current that its pixels draw off it (light
is positive), so a pixel's charge is the integral of that current while its row
is selected. It runs in Icarus (``iverilog -g2012``). model/rows_tb.sv reads any
number of columns row after row with the bench's phases and prints each row's
VOUT 9 us into the row, as the transistor benches take it. A parasitic current
into the lines can be given for one row (plusargs +parasitic_row, +parasitic_s_na
and +parasitic_d_na), flowing from PH_SHR's fall to PH_SHS's fall.

Equations
---------

Between the end of PH_RST and the next PH_RST each input collects charge:

* the line current, integrated (pixel charge and any parasitic current),
* at the rise of PH_INJ, the offset DAC's charge at the row's VDD,
  Q_S += VDD (sum of w_SS,k over the bits of OFS + sum of w_DS,k over the bits of
  31 - OFS) and Q_D += VDD (sum of w_DD,k over the bits of 31 - OFS + sum of
  w_SD,k over the bits of OFS),
* at the same edge with TEST high, Q_S += C_TEST VDD.

The loop heads for

    VOUT = (Q_S - Q_D) / C_f(GAIN) x 1 / (1 + 1 / (A0 beta)) + V_os,
    beta = C_f(GAIN) / (C_LINE + C_INPUT)

and the outputs move about their pre-charge levels, OUT_S = VPRE_S + VOUT / 2 and
OUT_D = VPRE_D - VOUT / 2 (VPRE_S and VPRE_D are 5/16 and 11/16 of VDD, as the
reference ladder gives), each within 0.15 V of the rails. They settle to it with
one time constant, updated every TICK (20 ns):

    out <- target + (out - target) exp(-TICK / TAU),
    TAU = (C_out + C_hold) / (beta g_m)

In PH_RST both outputs sit at VCM. The reset pair is pre-charged to VPRE in
PH_RST, tracks in PH_SHR and holds at its fall; the signal pair is pre-charged in
PH_SHR, tracks in PH_SHS and holds at its fall. Each of the four held levels then
gets a Gaussian of NOISE / 2 rms from a seeded generator ($dist_normal), so VOUT
carries the full NOISE. Without 2.5 uA of bias or 1.4 V of supply the OTA has no
gain and the outputs stay at VCM.

Parameters
----------

The model bench (model/bench.tcl, bench ``model``) simulates each block alone
through the configuration's header and netlist at the corner, so the drawn
blocks are extracted, and writes the results to model_params.svh in its own run
folder, nowhere else. The decks are in benches/model/.

==============  ========================================================  ==========  ==========  ==========
parameter       from                                                      tt          ss_cold     ff_hot
==============  ========================================================  ==========  ==========  ==========
C_f(4)          cap_array alone: feedback plates stepped apart by a       43.02 fF    51.41 fF    35.72 fF
                20 fC read's swing, charge into the held inputs
C_f(0..7)       the same at each gain code                                41.59 to    49.64 to    34.58 to
                                                                          44.13 fF    52.77 fF    36.61 fF
C_TEST          cap_array alone: test plate stepped VDD to VSS            21.46 fF    25.71 fF    17.77 fF
w_SS, w_SD,     offset_dac alone: one bit of one side stepped at a time,  3.77 mV     3.64 mV     3.87 mV
w_DD, w_DS      charge into both held inputs (mean step per code)
C_LINE          line fixture with its row selected, .ac                   1.054 pF    1.062 pF    1.046 pF
C_INPUT         cap_array, offset_dac and ota inputs, each alone          0.659 pF    0.692 pF    0.631 pF
A0              ota alone on its bias, DC loop stepping the outputs over  88.1 dB     87.2 dB     88.4 dB
                full scale (-0.66 to +0.34 V)
TAU             ota alone (g_m, C_out) with the 1.5 pF hold cap           226 ns      189 ns      282 ns
NOISE           the noise bench's .noise and double-sampling weighting    0.978 mV    0.790 mV    1.231 mV
V_os            none: without mismatch the auto-zero and the double       0           0           0
                sampling leave no offset of their own
==============  ========================================================  ==========  ==========  ==========

The DAC deck steps each side's plates alone because the two bridges couple in
the drawn array: a bit of side S puts 1.6 to 3.6% of its charge on IN_D, and a bit
of side D 0.7 to 2.2% on IN_S (tt). With both sides stepped together, as a first version
of the deck did, the coupling cancels and the model read a step of 3.89 mV at tt
where the transistors read 3.75 mV. Taken apart, the model's mean step is
3.77 mV (the dac bench's span gives 3.77 mV).

The hold capacitance is typed in (1.5 pF, the cds block), because TAU only
shapes the waveform: the outputs are sampled 3 us after transfer, more than ten
time constants, so the held levels do not depend on it. The model takes no
parameter from the hold pairs, the switches or the drivers.

Model against transistors
-------------------------

The bench reads two dark rows and a 20 fC row at the power-up codes (OFS 16,
GAIN 4) through the whole column on transistors (benches/model/read.sp), and
the same rows through the model without its noise, because the transient has
none. model.error_mv is the model's 20 fC read less the transistors'. The locked
row allows 5 mV. Figures from the sign-off run (``signoff run
signoff/readout.toml`` in ``.ci/run`` on a clean clone), on the extracted core;
the parameters above are from the same run:

==========  ===============  ===============  ==========  =====================
corner      transistors      model            error       dark read, model less
                                                          transistors
==========  ===============  ===============  ==========  =====================
tt          465.92 mV        466.16 mV        +0.24 mV    +0.14 mV
ss_cold     390.07 mV        390.33 mV        +0.25 mV    +0.05 mV
ff_hot      560.54 mV        560.97 mV        +0.43 mV    +0.50 mV
==========  ===============  ===============  ==========  =====================

The model's dark read is the DAC's charge at OFS 16 (+1.96 mV at tt). At ff_hot
the transistors read 0.5 mV less. The model carries no leakage, which grows at
85 C on the floating bridge and hold nodes and is the likeliest cause; it was
not traced further. The model's own noise over 200 seeded
dark rows reads 0.969, 0.783 and 1.220 mV against its parameter of 0.978, 0.790
and 1.231 mV.

The bench also runs the parasitic bench's rows on transistors and the same dark
rows through the model, with 1 nA into both lines and then into LINE_S only from
PH_SHR's fall to PH_SHS's fall (the same sign-off run):

==========  ======================  ======================  ==========
corner      both lines, model and   LINE_S only,            LINE_S only,
            transistors             transistors             model less
                                                            transistors
==========  ======================  ======================  ==========
tt          0 and +0.055 mV         -65.97 mV               -0.97 mV
ss_cold     0 and +0.037 mV         -55.74 mV               -0.99 mV
ff_hot      0 and +0.050 mV         -78.23 mV               -0.80 mV
==========  ======================  ======================  ==========

Double sampling cancels what reaches both lines. On one line the 3.1 fC lands on
Cf, and the output follows the ramp one time constant behind, which takes about
7% off the held level in both.

The planted fault ``signal_precharge_phase`` (tests/faults) gates the signal
pair's pre-charge switches with the signal-sample phase, a slip in a block that
the model takes nothing from. In the same sign-off run the transistors then
read 209.8, 217.1 and 190.8 mV at tt, ss_cold and ff_hot against the model's
466.2, 390.3 and 561.0 mV, errors of 256, 173 and 370 mV, and the model row
catches the fault at every corner.

What the model leaves out
-------------------------

Leakage, charge injection and its mismatch, slewing, the CMFB's own dynamics, the
hold pairs' kT/C apart from the NOISE figure, and the OTA's gain change across a
read (24200 from the reset level to mid-scale and 26900 from mid-scale to full
scale at tt, against the 25500 used) are not modelled. Noise is white from read
to read, and flicker noise that correlates between rows is not carried.
