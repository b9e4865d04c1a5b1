=============================
Hacor design failure notes
=============================

Each note below records one failure met while the circuit was
designed and drawn, with its cause and fix. Figures come from runs of
``signoff sim signoff/hacor.toml BENCH`` on the schematic, or from runs
of the first netlists outside the benches, as each note says.

1. Reference kept its start-up current
=======================================

The first start-up circuit pulled its sense node up with one PMOS of
W/L = 0.5/20 and a gate at VSS, against a 2 um release NMOS. In runs
of hacor_bias at tt the sense node stayed near 1 V, so the kick device
kept pulling on pref, and the reference ran at 11.8 uA whether its
resistor was 40 um or 60 um long.
The pull-up is now four such PMOS in series (1.2 uA) and the release NMOS
MS2 is 4 um wide. The sense node then sits at 14 mV and the reference
follows its resistor.

2. Open-loop gain at ff_hot
============================

The first gain run gave 86 dB at ff_hot against 108 dB at tt. The vbnc
diode (W/L = 1/10) carried a large overdrive that grew by about 1.4 times
at ff_hot, which put the fold nodes at 0.85 V. With the driver's gate at
1.0 V the output-side cascode kept 0.16 V of Vds against a Vdsat of
0.15 V and left saturation. The diode was widened to 2 um. The fold nodes
now sit at 0.39 V (tt), 0.32 V (ss_cold) and 0.55 V (ff_hot), above the
sinks' Vdsat at each corner, and the worst gain is 98.2 dB at ff_hot with
the output at 0.5 V (100.6 dB after the change of note 6).

3. Output-current copy off by 29 %
===================================

The first iq100 copy was a 1.8 um PMOS against an output source of
18 fingers of 10 um. In a run at mid-scale (out = 2.25 V) it gave
2.15 uA for a source current of 167 uA, 29 % above one hundredth. A sweep
of the finger width showed that the narrow device carries more current per
micron than the 10 um fingers. The output source is now 100 fingers of
1.2 um and the copy is one such finger, cascoded. The readout_iq bench
gives -2.6 % at tt.

4. Fold node below VSS on power-down entry
===========================================

The top bench enters power-down with the output at 4.0 V. In the first
cut the fold node fell to -0.66 V at tt. The bias went off faster than
the mirror load, so the load lifted the driver's gate, the driver emptied
the 10 pF load in about 0.1 us, and Cc pulled the fold node down with
some 240 uA against a 2 um clamp. The clamp MK2 is now 10/0.5, a PMOS MK3
turns the mirror load off with en, and the weak pull-up MK1 is 0.5/20.
The fold node's lowest level is -0.16 V at tt. The output still falls in
about 0.1 us, because the driver already carries 150 uA when the output
source turns off.

5. Test register stored wrong bits
===================================

The first readout run at tt never entered the reference readout: after
code 0101 was shifted in and loaded, the code register still read 0000
and the state check voided the run. In a logic-only run the result
changed with the maximum time step (2 ns failed, 20 ns passed), and code
0110 loaded where 0101 did not. The kit's standard cells carry no
junction or wire capacitance, and at ngspice's default tolerances a
flip-flop's master latch can flip within one step and store a wrong bit
with no warning. The readout benches now set reltol = 1e-4,
abstol = 1e-14 and chgtol = 1e-16 with a 2 ns maximum step, which loaded
both codes at tt, ss and ff in logic-only runs and in the whole circuit.
Each readout run took about 40 s instead of 9 s. The other transient
benches shift no code, so they keep the default tolerances, and every
bench keeps its state check.

With the clock buffer of note 7 in place, the readout bench was run again
at tt, ss_cold and ff_hot with cheaper settings. The default tolerances
still voided the run at tt and ff_hot with a 2 ns step, and at ff_hot with
a 20 ns step. reltol = 1e-4 alone, abstol and chgtol alone, and reltol with
abstol each voided the run at all three corners. The full set with a
10 ns maximum step loaded the code at every corner. At tt it gave the
same figure as the 2 ns step (0.447 %) in 24 s instead of 51 s of
analysis time, and at ss_cold and ff_hot the 5 ns and 10 ns steps agreed
(0.517 % and 0.275 %). Both readout benches now use it. The readout
bench then loaded the code in all 30 mismatch samples at tt, with the copy
within -1.05 % to 2.35 % (mean and 3 sigma). Those samples differ from
the ones of note 7 because the detector of note 9 added devices ahead of
the reference in the mismatch draws; sample 16, the lowest, gave the same
-0.852 % with a 2 ns step.

6. Noise stretch missed
========================

