=====================================
Hacor low-noise bias driver datasheet
=====================================

1. Description
==============

Hacor drives the transducer bias node of an ultrasound patch chip from
a 1.8 V-domain DAC. It is a non-inverting amplifier with a gain of 3 that
turns 0.17 V to 1.33 V, fed through 10 kOhm, into 0.5 V to 4.0 V across
10 pF in parallel with 200 kOhm. A second range with a gain of 5 turns
0.17 V to 0.8 V into 0.85 V to 4.0 V, with at most 120 uVrms of output noise
from 100 Hz to 100 kHz. It runs from a VDDH rail of 4.5 V to 5.5 V, and
its test logic from VDDL (1.62 V to 1.98 V). It is built in SKY130 with
g5v0d10v5 transistors, res_high_po resistors and cap_mim_m3_1 capacitors.

The amplifier is a folded cascode with a PMOS input pair in common
centroid, followed by a class-A output stage (an NMOS driver against a
PMOS current source). It is compensated indirectly: Cc returns from the
output to the source of the output-side NMOS cascode, which acts as a
current buffer, so no right-half-plane zero forms. A res_high_po divider
of about 300 kOhm sets the gain, with taps at 1/3 and 1/5 that two
switches connect to the inverting input. In range 5 an output clamp,
referred to a bandgap through the 1/3 tap, holds the output between
4.1 V and 4.4 V when the DAC goes above 0.8 V. A beta-multiplier
reference of 10 uA biases every block. A 4-bit serial
test register, clocked by the production tester on tck, selects normal
operation in either range, a readout of the reference current or of the
output-stage current on atest, or power-down. A detector holds the register in reset and the driver
powered down while VDDL is absent.

1.1 Block diagram
-----------------

The blocks and the signals between them are shown below.

::

   tck tdi tle pd (VDDL)                                   VDDH domain
         |        +-----------+  en, sel_iref,         +-----------+
         +------->| hacor_test|--sel_iq, sel_g5------->|  hacor_ls |---+ en/enb, sel,
                  |  (logic)  |<--- por_n ---+         |   (x 4)   |   | g5/g5b
                  +-----------+              |         +-----------+   |
                                       +-----------+       ^ lost      |
                              vddl --->| hacor_det |-------+           |
                                       +-----------+                   v
                  +-----------+  vbp vbpc vbn vbnc   +-----------+
                  | hacor_bias|--------------------->| hacor_core|----+----> out
                  +-----------+   +----------+  vbg  |  Cc, out  |    |
                        |         | hacor_bg |------>|  stage,   |    |
                        |         +----------+       |  clamp    |    |
   in (DAC via 10 kOhm) ---------------------- inp ->|  (g5)     |    |
                        |  iref10          +- inm -->|           |    |
                        v                  |  +-fb3->|           |    |
                  +-----------+            |  |      +-----------+    |
        atest <---| hacor_tsw |<-- sel     |  |  +----------+ | iq100 |
                  +-----------+<-----+     +--+--| hacor_fb |<|-------+
                                     |           | 1/3, 1/5 | |
                                     |           +----------+ |
                                     |             ^ g5       |
                                     +------------------------+

2. Pins
=======

The pins of the top cell hacor are listed in the following table.

=========  ==========  ======  ==============================================
Pin        Direction   Domain  Function
=========  ==========  ======  ==============================================
in         input       VDDH    DAC voltage, 0.17 V to 1.33 V, from 10 kOhm
out        output      VDDH    bias node, 3 x in or 5 x in, 10 pF || 200 kOhm
atest      analog      VDDH    current readout, held at 1.0 V by the tester
pd         input       VDDL    power-down, asserted high, asynchronous
tck        input       VDDL    test register clock, rising edge
tdi        input       VDDL    test register serial data
tle        input       VDDL    test register load enable, asserted high
vddh       supply              4.5 V to 5.5 V, every analog block
vddl       supply              1.62 V to 1.98 V, test logic and level shifters
vss        supply              ground
=========  ==========  ======  ==============================================

3. Operating conditions
=======================

Hacor is specified over the conditions in the following table. The
supplies may come up in either order.

