=========================
Hacor reference readout
=========================

1. Design
=========

In code 0101 the test switch MRA connects iref10 to atest, which the
tester holds at 1.0 V, and the current out of atest is one tenth of the
reference current. The copy MR1 is one unit of the PMOS mirror, and the
reference branch MP2 is ten. Every unit is two W/L = 2/20 fingers in
series, the longest channel that the kit's models allow, which halves a
single finger's mismatch. MR2 cascodes the copy, so that the copy's Vsd
does not follow the atest or dump level. The copy's error has three
parts:

- mismatch of the copy's unit against MP2's ten, about 0.28 % sigma
  against 0.09 %
- the copy's Vsd, 0.1 V to 0.3 V above MP2's, through channel-length
  modulation
- about 0.1 % of hole current from MR2's drain

Without mismatch the last two give +0.15 %, -0.03 % and +0.19 % at tt,
ss_cold and ff_hot in the drawn reference (readout_top in the CI run of
commit fe97c9e). The switches add less than 0.001 % (tsw_route). In the drawn reference
MR1 sits at the centre of the common-centroid mirror array, among MP2's
units.

2. Benches
==========

The readout is judged by four benches, listed in the following table.

=============  ==============================================  ===============================
Bench          Circuit                                         Row
=============  ==============================================  ===============================
readout        hacor_bias, one hacor_ls and hacor_tsw, 30      reference_copy, within 3 %
               mismatch samples at each corner                 (mean - 3 sigma to mean + 3
                                                               sigma)
readout_top    whole top, code 0101 shifted in through the     reference_copy_register,
               register, without mismatch                      within 3 %
tsw_route      hacor_tsw alone, 1 uA driven into iref10        tsw_route, within 0.5 %
readout_iq     whole top, code 0110                            output_current_copy, within
                                                               10 %
=============  ==============================================  ===============================

The sampled readout holds en at VDDH and raises sel_iref through the
level shifter from a VDDL-level input, as the register does. iq100 gets
an ideal 1.5 uA in place of the core's output-current copy, which the
dump takes. The copy's error comes from the reference, its distribution
and the test switches alone, so every device whose mismatch moves the
copy is in the bench. The sampled bench integrates with Gear's method,
because under the trapezoidal rule the atest current alternated about
the switch's channel current (design failure note 26). Every bench sums
the drain currents of the reference branch's devices, which a finder
reads from the netlist that the run is given, so the probe serves the
extracted reference as well as the schematic.

3. Comparison
=============

The sampled bench stands in for the whole-top readout through the
register, which took about 60 % of CI's CPU time in 90 samples.
``make readout-compare`` runs both benches at each corner, once without
mismatch and over 30 fixed-seed samples, and ``doc/readout_compare.py``
sets the figures side by side. The two benches draw different samples,
because their device lists differ, so their means and sigmas can agree
only within the sampling spread.

The run on the sources of commit fe97c9e, with the reference and the
test switches drawn (``make readout-compare JOBS=4``, 2026-12-25), gave
the figures in the following table, in %.

=======  =========  =========  =======  =======  =====  =====  ==========  ========
Corner   Without    Without    Sampled  Sampled  Top    Top    Difference  Its
         mismatch,  mismatch,  mean     sigma    mean   sigma  of means    standard
         sampled    top                                                    error
=======  =========  =========  =======  =======  =====  =====  ==========  ========
tt       0.1532     0.1531     0.191    0.255    0.185  0.270  0.005       0.068
ss_cold  -0.0343    -0.0344    0.010    0.304    0.004  0.325  0.005       0.081
ff_hot   0.1889     0.1889     0.217    0.189    0.212  0.199  0.005       0.050
=======  =========  =========  =======  =======  =====  =====  ==========  ========

Without mismatch the two benches agree within 0.0001 %, well inside
0.05 %. Over 30 samples the means differ by 0.005 %, inside their
standard error of 0.05 % to 0.08 %, and the sigmas agree within 6 %,
inside the standard error of about 19 % of the ratio of two sigmas taken
from 30 samples each. The two benches' samples correlate by 0.13, so
they are nearly independent draws. The sampled bench therefore signs off
the copy's mismatch in CI, and readout_top keeps the path through the
register at every corner.

An earlier run of the same comparison, with the reference still its
schematic (and the core not yet redrawn), gave means 0.11 % to 0.18 %
apart, 1.95 to 1.97 standard errors, with the sigmas within 5 %. There a
100-sample run of the sampled bench gave means of 0.165 %, 0.269 % and
0.020 %, within 0.03 % of its runs without mismatch (0.153 %, 0.254 %
and 0.011 %), so the sampled bench showed no bias of its own.