With the mirror load MP1 and MP2 at W/L = 18/1 the noise bench gave 70.0,
65.1 and 76.3 uVrms at tt, ss_cold and ff_hot, so the 70 uVrms stretch
was missed at tt and ff_hot. The contributor list of the tt run put the
two mirror devices first, at 33 uV each and almost all of it flicker
noise, ahead of the fold sinks (24 uV each) and the divider. The mirror
devices are now 72/4: the same W/L and overdrive, a quarter of the
flicker noise density per device. The noise bench then gave 54.5, 52.8
and 57.0 uVrms, the gain margin rose to 15.6 dB or more, and the phase
margin stayed near 89 degrees.

7. Shift register took a neighbour's new bit
=============================================

With the tolerances of note 5 in place, the first whole sign-off run still
voided 6 of the 90 readout runs (30 mismatch samples at each corner). In
tt sample 3 the third tck edge put shift_1's new bit into shift_2, and the
register went on to load 1001, the power-down code. All eight flip-flops
took the tester's 5 ns edge through 1 kOhm directly, so a flip-flop that
switched early on the slow edge changed its output while a later one was
still sampling. The SPICE netlist writer now drives every flip-flop's
clock from one sky130_fd_sc_hd__clkbuf_2 on tck, as the flow's clock tree
will. The next run of the 90 readout samples gave a valid figure in every
sample, with the copy within -1.14 % to 2.02 % (mean and 3 sigma).
The buffer is now inserted by synthesis, so the simulated netlist is the
one that synthesis writes. The readout runs of commit 5f522a0 again gave
a valid figure in all 90 samples.

8. Supply step moved the output by 5 mV
========================================

A supply run (benches/supply.sp, VDDH stepped from 4.5 V to 5.5 V at
mid-scale) gave an output shift of 5.03 mV at tt, and an AC run of the
same state gave 47.8 dB of rejection at 1 kHz. The mirror-side cascode MC2
had its drain d2 one PMOS gate voltage below VDDH, so it carried 2.8 V to
3.9 V, and the kit's impact-ionisation model drew a substrate current
from it that grew by some 150 nA to 200 nA over the step, while MC1 on
the output side stayed near 0.4 V of Vds. The first fix was a
diode-connected PMOS (MLS) between d2 and MC2's drain, which took about
2 V off MC2 and brought the shift to 0.26 mV per volt at tt (note 9 has
its own failure). It also took 2 V of headroom from the mirror, so on a
1 ms VDDH ramp the mirror side starved below about 4.2 V and the output
rose to 2.91 V against its final 2.25 V (slow_ramp at tt).

MLS was replaced by a clamp: an NMOS MX between d2 and MC2's drain d3,
whose gate vls sits on three diodes fed by MQB from vbp. Above about 4 V
of VDDH, MX holds d3 near 2.1 V and takes the rest of the supply itself,
with its own substrate current in the pA range at L = 4 um. Below that,
MX passes d2 straight on, so the loop still regulates at VDDH = 3.0 V
(output error within 1 mV at every corner). With MQB as one finger of
MSRC (1.5 uA), vls took some 0.4 us to rise after en, the mirror starved
meanwhile, and slow_ramp at ss_cold gave a 591 mV overshoot as the
register left reset. MQB is now four fingers (6 uA) and MX is 4/4, so vls
rises within tens of ns. The shift is then 0.12, 0.18 and 0.18 mV per
volt at tt, ss_cold and ff_hot, the rejection at 1 kHz 71 dB or more,
the slow_ramp overshoot 8.0 mV at worst, and the worst error of the top
bench at ff_hot fell from 6.2 mV to 1.3 mV. Runs of ``signoff sim
signoff/hacor.toml supply slow_ramp top --corner tt,ss_cold,ff_hot
--schematic``.

9. Level-shift diode drew its own substrate current
====================================================

The first MLS was 3/2, and an operating point of the core, run outside
the benches, at ss_cold and VDDH = 4.5 V put the output 78 mV high at the
bottom of the range (input offset 26 mV). The device's own substrate
current was 2.25 uA of its 14 uA. The kit's pfet_g5v0d10v5 bins between
L = 1 um and L = 4 um have small or negative beta0 for impact
ionisation, so a short PMOS with 2 V across it leaks a large share of
its current into the well. MLS went to 8/4, in the bin with beta0 near
37 V, before the clamp of note 8 replaced it. Every device of the clamp
that carries more than 1 V is L = 4 um for the same reason.

10. Distribution cascodes left MD1 in triode
=============================================

The cascodes MDC1 and MDC2 that now hold MD1 and MD2 still against VDDH
first took their gate from a 1/4 diode (MNX), which put vcn at 1.10 V and
MD1's drain at 0.18 V against a Vdsat of 0.17 V at tt. MNX is now 1/16,
so vcn is 1.44 V and MD1 keeps 0.43 V (0.35 V at ss_cold, 0.59 V at
ff_hot, against 0.14 V and 0.24 V). Over the 4.5 V to 5.5 V step at tt the
reference moves 3.0 %, MD1 3.8 %, the tail 5.4 % and the fold sinks 5.0 %,
from operating points of the bias, core and divider run outside
the benches.