===========================  ==========  ==========  ==========  ======
Parameter                    Minimum     Typical     Maximum     Unit
===========================  ==========  ==========  ==========  ======
VDDH                         4.5         5.0         5.5         V
VDDL                         1.62        1.8         1.98        V
Temperature                  0           27          85          C
Input voltage (in), range 3  0.17                    1.33        V
Input voltage (in), range 5  0.17                    0.8         V
DAC source resistance                    10                      kOhm
Load capacitance                         10                      pF
Load resistance                          200                     kOhm
atest during a readout                   1.0                     V
tck frequency                                        20          MHz
===========================  ==========  ==========  ==========  ======

The sign-off corners are listed in the following table. The resistors
and capacitors follow the transistors.

========  =================  ======  ======  =============================
Corner    Transistors        VDDH    VDDL    Temperature, passives
========  =================  ======  ======  =============================
tt        typical            5.0 V   1.8 V   27 C, typical
ss_cold   slow               4.5 V   1.62 V  0 C, high
ff_hot    fast               5.5 V   1.98 V  85 C, low
========  =================  ======  ======  =============================

4. Electrical characteristics
=============================

The characteristics in range 3 at each corner are listed in the
following table. Every figure comes from the CI run of section 8. The
source column says what was simulated: "extracted" is the core, the
divider, the reference and the test switches as netlists extracted from
their layouts, between the schematics of the level shifters and the
detector and the synthesised register as the kit's transistors, and
"model" is the real-number model against that circuit.

========================================  ==============  ========  ========  ========  ==========
Parameter                                 Limit           tt        ss_cold   ff_hot    Source
========================================  ==============  ========  ========  ========  ==========
Phase margin, gain-of-3 loop (deg)        at least 55     94.3      95.5      93.0      extracted
Gain margin (dB)                          reported        22.1      20.2      24.0      extracted
Output noise, 100 Hz to 100 kHz (uVrms)   at most 120     54.8      53.3      57.2      extracted
Settling, 0.5 V to 4.0 V step, 4 mV (us)  at most 10      2.00      2.65      1.33      extracted
Closed-loop bandwidth (kHz)               at least 500    799       641       1074      extracted
THD, 1 kHz, 3.5 Vpp (dB)                  at most -60     -124.0    -95.1     -117.9    extracted
Loaded DC open-loop gain (dB)             at least 90     108.6     107.6     101.3     extracted
Reference copy, 3 sigma (%)               within 3        0.95      0.92      0.78      extracted
Reference copy, through register (%)      within 3        0.15      -0.03     0.19      extracted
Feedback factor against 1/3, 3 sigma (%)  within 0.5      0.23      0.23      0.23      extracted
Output-current copy at 4.0 V (%)          within 10       -0.02     -0.13     0.09      extracted
Total power, mid-scale (mW)               at most 2.0     1.49                          extracted
Three DAC codes, tracking error (mV)      at most 50      0.41      0.38      1.21      extracted
Start-up, either supply order (mV)        at most 50      0.40      0.36      1.19      extracted
Output with VDDL absent (mV)              at most 50      0.00      0.00      0.00      extracted
Output shift per volt of VDDH (mV/V)      at most 1       0.13      0.19      0.12      extracted
Supply rejection at 1 kHz (dB)            reported        76        76        73        extracted
Overshoot on 1 ms supply ramps (mV)       at most 50      7.7       6.8       8.1       extracted
Reference start-up (us)                   at most 20      1.89      2.27      1.06      extracted
Test switch route error (%)               within 0.5      -0.0004   -0.0004   -0.0005   extracted
Model settling against transistors (%)    within 20       -9.91     -5.75     -10.96    model
Bandgap start-up (us)                     at most 20      10.6      11.0      10.6      extracted
========================================  ==============  ========  ========  ========  ==========

