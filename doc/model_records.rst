==========================
Hacor behavioural model
==========================

1. Design
=========

``model/hacor_model.sv`` is a timed real-number SystemVerilog model of the
Hacor driver for the chip's own simulations. Its digital pins drive the
register's RTL (``rtl/hacor_test.sv``), which sets en, sel_iref, sel_iq
and sel_g5 exactly as in the circuit. The ports are listed in the following
table.

=========  =========  ====================================================
Port       Type       Function
=========  =========  ====================================================
in         real in    DAC voltage at the input pin (V)
out        real out   output voltage (V)
atest      real out   current sourced into the tester pin held at 1.0 V (A)
pd         logic in   power-down, asynchronous
tck        logic in   test clock
tdi        logic in   test data
tle        logic in   load of the test code
por_n      logic in   reset of the test register, low while VDDL is absent
=========  =========  ====================================================

The output is the one state, advanced in fixed steps of 10 ns. The input
pair gives a current GM1 e that saturates at the tail current
(SLEW_CURRENT tanh(GM1 e / SLEW_CURRENT)), where e is in less out times
the feedback factor of the selected range (FEEDBACK_3, or FEEDBACK_5
while sel_g5 is high).
Cc returns to the cascode source, so its current reaches the first
stage's output through a current buffer and no right-half-plane zero
forms. For two stages the compensation equations of the reference paper
on indirect feedback compensation (section II, equations 10 and 11)
reduce to a DC gain of GM1 R1 GM_OUT R_OUT, a dominant pole of
1 / (2 pi GM_OUT R1 R_OUT CC) and a GBW of GM1 / (2 pi CC). The slew rate
is SLEW_CURRENT / CC, and the class-A source lifts the output by IQ at
most, after equation 17 of the same section. The output is clipped at
VOUT_MIN and VOUT_MAX, and in range 5 at VOUT_CLAMP, the level of the
output clamp. Each step is an exponential Euler step, which is
exact while the pair is linear. The load is the specification's 10 pF,
and its 200 kOhm is part of R_OUT.

While en is low the source is off and the driver, still carrying about
IQ, discharges the output to 0 V, as the transistors do in power-down.
atest carries IREF / 10 in code 0101, IQ / 100 in code 0110 and 0 A
otherwise.

Noise is added at the input as a seeded source, scaled by FEEDBACK_3 so
that its density at the output is NOISE_WHITE with a flicker corner of
NOISE_CORNER. The white part is one $dist_normal sample a step. The
flicker part is a bank of 13 first-order lags with poles half a decade
apart from 1 Hz to 1 MHz. NOISE_WHITE = 0 turns the noise off, and
NOISE_CORNER = 0 the flicker part alone. The parameters are listed in the
following table, with the block-run quantity that sets each one.

==============  ========  ===============================================================
Parameter       Unit      Set by the model bench from
==============  ========  ===============================================================
FEEDBACK_3      ratio     v(fb) / v(out) of the divider in place with g5 low (operating point)
FEEDBACK_5      ratio     v(fb) / v(out) of the divider in place with g5 high (operating point)
GM1             S         sum of gm of the input devices on inp (operating point)
CC              F         capacitance of the MIM between out and the cascode source
GM_OUT          S         sum of gm of the NMOS driver devices
R1              Ohm       A0 / (GM1 GM_OUT R_OUT), with A0 the in-place open-loop gain at 0.01 Hz
R_OUT           Ohm       1 / (gds of driver and source + current into divider and load / out)
VOUT_MIN        V         output of the closed loop with the DAC at -0.2 V
VOUT_MAX        V         output of the closed loop with the DAC at 2.0 V
VOUT_CLAMP      V         held level of the clamp bench (benches/clamp.sp) at the same corner, range 5, DAC 1.33 V
SLEW_CURRENT    A         tail current, the sum of the input devices' drain currents
NOISE_WHITE     V/rtHz    fit of density^2 = W^2 (1 + fc / f) to the .noise density, 100 Hz to 100 kHz
NOISE_CORNER    Hz        fc of the same fit
IREF            A         drain current of the reference branch, summed over its devices
IQ              A         sum of drain currents of the output source devices
SEED            integer   1
==============  ========  ===============================================================

The defaults are the model bench's figures at tt of commit 80d37ef,
within 0.3 % of those of section 3. Where en, sel_iref, sel_iq or
sel_g5 stays unknown for 100 steps (1 us), which Icarus gives when
por_n is held at 0 from time 0 with no edge, the model prints one
warning that names the unknown controls. The logic bench checks that
the warning fires on such a model and not on a reset one.

2. Model bench
==============