11. Tap contacts too close where strips met
============================================

The first drawing of the core failed DRC at every place where two tap
strips crossed or met: 32 licon.2 and 32 ct.2 spacing errors in KLayout's
deck, 53 mcon.2 and 29 licon.2 errors in Magic's full rules, and slivers
of local interconnect and first metal under their minimum widths. Each
strip carried its contact row to within 0.12 um of its ends, so the rows
of two strips overlapped or stopped a few tens of nm apart. The contact
rows now stop 0.6 um short of each strip's end, and every strip is
strapped in first metal along its whole length, so strips still join in
metal. Both decks then reported no error, and LVS still matched.

12. Output-current copy not measured on the extracted core
============================================================

Once signoff/hacor.toml simulated the extracted core, the readout_iq bench
at tt stopped with "no such vector as reference". The deck read the drain
current of xcore.xmsrc, and the extraction makes 100 devices of the
output source, numbered anew at each extraction. The bench is now a
command that runs the same deck with that probe summed over every device
of the core with the output source's terminals (gate vbp, channel between
vddh and out, body vddh), which is the one device xmsrc on the schematic.
It gave -2.60 % at tt on the extracted core, against -2.59 % on the
schematic.

13. Level shifters selected both readouts on a fast VDDH ramp
==============================================================

The slow_ramp bench brings VDDH up in 2 us with VDDL at 0 V before VDDL
ramps. In its first run at tt, lost stayed low for the first 1.45 us,
because only the MPU stack pulled sense up and it could not follow the
ramp. The three level shifters came up with en, sel_iref and sel_iq high,
and the output rose to 3.57 V before lost forced them low. The startup and
vddl_off benches read the output long after this and did not see it.
A 5 x 5 um MIM capacitor CS from vddh to sense now lifts sense with the
ramp, and MNS removes its charge at once while VDDL is present. The next
run kept both readout selects below 0.17 V and the output at 0 V until
VDDL came up. startup and vddl_off gave the same figures as before at tt,
ss_cold and ff_hot.

14. Register left reset in the output-current code
===================================================

In the same run, with VDDH up and VDDL ramping over 1 ms, por_n rose at
VDDL = 1.0 V, just after lost fell. As it rose, code_1 and code_2 of the
register set, so the register held 0110 and sel_iq stayed at VDDH (tt).
The standard cells do not leave reset reliably at that supply. A run
of a copy of the same deck with an ideal switch holding por_n low until VDDL reached
1.4 V ended in code 0000. hacor_det now has a VDDL level stage: MPV
(0.42/20, gate at VSS) against four 0.42/20 NMOS in series with their
gates on VDDL, squared by MPI and MNI, drives MNVL, which holds por_n low
until VDDL is 1.1 V to 1.45 V (a DC sweep of the stage at tt, ss_cold,
ff_hot, ss at 85 C and ff at 0 C). It draws about 0.2 uA from VDDL. The
slow_ramp bench then released por_n at VDDL = 1.34 V, 1.45 V and 1.10 V
(tt, ss_cold, ff_hot), with neither readout selected and the output at
most 8.3 mV, 6.7 mV and 10.5 mV above its final level. With both changes
the startup bench gave 1.76 mV, 0.66 mV and 6.17 mV and the vddl_off bench
less than 0.001 mV at the same corners, and both readout benches gave
their earlier figures.

In the other copy of that bench, VDDL comes up first and VDDH ramps over
1 ms. There por_n still rises when VDDH reaches 1.40 V to 1.44 V, well
below the 4.5 V minimum. The register is then in code 0000 and en follows
pd, so the driver runs in normal mode as VDDH rises, neither readout is
selected, and the output overshoots its final level by no more than the
figures above. A stage that holds por_n low until VDDH is near 4.5 V was
tried from diode stacks of g5v0d10v5 devices and not kept: its threshold
spread over 4.0 V to 5.3 V across the corners, which would hold the
register in reset at ss_cold.

15. Output-current copy at the supply crossings
================================================

The first crossing runs (``make crossings``) gave -10.28 % at ss, 0 C and
VDDH 5.5 V and +10.33 % at ff, 85 C and VDDH 4.5 V on the readout_iq
bench, against the project's 10 % row, which held at the three corners.
The copy xcore.xmq was cascoded from vbpc, so its Vsd stayed at 0.63 V to
1.09 V, while the output source has VDDH - 4.0 V, 0.5 V to 1.5 V. At
L = 1 um the source's output resistance turned that difference into some
10 %. Moving the output level until the two Vsd met brought the error to
-3.2 % and +1.5 % at the same two crossings. MQC's gate now comes from a
replica diode MQF hung from out (qg, 1.5 uA from vbn through MQS), so the
copy's drain follows the output. The next ``make crossings JOBS=7`` run
gave -0.12 % and +0.67 % at those crossings and within 0.7 % at the
other four, on the extracted core.