The power limit holds at tt alone. The model row compares the model's
settling time with the transistors' (1.81 us against 2.00 us at tt, 2.49 us against 2.65 us at
ss_cold and 1.19 us against 1.33 us at ff_hot). The reference copy row gives the larger of the two bounds
(mean minus and plus 3 sigma) of 30 fixed-seed mismatch samples of the
reference, one level shifter and the test switches. Its bounds are
-0.57 % to 0.95 % at tt, -0.90 % to 0.92 % at ss_cold and -0.35 % to
0.78 % at ff_hot. The row below it loads 0101 through the register in
the whole circuit, without mismatch. The reference start-up is the time
from VDDH at 95 % until the reference current stays within 2 % of its
final value, the worse of a 1 us and a 1 ms VDDH ramp. The bandgap
start-up is the time from the later of VDDH at 95 % and en high until
vbg stays within 0.5 % of its final value, the worst of a 1 us and a
1 ms VDDH ramp with en rising with VDDH or after it. The test switch
row compares the atest current with 1 uA driven into the switches
alone. The feedback factor's bounds are -0.23 % to 0.21 % at every
corner.

4.1 Range 5
-----------

Code 1110 selects range 5, with a gain of 5 for DAC inputs of 0.17 V to
0.8 V (output 0.85 V to 4.0 V). Its characteristics are listed in the
following table. The rows are the project's own, with the
specification's limits where it has one. The loop, noise, step and THD
figures come from the analog path (reference, core, divider and load)
with en and g5 driven through 1 kOhm. The tracking, range-change and
VDDL rows come from the whole circuit with the code loaded through the
register.

=============================================  ==============  ========  ========  ========  ==========
Parameter                                      Limit           tt        ss_cold   ff_hot    Source
=============================================  ==============  ========  ========  ========  ==========
Phase margin, gain-of-5 loop, out 2.425 V      at least 55     94.4      95.1      93.6      extracted
(deg)
Gain margin (dB)                               reported        21.9      20.2      24.1      extracted
Closed-loop bandwidth (kHz)                    reported        491       393       656       extracted
Output noise, 100 Hz to 100 kHz (uVrms)        at most 120     86.8      84.5      91.0      extracted
Settling, 0.85 V to 4.0 V step, 4 mV (us)      at most 10      2.55      3.32      1.78      extracted
THD, 1 kHz, 3.0 Vpp (dB)                       at most -60     -101.8    -92.7     -102.6    extracted
Feedback factor against 1/5, 3 sigma (%)       within 0.5      0.29      0.29      0.29      extracted
Four DAC codes, tracking error (mV)            at most 50      0.68      0.61      3.62      extracted
Range change at DAC 0.5 V, settling (us)       at most 10      1.90      2.40      1.40      extracted
Clamp peak, DAC 0.8 V to 1.33 V (V)            at most 4.4     4.295     4.301     4.267     extracted
Clamp held level, DAC at 1.33 V (V)            4.1 to 4.4      4.198     4.201     4.172     extracted
Clamp loop phase margin (deg)                  at least 55     67.3      67.9      70.3      extracted
Clamp loop gain margin (dB)                    reported        17.1      16.7      17.5      extracted
Clamp release to 4 mV, DAC back to 0.8 V (us)  at most 10      1.02      1.39      1.57      extracted
Return in range 3 after VDDL loss (mV)         at most 50      0.40      0.36      1.18      extracted
Model settling against transistors (%)         within 20       -9.76     -6.26     -8.28     model
=============================================  ==============  ========  ========  ========  ==========

The range change is loaded at a fixed DAC input in both directions
(range 5 to 3 and back), and the figure is the worse of the two. The
70 uVrms noise stretch is out of reach in range 5: by the device shares
of the noise_r5 runs in the CI run of commit 4d39acb, the divider gives
44 uVrms to 46 uVrms and the 10 kOhm source 19 uVrms to 22 uVrms, and
the amplifier's own noise at the gain of 5 is 72 uVrms to 75 uVrms.

A DAC input above 0.8 V in range 5 drives the output towards VDDH. The
output clamp, enabled in range 5 only, then holds the output. It compares
the divider's 1/3 tap, through a lead of about 20 ns, with the output of
the bandgap hacor_bg, and sources current into the driver's gate through
a threshold sink and a blocking device, so it draws no current into that
gate while the output is below its level. The bandgap runs whenever en is
high, in both ranges, so a change into range 5 finds it settled. Its
level is set about 50 mV below 4.25 V, because the output overshoots the
held level by 0.09 V to 0.13 V when the DAC steps to 1.33 V.

