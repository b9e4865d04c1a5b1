==============
Hacor offset
==============

1. Design
=========

Hacor is not trimmed. Its offset comes from threshold mismatch in the
folded cascode ahead of the output stage: the PMOS input pair (four 20/2
devices in common centroid), the NMOS fold sinks (80/8) and the PMOS
mirror load (72/4). A sink or mirror device adds its threshold error in
the ratio of its gm to the pair's. The fold sinks and the mirror load
are each drawn as one row of eight fingers in the order A B B A A B B A,
with a dummy at each end, so the centroids of each pair coincide as the
input pair's do, and a linear process gradient across the core adds no
offset. The kit's mismatch model draws no gradient, so the runs below
cannot show this. The closed-loop gain is set by the res_high_po
divider, so its mismatch sets the gain error. The specification reports
the offset and sets no limit on it.

2. Measurement
==============

The offset bench powers up the whole circuit with its supplies ramped,
so that por_n resets the test register, releases pd and drives the DAC
through 10 kOhm at 0.5 V, then at 0.75 V and 1.0 V for 10 us each. The
gain G is the slope between the outer two levels, and the gain error is
G / 3 - 1. The input-referred offset is out(0.75 V) / G - 0.75 V. A run
whose en, sel_iref, sel_iq or reference current is out of its running
state prints nan.

``make offset`` runs the bench over 30 fixed-seed mismatch samples at tt,
ss_cold and ff_hot, and once more at each corner without mismatch. Its rows (offset and gain_error) stand in
``extra/hacor_extra.toml``, outside CI, as stretch rows with no limit,
because signoff accepts a row without min or max only as a stretch row.
They are printed and gate nothing.

3. Results
==========

The mean and 3 sigma of each corner's 30 samples are listed in the
following table, beside the run without mismatch. They come from the
commands of ``make offset`` with ``-j 4``, run on 2026-12-25 on the
sources of the CI run of commit fe97c9e (range 3). The mismatch runs
simulate the extracted core, divider, reference and test switches
between the schematics of the other blocks and the synthesised register
as transistors. The runs without mismatch are those of the offset_share
bench's pass (section 4) and use the schematic of every block. Every
sample passed its state check.

========  ==============  ===============  ===============  ================  =================
Corner    Offset mean     Offset 3 sigma   Offset without   Gain error mean   Gain error
          (mV, input)     (mV, input)      mismatch (mV)    (%)               3 sigma (%)
========  ==============  ===============  ===============  ================  =================
tt        -0.15           7.18             -0.13            -0.008            0.252
ss_cold   -0.14           7.16             -0.12            -0.007            0.259
ff_hot    -0.42           7.22             -0.40            -0.008            0.253
========  ==============  ===============  ===============  ================  =================

The sigma of the offset is 2.39 mV to 2.41 mV, or about 7.2 mV at the
output. The same bench gave 2.80 mV to 2.83 mV on the sources of commit
4d39acb, before the reference was drawn and the core's pairs were
interleaved. ngspice draws the samples in device order, so a new device
list draws every sample anew, and a change of 15 % is within about one
standard error of two sigmas taken from 30 samples each (about 19 %).
The kit's mismatch draws no gradient, so the interleaving cannot show in
these runs. The gain error's 3 sigma rose from 0.156 % to 0.25 % in the
same way, and agrees with the divider's own 3 sigma bounds of -0.23 % to
0.21 % (fb_ratio). Before the clamp MX was added, the same bench gave a
mean of -1.32 mV at ff_hot, where MC2's impact-ionisation current added
a systematic part.

4. Contributors
===============

The offset_share bench, run by ``make offset`` at the same three corners
without mismatch and on the schematic, moves one device's threshold by 1 mV at a time and reads
the input-referred shift. The kit draws threshold mismatch with a sigma of
8.2 mV um (NMOS) or 12 mV um (PMOS) over the square root of W L, from
which each group's share of the offset sigma follows, as listed in the
following table (tt; ss_cold and ff_hot agree within 0.1 mV).

==================  ==============  ==============  ============  ==============
Devices             Sigma of Vth    gm against      Offset per    Share of the
                    per device      the pair        mV of Vth     offset sigma
                    (mV)                            (mV / mV)     (mV)
==================  ==============  ==============  ============  ==============
input pair (4)      1.90            1               0.51          1.95
mirror load (2)     0.71            1.25            1.30          1.31
fold sinks (2)      0.32            1.86            1.87          0.86
NMOS cascodes (2)   1.50                            0.022         0.05
PMOS cascodes (2)   2.83                            0.003         0.01
output stage (2)    1.16, 1.10                      below 0.001   below 0.001
==================  ==============  ==============  ============  ==============

The shares add up to 2.50 mV (2.46 mV at ss_cold, 2.49 mV at ff_hot),
against the 2.39 mV to 2.41 mV of the 30 samples. The input pair leads with about 60 %
of the variance, then the mirror load (27 %) and the fold sinks (12 %).
Lower offset would need a larger pair first, then a longer mirror load.

In range 3 the divider's 200 kOhm and 100 kOhm legs are ten and five
res_high_po units of 1.41/86. The kit's sigma of 2.06 % um over the
square root of W L gives 0.19 % for each unit and about 0.068 % for the
gain, against 0.052 % to 0.054 % in these samples and 0.073 % in the
fb_ratio bench's 30 samples of the drawn divider.