16. Offset samples powered down at reset release
=================================================

The offset bench first took operating points with .nodeset, as the noise
bench does. In one of 30 tt samples the operating point put the test
register in 1001 (power-down), because a .nodeset on the code outputs
does not hold the flip-flops' inner latches. The bench was changed to a
transient with ramped supplies. At the default tolerances two of 30
ss_cold samples then flipped code bits as por_n released the register,
with no tck edge, and came up in 0101 and 1001. This is the effect of
note 5. With the readout benches' tolerances both samples stayed in 0000,
and every one of the 90 samples passed its state check. A run takes 17 s
instead of 7 s. The state check voided each of the failed runs.

17. VDDL stage never released at the sf corner
===============================================

The VDDL level stage of note 14 compared an NMOS threshold with a PMOS
one. A review run at the kit's sf corner (fast NMOS, slow PMOS) and 0 C
found that it never released por_n inside the VDDL range (21 mV at
1.98 V in a DC sweep of hacor_det), so no test code could be loaded, and
at fs it held nothing. The stage now divides VDDL by twelve res_high_po
units (vdiv = 0.75 VDDL, 1.4 uA) onto a 0.42/2 NMOS that pulls s2 down
against eight 0.42/20 PMOS from VDDH, and two VDDH inverters drive MNVL
from s2. The ratio of the divider scales one NMOS threshold, so the trip
no longer depends on the PMOS. DC sweeps of the stage alone at tt, ss,
ff, sf and fs, each at 0 C and 85 C and at VDDH 4.5 V and 5.5 V, put
the release at VDDL = 1.04 V to 1.51 V. ``signoff sim
extra/hacor_extra.toml slow_ramp readout_iq startup vddl_off --corner
tt,ss_cold,ff_hot,sf_0c,sf_85c,fs_0c`` then released por_n at VDDL =
1.31, 1.37, 1.20, 1.25, 1.05 and 1.51 V, loaded code 0110 at every one
of those corners (sf_0c among them), and met the slow_ramp, startup,
vddl_absent and output_current_copy rows there, with the core extracted.

18. CI over its 30 minutes
==========================

The first whole CI run with the model, logic and flow benches (clean
clone of commit 8db45dc, empty HOME) ended SIGNOFF PASS for both
configurations but took 31.5 minutes on 8 cores. The reference readout
takes 30 mismatch samples at each corner, and each sample ran 12 us of
transient at a 10 ns maximum step, which made up about 80 % of the CPU
time. Its deck waited 5 us for a code that por_n allows from 2.6 us at
ss_cold, and read atest 4.6 us after the load, where atest settles
within 0.6 us. Both readout decks now shift the code in from 4 us and
read at 8.5 us, 2.7 us after the load, in a 9 us run. The step and its
tolerances are unchanged. ``signoff sim signoff/hacor.toml readout
readout_iq --corner tt,ss_cold,ff_hot --samples 0`` gave the same
figures to five digits as the longer decks, and ``signoff sim
extra/hacor_extra.toml readout_iq readout --corner
sf_0c,sf_85c,fs_0c,ss_0c_5v5 --samples 0`` loaded both codes at those
corners.
The whole CI then took 28.7 minutes (commit ffd6c50) and 29.6 minutes
(commit f099426), so it keeps less than half a minute in hand. The
readout samples remain about 80 % of its CPU time.

19. Range switches read negative channel noise
==============================================

The range switches were first tried as nfet_g5v0d10v5 of W/L = 4/0.5,
in a hand-written .noise deck of two resistors and one switch fully on
(gate at 5 V, no DC current, tt, 85 C). The switch's channel share came
out as nan with the output at 0.5 V, 1.0 V and 2.0 V, and at 2.0 V the
run's total was about 4 % below the sum of the finite shares, so the
noise measurement's check of the finite shares against the total would
have failed the normal-mode runs. The
kit gives a fully-on switch at Vds = 0 a negative channel noise in its
shorter bins. A sweep in the same deck over fourteen sizes from W/L = 1/0.5
to 40/1 and 20/8, at output levels of 0.5 V, 2.0 V and 3.5 V, gave a
finite, positive share at every level only for L = 2 um and longer. The switches MS3 and MS5 are
now W/L = 10/2 (about 1.3 kOhm on), and the range-3 noise run gives
54.76 uVrms with the finite shares equal to the total (schematic, tt).

20. Register state could not be set for the range-5 noise run
=============================================================