The clamp's figures are listed in the following table. The held level is
the mean output over the last microsecond with the DAC at 1.33 V, and the
peak the highest output after the step from 0.8 V. The grid covers every
combination of process (tt, ss, ff, sf, fs), VDDH (4.5 V, 5.5 V),
temperature (0 C, 85 C) and passives (low, high), 40 corners, from
``make clamp-crossings`` on the sources of commit 00f2882 (extracted
blocks), and the mismatch run 30 fixed-seed samples at tt (the note Hacor
crossing runs, section 6).

===============================================  ==============  ===============  ===============
Parameter                                        Limit           40-corner grid   30 samples, tt
===============================================  ==============  ===============  ===============
Held level, DAC at 1.33 V (V)                    4.1 to 4.4      4.172 to 4.201   4.203, 3 sigma 0.060
Peak after the step from DAC 0.8 V (V)           at most 4.4     at most 4.319    4.238 to 4.355
Output at DAC 0.8 V (V)                          4.0 (range 5)   at least 3.9964  3.972 to 4.013
Bandgap output vbg (V)                           (internal)                       1.390 to 1.413
===============================================  ==============  ===============  ===============

The output at DAC 0.8 V over the mismatch samples carries the main
amplifier's own offset (about 11 mV sigma at the output), not the
clamp's.

Any por_n reset, from VDDL lost or a dip below about 1.0 V, returns the
register to normal mode in range 3, and the driver then follows 3 x in.
The host must load 1110 again after it.

4.2 Offset and gain error
-------------------------

The offset is not trimmed and has no limit. Its figures over 30
fixed-seed mismatch samples at each corner are listed in the following
table, referred to the input. They come from the commands of ``make
offset``, run outside CI on 2026-12-25 on the sources of the CI run of
section 8 (extracted core, divider, reference and switches, range 3),
and are recorded with their split among the devices in the note Hacor
offset, section 3. The output offset
is three times the input figure in range 3 and five times in range 5.

=======  ================  ===================  ===================  ======================
Corner   Offset mean (mV)  Offset 3 sigma (mV)  Gain error mean (%)  Gain error 3 sigma (%)
=======  ================  ===================  ===================  ======================
tt       -0.15             7.18                 -0.008               0.252
ss_cold  -0.14             7.16                 -0.007               0.259
ff_hot   -0.42             7.22                 -0.008               0.253
=======  ================  ===================  ===================  ======================

4.3 Power-down
--------------

In power-down the output is held at VSS by the NMOS driver and the
output source is off. The supply currents in power-down, averaged over
the last 4 us of the top bench's power-down phase with the output at
VSS, are listed in the following table.

==============================  ========  ========  ========  ==========
Parameter                       tt        ss_cold   ff_hot    Source
==============================  ========  ========  ========  ==========
VDDH current (uA)               1.02      0.80      1.18      extracted
VDDL current (uA)               1.36      1.12      1.64      extracted
Output (mV)                     0.00      0.00      0.00      extracted
==============================  ========  ========  ========  ==========

4.4 Crossings
-------------

The ranges of the specification also allow crossings of process, supply,
temperature and passives that the three corners do not reach. The
shortest bench of each block, both noise benches and the clamp were run
once at seven such crossings outside CI, on the sources of commit
fe97c9e (the note Hacor crossing runs, section 3). Every row but the
clamp's was met there. The worst noise was 62.3 uVrms in range 3 and
98.0 uVrms in range 5, at ff, 85 C, VDDH 4.5 V with high resistors. The
clamp of that run was an earlier one, referred to three stacked NMOS
diodes, and its figures are withdrawn. The present clamp's figures over
a grid of 40 corners that contains the seven crossings are those of
section 4.1.

4.5 Curves
----------

The loop gain and phase of the gain-of-3 loop, broken at the output by
Tian's method, are shown below at the three corners.

.. image:: loop_gain.png