The command bench model (``benches/model.py``) runs at each corner that
signoff passes in. Its block deck, ``benches/model_blocks.sp``, holds the
core between its own hacor_bias and hacor_fb, with g5 and g5b driven
through 1 kOhm from sources and the gain-of-3 loop
closed through a 0 V source at the output into 10 pF and 200 kOhm, as in
the loop bench. It runs an operating point, the closed loop with the DAC
at -0.2 V and at 2.0 V, an AC run from which the open-loop gain
out / (in - fb) is taken in place, a .noise run with the 10 kOhm DAC
source, and operating points with g5 low and high for the two feedback
factors. The extracted core numbers its devices anew at each extraction,
so the bench finds each device group by its terminals in
$SIGNOFF_NETLIST and writes the probe sums into the deck.

The model then takes the output step of the step bench in Icarus
(``model/hacor_model_step.sv``, 0.5 V to 4.0 V at 20 us and back at
40 us), and the step bench itself (``benches/step.sp``) runs on
transistors at the same corner. Both outputs are measured by
``python3 -m measure.settle FILE --edges 20e-6,40e-6 --band 4e-3
--final 2e-6 --vector out``, and the figure of the row model_settling is
100 (t_model - t_transistor) / t_transistor, with t the worse edge. In
range 5 the model loads 1110 and takes a DAC step from 0.17 V to 0.8 V
and back, and the transistors take the same step on the analog path
(reference, core, divider and load with g5 high), which gives
settle5_error_pct for the row model_settling_r5. An
edge that never settles counts as the whole 20 us window instead of
voiding the run (case R2 of the Hacor design review record). A failed
sub-run, a parameter that does not reach the model, or a figure that
cannot be read fails the bench. Every ngspice run uses one thread.

The model's noise is left on in the step. At tt it adds 0.19 mV rms
(0.54 mV at most over 10 us) to the output, against the 4 mV band, and a
run of the same step testbench with NOISE_WHITE = 0 settled in 1.753 us
against 1.759 us with the noise.

3. Parameters at the corners
============================

The parameters in the following table were drawn by the model bench in
the CI run of commit 4d39acb. They come from block simulations with the
core and the divider extracted from their layouts and hacor_bias as its
schematic.

==============  ============  ============  ============
Parameter       tt            ss_cold       ff_hot
==============  ============  ============  ============
FEEDBACK_3      0.333333      0.333333      0.333333
FEEDBACK_5      0.2           0.2           0.2
GM1 (uS)        109.93        95.559        129.99
CC (pF)         6.0830        6.8060        5.3953
GM_OUT (mS)     1.3381        1.2462        1.3995
R1 (MOhm)       181.63        597.68        748.32
R_OUT (kOhm)    50.877        55.143        43.969
VOUT_MIN (mV)   11.926        9.1447        19.399
VOUT_MAX (V)    4.9590        4.4611        5.4570
SLEW_CURRENT    20.409 uA     15.148 uA     32.079 uA
NOISE_WHITE     157.23 nV     155.17 nV     160.96 nV
NOISE_CORNER    3543 Hz       2976 Hz       4273 Hz
IREF (uA)       10.137        7.6199        15.570
IQ (uA)         186.53        146.36        261.84
==============  ============  ============  ============

The same runs printed the checks in the following table. The open-loop
gain and GBW are those of the transistors in place, and the model's GBW
is GM1 / (2 pi CC). The noise figures integrate 100 Hz to 100 kHz.

============================  =======  =======  =======
Check                         tt       ss_cold  ff_hot
============================  =======  =======  =======
A0 at mid-scale (dB)          122.67   131.88   135.54
GBW, transistors (MHz)        2.748    2.244    3.644
GBW, model (MHz)              2.876    2.235    3.834
Noise, .noise (uVrms)         54.71    53.10    57.18
Noise, fitted model (uVrms)   55.45    53.85    57.90
Worst misfit of the fit (%)   7.38     7.04     7.74
============================  =======  =======  =======

The divider's units are drawn alike, so both feedback factors come out
at their nominal ratios to six digits without mismatch.

4. Settling against the transistors
===================================

The settling times of the same run are listed in the following table.
The transistors' figures in range 3 are those of the whole circuit, and
in range 5 those of the analog path, with the core and the divider
extracted. The model's are from Icarus. Both rows (within 20 %) are met
at every corner.

========  ======  ==========  ================  =========
Corner    Range   Model (us)  Transistors (us)  Error (%)
========  ======  ==========  ================  =========
tt        3       1.7593      1.7924            -1.85
ss_cold   3       2.4464      2.3908            +2.33
ff_hot    3       1.1569      1.1582            -0.11
tt        5       2.2642      2.3590            -4.02
ss_cold   5       3.0424      3.0758            -1.09
ff_hot    5       1.6071      1.6402            -2.02
========  ======  ==========  ================  =========