The first range-5 noise deck was the whole-top noise deck with the code
register's outputs set to 1110 by .nodeset. In ``signoff sim
signoff/hacor.toml noise --corner tt --schematic`` its operating point
came out in range 3 (g5 at 10 nV) and the state check voided the run. Setting the
flip-flops' slave latch nodes as well, by their instance names in the
synthesised netlist, gave the same result. Each flip-flop's output is an
inverter after the latch, so a .nodeset on it does not steer the latch,
and the operating point that ngspice finds holds the register at reset.
The range-5 noise bench (noise_r5) therefore runs the analog path, with
g5 and en driven through 1 kOhm as in the loop bench. The whole-top
range-5 benches load code 1110 through the register in a transient.

21. Range-5 clamp leaked into the driver's gate
================================================

The first range-5 clamp was the plain PMOS of the plan, from out into
the driver's gate o1, with its gate one replica gate voltage below a
reference level. In schematic runs with the DAC at 0.82 V (out 4.1 V)
it put 0.1 uA to 1.6 uA into o1 and pulled the output to 4.03 V to
4.09 V. A MOSFET's 85 mV to 130 mV per decade cannot cover the four
decades between off at 4.1 V and on at 4.4 V together with the corner
spread. The clamp PMOS now feeds a node with a 10 uA sink, and a weak
NMOS diode passes only the current above the sink into o1, so o1 gets
at most 2.7 pA at 4.1 V at the three corners and the three named
crossings (schematic op runs).

22. Clamp reference fell with its switch
========================================

The clamp's reference stack was first enabled by a switch on the source
side of its PMOS feed. The switch degenerated the feed's mirror from
vbp, so the stack's level fell by 0.1 V and spread 0.18 V over the
corners. The switch now sits on the drain side, the feed is L = 4 um and
the three diodes are W/L = 3/3, and the level moves 0.115 V over the
corners.

23. Clamp entry overshoot and clamp-loop margin
===============================================

With the clamp's gate node undecoupled, the clamp PMOS's gate
capacitance lifted it as the output rose, and the output overshot the
clamp level by 80 mV to 95 mV. A 1 pF MIM from the gate node to VDDH
(CVG) now holds it. With that node held, the clamp loop's gain, about
20 dB above the main loop's, pushed the loop back over 0 dB near 70 MHz
to 95 MHz at the output stage's 60 MHz peak, with 28 to 50 degrees of
margin. The weak diode into o1 and a 0.2 pF MIM on the sink node (CSS)
damp that peak while the clamp holds, which leaves 106 to 112 degrees
and about 25 mV of overshoot. Returning the clamp's current into the
fold node f1 in place of o1 oscillated (gain margin about -2 dB), so it
was not used.

24. Clamp MIM too close to metal3
=================================

The first drawing of the clamp placed CSS too close to unrelated metal3,
which Magic's full rules reported as capm.11 and capm.2b errors. CSS and
the diode MCI were moved apart, and DRC and LVS of hacor_core are clean
in the CI run of 4d39acb.

25. CI over its 30 minutes again
================================

With the range-5 benches in place, the whole CI on commit 4d39acb took
26.2 minutes on 8 cores, and the same circuits on commit cca57d8 took
34.6 minutes. Each bench's CPU time rose by about half between the two
runs, the readout's 90 samples from about 68 to 105 CPU-minutes, so the
machine was slower in the second run. The new top_r5 and vddl_off runs
load their codes through the register and need the readout's
tolerances, which cost 130 s to 240 s a run in the two CI runs (6.5 to
11 CPU-minutes for each of the two benches over the three corners, and
vddl_off's again in the ls_forced_low fault). A first sampled
readout of the copy's own blocks (hacor_bias, two hacor_ls and
hacor_tsw, with en and the shifters' inputs driven from sources) did not
settle as the whole top does: its atest current was still moving 20 us
after the switch closed, while the reference-branch current had
settled. It was not kept, and the cause was not found. The readout
samples remain the cost, and the time is listed in signoff/pending.

26. Sampled readout current alternated under the trapezoidal rule
==================================================================

The sampled readout of the copy's own blocks (note 25) was tried again
with the reference, one level shifter and the test switches, and its
atest current again wandered between 0.42 uA and 6.7 uA for 20 us after
the switch closed, while the switch's channel current (the drain
current of MRA) stayed at 0.9975 uA (schematic, tt, mismatch sample 1).
No node moved by more than a few uV over that time. The current of the
voltage source that holds atest alternated from step to step about the
channel current, as the trapezoidal rule does with a charge-based device
on a node held by an ideal source, and the points that the measure read
fell on that alternation. The deck now integrates with Gear's method,
under which the atest current equals the channel current from 0.1 us
after the switch closes. Without mismatch the sampled deck and the
whole-top readout through the register then agree within 0.0001 % at
tt, ss_cold and ff_hot (``signoff sim signoff/hacor.toml readout
readout_top --samples 0``). The sampled readout is now this deck, and its 90
samples take seconds. The whole CI on commit fe97c9e, with the reference
and the test switches drawn, took 14.5 minutes on 8 cores.

27. Reference copy near its 2 % bounds
======================================