The output noise density with the 10 kOhm source is shown below.

.. image:: noise_density.png

The response of the output to the 0.5 V to 4.0 V step and back is shown
below.

.. image:: step.png

``doc/plot_curves.py`` generated these three plots from the data of the
loop, noise and step benches of the CI run of section 8 (``make plots``).

5. Test register
================

5.1 Codes
---------

The codes are listed in the following table. A code is written with its
first-shifted bit on the left. Every code not listed decodes to normal
in range 3, and so does the reset state. pd, when asserted, powers the
driver down whatever code is loaded, and leaves the code in place.

=======  =====================================  ====================
Code     Mode                                   atest
=======  =====================================  ====================
0000     normal, range 3 (gain 3)               no current
1110     normal, range 5 (gain 5)               no current
0101     reference readout, range 3             I_REF / 10
0110     output-current readout, range 3        I_Q / 100
1001     power-down                             no current
=======  =====================================  ====================

The register counts the tck edges taken with tle low since the last
load or reset, in a count that stops at 7. A load copies the shift
register into the code register only after exactly four such edges.
After any other count, including none, it loads 0000. A missed or extra
tck edge therefore loads normal mode in range 3 and never range 5 or a
test mode. A reversed bit order loads normal mode too, except for 0110
and 1001, which read the same in either order and load their own mode.
A stuck tdi loads 0000 or 1111, both normal in range 3.

Any por_n reset (VDDL lost, or a dip below about 1.0 V) returns the
register to normal mode in range 3, so the host must load 1110 again
after it. Hacor has no readback of the code.

5.2 Timing
----------

On each rising edge of tck, tdi is shifted into the 4-bit shift
register while tle is low. A rising edge of tck while tle is high loads
the code register as section 5.1 describes, and the code decodes at
once. por_n, from the VDDL detector, clears both registers and the edge
count asynchronously while VDDL is low.

The tester changes tdi and tle on the falling edge of tck (section 6.1),
which leaves the low half of the period as setup before the next rising
edge and the high half as hold after the last one. The timing at the
pins is listed in the following table.

======================================  ===========================  ======
Parameter                               Minimum                      Unit
======================================  ===========================  ======
tck period                              50                           ns
tck high time, tck low time             25                           ns
tdi, tle change                         on the falling edge of tck
tdi, tle setup before rising tck        25 (the tck low time)        ns
tdi, tle hold after rising tck          25 (the tck high time)       ns
======================================  ===========================  ======

The register in the top level, which every whole-circuit figure of
section 4 simulates, is the synthesis netlist with its one clkbuf_2 on
tck and no hold buffers. A change of tdi or tle at the rising edge of
tck is therefore not supported: that edge can take the new value, so
the edge count is off and the load gives 0000. The flow's routed
register has hold buffers and closes with tdi and tle changing from
0 ns to 10 ns after a rising tck (5 % derate, 0.25 ns of clock
uncertainty), with 27.5 ns of setup slack and 0.77 ns of hold slack at
its slow corner and 29.0 ns and 0.10 ns at its fast corner (the flow run
of section 8). A 0 ns hold after the rising edge holds for that routed
register only.

6. Tester procedure
===================

6.1 Shift sequence
------------------

Every code is loaded the same way, after both supplies are up and pd is
low. Start with tck low and tle low. tdi and tle change only on a
falling edge of tck, or while tck is low before the first rising edge.
For each of the four bits of the code, first bit first, set tdi and give
one rising edge of tck. Then set tle high, give one more rising edge of
tck, and set tle low again on the falling edge after it. The register
ignores tdi while tle is high. No other tck edge may fall
between two loads. A load after any other number of edges gives normal
mode in range 3, so the tester sends the whole sequence again and
confirms the mode from out or atest before it measures.

6.2 Measurements
----------------

The wait, the tester's set-up and the expected value of each code are
listed in the following table. The wait runs from the load edge. The
expected readout currents are the reference and output-stage currents
of the three corners at the copy ratio, widened by the copy limits,
because a tester cannot see the internal current that the copy is
compared with in simulation. The typical and corner currents come from
readout_top and readout_iq benches of the CI run of section 8, which
load the codes through the register without mismatch. Code 0110 is read
with the output at 4.0 V, where the readout_iq bench compares the copy
with the output source's own current.