``make model-sims`` runs the model's step testbench in both ranges under
Icarus Verilog 13.0 and under Verilator 5.046 (``--binary --timing``)
with the tt defaults. Run once on the sources of commit 4d39acb, both
gave 1.7593 us in range 3 and 2.2641 us in range 5. Verilator 5.046
lost the updates that $dist_normal makes to a seed variable initialised
in its declaration, which put range 5 2 % off, so the model sets the
seed in an initial block.

The planted fault cc_mirror_side (``tests/cases/cc_mirror_side.patch``)
returns Cc to the cascode source on the mirror side of the fold, in the
schematic and in the layout. It was applied to a clone of commit 80d37ef
under /tmp, built with ``make netlists logic layout``, and run with
``signoff sim signoff/hacor.toml model --corner tt``. The patched core
extracted with Cc between f2 and out, and ``signoff extract
signoff/hacor_core.toml hacor_core`` on the same copy matched its
schematic. The inner loop is regenerative. From pd release to the end
of the run the output oscillated between about -0.2 V and 4.95 V, so
neither edge settled. The
model, whose parameters hardly moved (GBW 2.876 MHz), settled in
1.759 us against the 20 us window, which gave -91.2 % and missed the row.
The fault entry reruns the row at every corner in ``signoff run``. In
the CI run of commit 4d39acb it missed the row by -87.8 % to -94.2 %.

5. Linearity record
===================

``make linearity`` sweeps the model's input from 0 V to 1.8 V in 10 mV
steps of 5 us each in each range, with the noise off and the tt
defaults. It fails where the output leaves the range's gain times the
input by more than the 4 mV settling band over the range's specified
input span (0.17 V to 1.33 V in range 3, 0.17 V to 0.8 V in range 5), or
where the ends differ from VOUT_MIN, VOUT_MAX or VOUT_CLAMP by more than
1 uV. It was run once on the sources of commit 4d39acb and passed, with
the figures of the following table (model).

==================================  ====================  ====================
Figure                              Range 3               Range 5
==================================  ====================  ====================
Points                              181                   181
Worst deviation from the gain       4.8 uV, at 1.33 V     14.8 uV, at 0.8 V
Output at in = 0 V                  11.926 mV (VOUT_MIN)  11.926 mV (VOUT_MIN)
Output at in = 1.8 V                4.9588 V (VOUT_MAX)   4.3 V (VOUT_CLAMP)
==================================  ====================  ====================

The deviation is the finite DC gain of 122.6 dB. The model's settled
output is linear between its clip levels by construction, so this record
checks the equations, the clipping and the clamp, not the transistors.

6. Noise record
===============

``make noise-record`` runs the noise bench at tt (``signoff sim
signoff/hacor.toml noise --corner tt``, the whole circuit with the
extracted core), then records 50 ms of the model's output at mid-scale
(DAC 0.75 V) in 100 ns samples with the tt defaults. The density is taken
by Welch's method with 10 ms Hann windows overlapping by half, and
compared with the .noise density by ``benches/model_noise.py``. The
record fails beyond 20 % in rms over 100 Hz to 100 kHz or 3 dB at any of
the four points. It was run once at commit 80d37ef, took 3.4 minutes,
and passed with the figures of the following table. It has not been run
again since the divider was drawn, and it runs in range 3 only.

================================  ==============  ==================  ==========
Figure                            Model record    .noise (extracted)  Error
================================  ==============  ==================  ==========
rms, 100 Hz to 100 kHz            56.93 uVrms     54.59 uVrms         +4.3 %
Density at 100 Hz                 1027.5 nV/rtHz  883.8 nV/rtHz       +1.31 dB
Density at 1 kHz                  348.1 nV/rtHz   347.2 nV/rtHz       +0.02 dB
Density at 10 kHz                 189.9 nV/rtHz   186.2 nV/rtHz       +0.17 dB
Density at 100 kHz                158.2 nV/rtHz   153.2 nV/rtHz       +0.28 dB
================================  ==============  ==================  ==========

The model's density at a point is the rms of the Welch bins within 10 %
of it. At 100 Hz the fitted density (949 nV/rtHz) is 0.62 dB above the
.noise density, and the rest is the scatter of the one Welch bin there,
which averages nine overlapping windows.

7. Limits of the model
======================

The model has one pole. The loop's phase margin is 86.5 to 88.5 degrees
in range 3 and 89.9 to 90.9 degrees in range 5 at the corners in the
loop bench's figures of the CI run of commit 4d39acb (extracted core
and divider), so the non-dominant poles barely shape the
step, and the model leaves them out together with the first stage's own node
capacitance. It also leaves out offset, supply rejection, the start-up of
the reference and the level shifters, and VDDL itself (por_n stands for
it). Its slew and its clip levels are those of the operating point at
mid-scale, while the transistors' change a little with the output level.