The reference copy's mean - 3 sigma to mean + 3 sigma reached 2.24 % at
ss_cold in a 100-sample whole-top run, against the design target of
2 %. Two causes were found in the reference. The copy MR1 sat at 2.28 V
of Vsd against the 1.82 V of the diode MP2 it copies, which gave
+0.32 % through channel-length modulation, and the copy's cascode MR2
added about 0.1 % of hole current to the copy (schematic, tt). A single
W/L = 2/20 finger had 0.54 % sigma of drain current and the ten of MP2
0.12 % (60 instances of each in one mismatch run, tt). A longer finger
was tried first, but the kit's pfet_g5v0d10v5 has no model above
L = 20 um, and ngspice stopped on every run. Raising MR2's gate to put
MR1 at MP2's Vsd (an ideal source in a test netlist) removed the first
cause but put 2.1 V across MR2 and raised its hole current to 1.5 %.
Every unit of the PMOS mirror (MP1, MP2, the copy MR1 and MPX) is now
two L = 20 um fingers in series: the unit's sigma fell to 0.28 %, the
systematic error to 0.01 % to 0.26 %, and the sampled readout's bounds
to -0.73 % to 1.45 % (schematic, 30 samples at each corner), and to
-0.90 % to 0.95 % with the drawn reference extracted (CI run of commit
fe97c9e). The
reference still starts within 2.3 us of VDDH reaching 95 % (bias_startup
in the same run), and the copy keeps 0.7 V of Vsd above its saturation
voltage at ss_cold (schematic).

28. Two reference devices drawn from one generator cell
=======================================================

The first extraction of hacor_bias (``signoff extract
signoff/hacor_bias.toml``) did not match its schematic: the layout held
19 NMOS against 16, with three nets left over around MDC2 and the
start-up pair MS3 and MS4. The kit's generators name a cell by a 30-bit
hash of its parameter values and reuse any cell that already has that
name. MS3 and MS4 (w 1.0, l 1.0, nf 2) and MDC2 (w 5.0, l 1.0, nf 1)
hashed to the same name, so both places got one cell of mixed sizes.
The layout script now passes every size with two decimals, which gives
each set of sizes its own name, and stops with an error when a name
comes back with other sizes. The next extraction matched.

29. Pole-zero run too slow on the drawn reference
=================================================

With the reference extracted, the loop bench took 9 minutes 44 seconds
at tt (``signoff sim signoff/hacor.toml loop --corner tt``), against
seconds before. Almost all of it went into the .pz run, which found 1684
poles: the extracted reference brings every finger in as a device with
its own body nodes, and the pole-zero solver's work grows steeply with
the node count. Its poles were printed for the record only, and no row
reads them. The .pz run was taken out, and the same run took 11 seconds
with the same phase margin, gain margin and bandwidth.


30. Clamp loop held to the input pair's transconductance
=========================================================

The first cut of the bandgap-referred clamp was sized as planned: a
mirror-loaded NMOS pair at 2 uA into a series 60 kOhm and 2.6 pF to
VDDH at its output x, and an 8 um output PMOS, so that the clamp loop's
transconductance from fb3 to o1 stayed near gm1. In the clamp bench at tt
(schematic, with an ideal 1.4167 V standing in for vbg in a scratch
configuration) the output held 4.249 V but peaked at 4.956 V after the
DAC step. The main pair pulls o1 down with its whole tail current
(about 20 uA at tt) while out rises at about 3.2 V/us, and a loop whose
transconductance is G can only catch that current after an error of
about I/G at fb3; with G near gm1 that is an overshoot of about 0.4 V at
out even with no slewing inside the clamp. The clamp now crosses over
near 5 MHz to 7 MHz (G about four to five times gm1), with at least 55
degrees of phase margin left because the main loop's own non-dominant
poles sit above 30 MHz (notes 31 to 35 give the other steps). The plan's
aim of a crossover transconductance at or below gm1 is not met, and
the clamp's own loop bench is what holds it stable.

31. Clamp output's drain swing loading x
========================================

With the output PMOS MCO widened to 32 um, x still moved only 40 mV in
the first 40 ns after fb3 crossed vbg (clamp bench at tt, schematic),
and the peak stayed near 4.42 V. MCO's drain s swings by about 2 V as
the threshold sink lets go, and MCO's gate-drain capacitance, multiplied
by that swing, loaded x like a Miller capacitor. A cascode MCC on vbpc
between MCO and s now holds MCO's drain still.

32. Idle clamp of x released too late
=====================================

The first idle clamp held x near MCO's turn-on through a loop of its
own: a replica of MCO into a node y that drove a PMOS from x. Before x
could fall, y had to rise by about 1.5 V from the replica's small
current, which took about 60 ns, and the peak stayed at 4.42 V (clamp
bench at tt, schematic). The idle clamp is now static: MXR and MXD, two
diode-connected replicas on fixed currents, give MXC a gate 1 Vsg below
x's idle level, so MXC lets go of x as soon as x falls. The peak fell to
4.385 V.

