=============================
Hacor design failure notes
=============================

Each note below records one failure met while the first circuit was
designed, with its cause and fix. Figures come from runs of
``signoff sim signoff/hacor.toml BENCH`` on the schematic, or from the hand
runs of the first netlists, as each note says.

1. Reference kept its start-up current
=======================================

The first start-up circuit pulled its sense node up with one PMOS of
W/L = 0.5/20 and a gate at VSS, against a 2 um release NMOS. In hand runs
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
18 fingers of 10 um. In a hand run at mid-scale (out = 2.25 V) it gave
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
Each readout run takes about 40 s instead of 9 s. The other transient
benches shift no code, so they keep the default tolerances, and every
bench keeps its state check.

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

8. Output-current copy at the supply crossings
===============================================

The first crossing runs (``make crossings``) gave -10.28 % at ss, 0 C and
VDDH 5.5 V and +10.33 % at ff, 85 C and VDDH 4.5 V on the readout_iq
bench, against the project's 10 % row, which holds at the three corners.
The copy xcore.xmq is cascoded, so its Vsd stays at 0.63 V to 1.09 V,
while the output source has VDDH - 4.0 V, 0.5 V to 1.5 V. At L = 1 um the
source's output resistance turns that difference into some 10 %. Moving
the output level until the two Vsd met brought the error to -3.2 % and
+1.5 % at the same two crossings. The fix belongs in hacor_core, which is
left unchanged for now: the copy's Vsd must follow the source's, or both
devices must be longer. The case is listed in signoff/pending.

9. Offset samples powered down at reset release
================================================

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