======  =====  ============================  ====================  ==============================
Code    Wait   Tester applies                Tester measures       Expected
======  =====  ============================  ====================  ==============================
0000    10 us  in at 0.17 V, 0.75 V, 1.33 V  out at each level     3 x in within 35 mV
1110    10 us  in at 0.17 V, 0.5 V, 0.8 V    out at each level     5 x in within 60 mV
0101    5 us   in at 0.75 V, atest at 1.0 V  current out of atest  0.73 uA to 1.58 uA (1.00 typ.)
0110    5 us   in at 1.33 V, atest at 1.0 V  current out of atest  1.11 uA to 2.59 uA (1.64 typ.)
1001    10 us  in at 0.75 V                  out                   below 50 mV
pd = 1  10 us  in at 0.75 V, any code        out                   below 50 mV
======  =====  ============================  ====================  ==============================

In range 3 the output band is three times the input offset's 3 sigma
(about 22 mV) with the gain error's 3 sigma at 4.0 V (about 10 mV). In
range 5 it is five times the input offset's 3 sigma (about 36 mV) with
the divider's 3 sigma of 0.36 % at 4.0 V (about 14 mV). The offset was
recorded in range 3 only, and the range-5 band assumes the same input
offset, since the divider's switches carry no current. In power-down
the supply currents are those of section 4.3. In
either readout code, atest must be held at 1.0 V while it is measured,
and the current leaves the pin into the tester. Between readouts, code
0000 returns the driver to normal. Every readout runs in range 3, so
1110 must be loaded again after a readout.

7. Behavioural model
====================

The real-number model (``model/hacor_model.sv``) takes its dominant pole
and GBW from the compensation equations of the reference paper on
indirect feedback compensation, with slew, clipping, the range-5 clamp
and a seeded output noise source. It contains the register's RTL, so it
decodes 1110 as the transistors do, and takes the feedback factor of
the selected range. Its parameters, both feedback factors among them,
are drawn at each corner from block runs of the transistors by the
model bench, and its settling time is compared with the transistors' in
both ranges in the rows of section 4. Where en, sel_iref, sel_iq or
sel_g5 stays unknown for 1 us (por_n held low from time 0 in a
simulator with unknown values), the model prints a warning that names
them. The model has been run under Icarus Verilog 13.0 and Verilator
5.046. The note Hacor behavioural model gives its parameters at each
corner and its long DC and noise records.

8. Source of the figures
========================

The figures of section 4 come from ``.ci/run`` in a fresh clone of
commit 6aa6427 with an empty HOME and the distribution's Python first on
the path on 2026-12-25, which ran ``signoff run`` of the configurations
of the five drawn blocks (core, divider, reference, test switches and
bandgap) and of Hacor. All six ended SIGNOFF PASS. The clamp's grid and
mismatch figures of section 4.1 come from ``make clamp-crossings`` on
the sources of commit 00f2882.
The register's flow rows of the same run (worst slack 0.772 ns at the
slow corner and 0.099 ns at the fast corner, no detailed-router
violation) bound the timing of section 5.2. The drawn blocks are listed
in the following table, with the figures of that run.

==========  =============  ===========  ==========================
Block       Size (um)      Area (um2)   Wiring capacitance (fF)
==========  =============  ===========  ==========================
hacor_core  230.7 x 96.5   22262        1951
hacor_fb    53.7 x 114.8   6168         81.3
hacor_bias  188.2 x 142.4  26794        2886
hacor_tsw   17.8 x 5.8     103          6.6
hacor_bg    179.2 x 169.7  30413        2173
==========  =============  ===========  ==========================

The level shifters and the detector are not drawn yet. The layouts are
shown below: the core, the divider, the reference, the test switches
and the bandgap.

.. image:: hacor_core_layout.png

.. image:: hacor_fb_layout.png

.. image:: hacor_bias_layout.png

.. image:: hacor_tsw_layout.png

.. image:: hacor_bg_layout.png