33. Replica and output device of unequal finger width
=====================================================

With MCO drawn as 32 fingers of 1 um and its replica MXR as one finger
of 4 um, MCO idled above the 10 uA of the threshold sink, s sat at
2.07 V and the clamp fed o1 while out was at 4.0 V (out 3.9908 V instead
of 3.9993 V at DAC 0.8 V, clamp bench at tt, schematic). The narrow
fingers carry a different current density at the same gate voltage. The
replica now has the same 1 um fingers. At ff_hot the same leak came
back (3.986 V) while the threshold sink had L = 2 um against the L = 8 um
of the vbn master; the sink now has L = 8 um, and MCO idles at 6 uA
against 10 uA.

34. Lead at fb3 and the gain margin
===================================

A lead network at the clamp's input (100 kOhm in series from the 1/3
tap, 0.2 pF from out) made the clamp see out about 20 ns early and cut
the peak to 4.335 V, but the clamp loop's gain margin fell to 3.4 dB to
7.5 dB (clamp loop bench at the three corners, schematic): above a few
MHz the capacitor feeds out to the pair's gate with a ratio near 0.5
against the divider's 1/3. A first attempt put the lead inside the core,
where the loop bench, broken at fb3, could not see the capacitor's path
at all. The lead is now in hacor_fb, ahead of the break, with 0.2 pF,
and CXP (0.4 pF from x to VDDH) rolls the clamp's gain off above 10 MHz.
The gain margin is back to 15.7 dB to 17.0 dB.

35. Loop gain of the clamp reading inverted at ss_cold
======================================================

The clamp loop bench at ss_cold returned a loop gain of -4457 at low
frequency, which the loop measurement refused as positive feedback,
while the clamp held its output steadily in the transient. The clamp's
integrating node x has a DC conductance near zero, which at ss_cold is
slightly negative, so the integrator's pole lies just right of zero and
the low-frequency phase reads -180 degrees; far above that pole the loop
is the same as at the other corners. The loop measurement gained an
integrator mode, which reads the phase at the crossover on its
principal branch and fails unless the loop lags there by 0 to 180
degrees (pytest cases with the pole either side of zero and an inverted
loop).

36. Bandgap start-up that never let go
======================================

The first start-up of hacor_bg compared a copy of the output current
with a sink whose gate sat on en, and the sink drew more than the copy.
The kick never released, and the bandgap held vbg at 1.64 V with 110 uA
from VDDH (bg_start at tt, schematic). The copy is now wider and the
sink, four long NMOS in series, returns its current into vbg, so the
start-up adds nothing to the supply current once the bandgap runs. A
later kick, an NMOS pulling the output devices' gate through an
inverter, chattered at the inverter's threshold while x rose at about
0.1 V/us and took 15 us to 19 us to settle. It was replaced by a PMOS
that charges x directly while the sense node is low, which settles in
2 us to 4 us, and then halved when it overshot vbg to 2.1 V at ff_hot.

37. Bandgap with a second stable state, and its sag when hot
============================================================

Started from vbg = 4.2 V, the drawn bandgap stayed there at ff_hot (vbg
4.51 V after 60 us), and an operating point at fs, 85 C, VDDH 4.5 V with
passives low found the same state with 112 uA from VDDH (scratch runs on
the extracted and the schematic bandgap). In that state the amplifier's
input pair has 27 mV to 32 mV across it and sits in triode, so it cannot
pull its output x down, and the loop through MN3, MPD and the
self-biased tail MPT has a gain near one and holds the state. In normal
operation at fs, 85 C, 4.5 V the pair had only 0.14 V across it, and vbg
sagged to 1.370 V, which put the clamp's held level at 4.08 V in the
first corner grid. The loads MN1 and MN2 are now 4 um wide, which lowers
vm by about 0.3 V, and a PMOS MPS from x to VSS with its gate on na pulls
x down once it rises a pair threshold above the inputs, where the pair
would enter triode. MN3 went to 1.85 um to take out the systematic offset
that the wider loads left, and the compensation device MCX was doubled,
because the wider loads lowered the mirror pole and the phase margin had
fallen to 40.7 degrees. The bench bg_latch starts two copies from the
high state and prints how far each ends from a normal start: 1 uV at
worst over the 40 corners of the clamp grid, against 2.62 V at ff_hot
before the fix.

38. Bandgap amplifier's loads and the offset
============================================

With loads of W = 2 um and L = 20 um, the loads' transconductance was
0.39 of the input pair's and they added as much offset as the pair:
vbg had a sigma of 7.9 mV over 30 samples at tt (bg_level, schematic).
Four such devices in series cut it to 5.0 mV, and the 4 um loads of note
37 left it at 5.2 mV over 30 samples and 5.4 mV over 100 (extracted).
The first fix, two in series, had cut the phase margin to 50 degrees.
The 5.2 mV is about 0.37 % of vbg, more than the plan's budget of about
0.25 % for the amplifier's offset: at a gain of about 11 from the
amplifier's input to vbg it is about 0.5 mV of input offset, and the
resistor and PNP mismatch add to it.

39. Bandgap array and resistor row in DRC and LVS
=================================================

Abutted PNP cells broke the diffusion spacing (difftap.3), and a 7.0 um
pitch broke the p+ implant spacing; the array is now at a 7.2 um pitch.
The 60 um tall fingers of the input pair broke the latch-up rule LU.3,
so the pair is split into fingers with n-taps between them. The metal3
wire to the filter capacitor's bottom plate overlapped the vbg trunk by
its half-width and shorted vss to vbg in LVS; it now stops at the vss
trunk.

40. Bandgap loop ringing and its temperature coefficient
========================================================

With a 0.3 pF compensation device the bandgap's loop crossed over near
1.3 MHz, beside the poles of vbg and of the amplifier's inputs, and the
start-up rang for the whole 100 us window of bg_start. The larger device
on x brought the crossover to about 200 kHz. Whole resistor units left
the zero temperature coefficient near 19 C; R1 is now 1.4 % shorter than
the other units, which puts it near 42 C with 1.4 mV of spread over 0 C
to 85 C at tt (scratch runs on the extracted bandgap).

41. Range-5 clamp taking the output below its level
===================================================

With the DAC at 0.8 V in range 5 at ff_hot, the noise_r5 deck gave
456.5 uVrms against 120 and a closed-loop gain of 1.708 (extracted
blocks): the clamp drove the driver's gate and held the output at
3.996 V. A DC sweep of the DAC put the clamp's onset at 4.12 V, 4.14 V
and 4.00 V at tt, ss_cold and ff_hot, with fb3 28 mV to 71 mV below vbg
(schematic). Operating points at DAC 0.8 V showed two causes. The
comparator's mirror load, W/L = 2/8, needed a Vsg of 2.3 V (2.55 V at
ff_hot), while x sits one MCO Vsg (0.85 V to 1.0 V) below VDDH, so MCM2
ran in triode and passed 96 % (tt) to 82 % (ff_hot) of MCM1's current.
And MXD, one finger against MXC's four, let x reach r1, where MCO
carries 8 uA against MCB's 10 uA (MXR carries both MXS's and MXS2's
current), while MXC still took a fifth of the pair's tail. x follows
MXC's current logarithmically, so MCO passed MCB well before the pair
balanced.

MXD at MXC's width alone gave onsets of 4.18 V, 4.19 V and 4.12 V but
raised the peak to 4.35 V. Moving MCC's gate to r2, so that MCO saw the
replica's Vsd, left MCO's idle current unchanged. The mirror is now
W/L = 4/2, which keeps MCM2 saturated, and MXD has two fingers. That
gave onsets of 4.12 V to 4.18 V over the 40 grid corners with the peak
up to 4.379 V at ss, 4.5 V, 85 C, passives low, and RX went from 60 to
80 kOhm to win the peak back (4.346 V there, clamp loop phase margin
65.9 deg to 70.9 deg over the grid, all schematic). The faster mirror
no longer rolls the clamp loop off above crossover, so its gain margin
fell from about 17 dB to about 13 dB. The bench clamp_onset now reads
the onset on the extracted blocks at every corner.

42. Register leaving reset in the power-down code
=================================================

The first whole sign-off run after note 41 voided the step bench at
ss_cold, and with it the model bench's transistor step: en stayed low
after pd was released. With the default tolerances and a 20 ns maximum
step, the code flip-flops' outputs sat at 0.55 V to 0.8 V for about
100 ns as por_n rose, with no tck edge, and then settled to 1001, the
power-down code. The same deck on the sources before note 41 settled all
four to 1 (1111, which decodes to normal), so it had passed by chance.
With a 1 ns maximum step every flip-flop kept its reset state in both
(scratch copies of the step bench at ss_cold, extracted blocks). The
register and its inputs did not change; the extracted core's new
netlist only moved the solver's steps. The step bench now uses Gear
integration and a 10 ns step. With the readout benches' tolerances and
trapezoidal integration the run at ff_hot had not finished after 29
minutes. Gear alone and Gear with those tolerances gave the same
settling times (1.331 us and 2.647 us at ff_hot and ss_cold) in 150 s
and 220 s, but with the tolerances the planted fault cc_mirror_side,
whose output oscillates, kept the model bench's step running for more
than 18 minutes, so the tolerances were left out. The other
whole-circuit benches that only leave reset (power, startup, supply,
top and slow_ramp) keep the trapezoidal default and carry the same
exposure.
