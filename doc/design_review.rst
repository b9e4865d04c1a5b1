==============================
Hacor design review record
==============================

1. Scope
=========

The plan of Hacor was reviewed before design work against the
specification, by analysis of the SKY130 model files, with concrete
failing cases for ordinary operation, for limits and mode changes, and for
the budgets. Ten faults (R1 to R10) were found and the plan was fixed. A
second reading of the plan added the output-current readout case (S1). The
review of the first cut added cases V1 to V4. The table in section 2
keeps each case, its severity, what the circuit does about it and what
covers it now. Section 4 keeps the cases of the review of the drawn core
and of the plan for range 5 (W2, G1 to G5), with one case found while
range 5 was built (G6). Section 5 keeps the cases of the drawn reference
and test switches, and section 6 those of the review of range 5 and of
the plan for the clamp reference and the macro (G7, X1 to X7).

Figures quoted here come from ``signoff sim signoff/hacor.toml BENCH``
runs on the schematic at the corners tt, ss_cold and ff_hot, unless a
line says otherwise. Since the core was drawn, the benches simulate its
extracted netlist, and the README gives the figures of the last whole run.

2. Cases
========

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Headroom is worst at ff_hot, where every overdrive is about 1.4
       times typical: a driver or fold sink sized at ss_cold falls into
       triode at out = 0.5 V and the gain row fails.
     - high
     - Driver, sinks and output source sized for Vdsat below 0.35 V at
       ff_hot (0.26 V, 0.28 V and 0.30 V in the ff_hot gain run). vbn comes
       from a cascoded replica of the fold sink, so the sinks copy the
       reference at the fold node's own Vds. The first cut still lost gain
       at ff_hot because the vbnc diode lifted the fold node to 0.85 V and
       the output-side cascode into triode (86 dB); a wider vbnc diode put
       the fold node at 0.32 V to 0.55 V over the corners (note 2 of the
       design failure notes).
     - gain bench at 0.5 V, mid-scale and 4.0 V at every corner (worst
       100.6 dB at ff_hot). At the crossing of ff, 85 C and 4.5 V the worst
       was 99.8 dB (Hacor crossing runs, section 3).
   * - R2
     - A planted Miller fault (Cc on the cascode drain) moves no figure
       that any row can see.
     - high
     - The circuit fault returns Cc to the mirror-side cascode source
       (f1 to f2, in the schematic and the layout script), which makes the
       inner loop regenerative, and is judged by the model row. The
       patched circuit oscillates between about -0.2 V and 4.95 V, so the
       model bench takes the 20 us window as the transistors' settling
       time. In the CI run of commit f099426 the fault read -87.8 % to
       -94.2 % at the three corners, against -3.42 % to 0.93 % for the
       circuit.
     - fault cc_mirror_side of signoff/hacor.toml, which must fail
       model_settling in every CI run.
   * - R3
     - A bench that starts from an operating point can leave the test
       register in any code and the reference at zero current, and pass a
       powered-down circuit.
     - high
     - Every transient ramps VDDH and VDDL so that por_n resets the
       register. The noise bench steers the register, level shifters and
       reference with .nodeset. Every bench checks en, sel_iref, sel_iq and
       the reference-branch current and prints its figure as nan, or
       removes the data file its measurement reads, when the check fails.
     - State check in every bench. A copy of the noise run at tt with the
       register set to 1001 by .nodeset gave a reference current of 2e-22 A
       and state_ok = 0, so that run is voided.
   * - R4
     - A readout compared with a fixed 1 uA is off by -28 % to +54 % for a
       perfect copy, because the reference moves with corner and sample.
     - medium
     - The readout bench takes the reference branch's drain current in
       the same run and sample and compares atest with a tenth of it.
     - readout bench, 30 mismatch samples at each corner (reference_copy).
   * - R5
     - Codes that are bit reversals or one-place shifts of each other let
       an extra tck edge or a reversed bit order enter the wrong mode.
     - medium
     - Codes 0000, 0101, 0110 and 1001 as planned. Every other code decodes
       to normal. Note that 0110 and 1001 read the same in either bit
       order, so a reversed shift of either loads the intended mode. Only
       0101 becomes another code (1010), which is normal. No slip lands in
       a different test mode, and that is what the bench checks.
     - logic bench (tt, no process corner): an extra tck edge with tdi low
       and high, and a reversed bit order, for each listed code, against
       the code the register then holds. The fault code_swap must fail
       it in every CI run.
   * - R6
     - The level shifter may not flip at ss, 0 C, VDDH 5.5 V and VDDL
       1.62 V, a pair that no corner covers.
     - medium
     - The latch PMOS of hacor_ls are 0.42/8 against 2/0.5 input NMOS, a
       W/L ratio of 76 where about 34 is needed.
     - A run of the hacor_ls netlist alone at that pair flipped both ways
       (6.8 ns up, 1.3 ns down into 50 fF). The top bench at that crossing
       raised en at pd release, and its output fell to 0 V at pd entry
       (Hacor crossing runs, section 3).
   * - R7
     - vddl_off only starts with VDDL absent, so the forced-low device is
       tested by chance, and VDDL lost while running is never simulated.
     - medium
     - The vddl_off bench has both phases. Phase 2 runs at mid-scale with
       en checked high, then ramps VDDL to 0 V and reads the output 10 us
       later.
     - vddl_off bench at every corner (vddl_absent). The forced-low fault
       is not built yet and is listed in signoff/pending.
   * - R8
     - Non-dominant poles "above 3 times crossover" still allow 35 degrees
       of margin, and the complex output pair sets the gain margin.
     - medium
     - Cc of 6.1 pF returns to the output-side cascode source. gmc is 260,
       216 and 314 uS against gm1 of 112, 98 and 132 uS (tt, ss_cold,
       ff_hot). The loop bench prints the gain margin. Its .pz run of the
       closed-loop poles was dropped once the reference was drawn
       (design failure note 29).
     - loop bench at every corner: phase margin 88.9 to 90.5 degrees, gain
       margin 15.6 dB (ss_cold) to 21.0 dB (ff_hot).
   * - R9
     - Amplifier white noise is nearer 29 nV/rtHz than 20, and the NMOS
       fold sinks dominate flicker noise.
     - low
     - gm1 is 132 uS at ff_hot (85 C). The sinks use L = 8 um and the
       mirror load L = 4 um against flicker noise. The noise bench writes
       each device's share over the band to contributors.txt in its run
       folder.
     - noise bench at every corner: 52.8 to 57.0 uVrms against the 120
       uVrms limit and the 70 uVrms stretch.
   * - R10
     - Entering power-down at out = 4.0 V, the driver discharges 10 pF in
       nanoseconds and Cc pulls the fold node below VSS.
     - low
     - A 10 um NMOS (MK2) holds the fold node in power-down, a PMOS (MK3)
       turns the mirror load off at once, and only a weak PMOS (MK1) lifts
       the driver gate. The fold node's lowest level went from -0.66 V in
       the first cut to -0.16 V at tt. The output still falls from 4.0 V in
       about 0.1 us, not at a few V/us, because the driver already carries
       150 uA when the source turns off.
     - top bench entry into pd from 4.0 V, fold_min_v printed at every
       corner.
   * - S1
     - The output-current readout was never run on transistors, and its
       direction was not defined.
     - medium
     - iq100 is one 1.2 um finger of the 100-finger output source MSRC,
       cascoded, sourced out of atest, at out = 4.0 V (DAC 1.33333 V).
       The cascode first took its gate from vbpc, which gave -10.28 % and
       +10.33 % at the supply crossings (Hacor crossing runs, section 4).
       Its gate now comes from a replica diode hung from out, so the
       copy's drain follows the output.
     - readout_iq bench at every corner (output_current_copy, within
       10 %), and the crossing runs, which gave -0.12 % to +0.67 % on the
       extracted core.
   * - V1
     - The noise run's contributor list has nan shares for fully-on NMOS
       switches (xbias.xms4, three devices of hacor_det, an output device
       of each level shifter and, at tt, the dump devices MRD and MQD of
       hacor_tsw), because the kit gives them negative thermal noise. A
       switch that reached the signal path would pull ngspice's total low,
       and no run would notice.
     - medium
     - The noise measurement reads contributors.txt as well, compares the
       root-sum-square of the finite device shares with onoise_total and
       fails beyond 1 %, and prints the sum (share_uvrms) and the count of
       nan shares (nan_shares). In a copy of the noise bench with a
       0.42/0.5 NMOS switch, gate at VDDH, in series with the DAC resistor,
       the total read 52.38 uVrms against 54.45 uVrms of finite shares
       (3.95 %) and the run failed. A 1/1 switch there moved the total by
       0.24 % only, which the check lets pass.
     - noise bench at every corner: 54.454, 52.761 and 57.004 uVrms of
       finite shares against equal totals, with 9, 7 and 7 nan shares
       (tt, ss_cold, ff_hot). pytest cases in tests/test_noise.py for
       agreement, a total 3 % low, the 1 % edge, and missing, cut or
       garbled lists.
   * - V2
     - The specification reports the untrimmed offset, and no bench
       measured it.
     - medium
     - An offset and gain-error bench (benches/offset.sp) on the whole
       circuit from the 10 kOhm source, run over 30 fixed-seed mismatch
       samples at each corner by ``make offset``, with two rows in
       extra/hacor_extra.toml that are printed and gate nothing. The
       input pair carries about 60 % of the offset variance, then the
       mirror load and the fold sinks.
     - ``make offset`` outside CI, recorded in the offset note and the
       README.
   * - V3
     - The clock buffer on tck, which cured a shift-register race in the
       readout runs, was placed by the SPICE netlist writer, so the
       simulated netlist differed from the synthesised one and a flow
       would time a register with no buffer.
     - low
     - Synthesis places the clkbuf_2 on tck (clkbufmap in the Yosys
       script, with assertions that exactly one clkbuf_2 takes tck and
       drives the 8 flip-flops), and the netlist writer only converts.
       The stock OpenROAD flow builds its own clock tree and hold buffers
       on the same RTL.
     - readout and readout_iq benches at every corner (all 90 readout
       samples valid, copy within -1.07 % to 2.28 % in the CI run of
       commit f099426), and the flow bench's rows logic_slack_slow,
       logic_slack_fast and logic_routing in every CI run (0.773 ns,
       0.104 ns and no violation in that run).
   * - V4
     - Stepping VDDH from 4.5 V to 5.5 V at mid-scale moved the output by
       about 5 mV (47.8 dB of rejection at 1 kHz at tt, 38 dB at ff_hot),
       because the mirror-side cascode MC2 carried 2.8 V to 3.9 V and its
       impact-ionisation current followed VDDH into the mirror. The first
       NMOS mirror of the bias distribution (MD1, MD2) saw the whole step.
     - medium
     - An NMOS clamp MX between the mirror node and MC2, its gate on
       three diodes fed from vbp, holds MC2's drain near 2.1 V above
       about 4 V of VDDH and passes the mirror node straight on below it.
       MD1 and MD2 are cascoded by MDC1 and MDC2, whose gate vcn comes
       from a 1 uA copy of the reference into a weak diode (notes 8 to 10
       of the design failure notes).
     - supply bench on the whole circuit at every corner, held by the
       project row supply_shift (at most 1 mV per volt), and the slow_ramp
       bench, which the first fix (a level-shift diode) failed.

3. Review of the changes
========================

The clamp MX with its diode bias, the copy's replica MQF, the
distribution cascodes and the detector's VDDL stage changed the
architecture, so they were reviewed again by a reviewer who had no part
in them and was given the specification, the plan and the changed
schematics. The reviewer ran its own decks and benches, one at a time,
on the sources of commit fc375b8 with the extracted core. The case it
found, and the fix that followed, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The detector's VDDL stage compares an NMOS threshold with a PMOS
       one (MPV against MNV1 to MNV4). At the kit's sf process corner,
       0 C, it never releases por_n inside the VDDL range (por_n 11 mV at
       1.62 V and 21 mV at 1.98 V in a DC sweep of hacor_det alone), and
       at sf, 27 C it releases only at 1.95 V. The register then stays in
       reset: normal mode and pd work, but no test code can be loaded (a
       readout run at sf, 0 C voided all 15 samples that finished). At fs
       the stage holds nothing and the older sense path sets the release.
     - high
     - The stage now compares 0.75 VDDL, from a res_high_po divider,
       with one NMOS threshold, in the VDDH domain (note 17 of the design
       failure notes). DC sweeps of VDDL at tt, ss, ff, sf and fs, each
       at 0 C and 85 C and at VDDH 4.5 V and 5.5 V, put the release at
       1.04 V to 1.51 V. Before that, the same sweeps put the trip of a
       plain sense NMOS at 0.91 V to 1.20 V, and of one degenerated by a
       diode above 2.1 V, so neither was used.
     - slow_ramp, readout_iq, startup and vddl_off at tt, ss_cold,
       ff_hot and the skewed corners sf_0c, sf_85c and fs_0c of
       extra/hacor_extra.toml (outside CI): release at 1.05 V to 1.51 V
       of VDDL and code 0110 loaded at each. The sign-off corners
       (tt, ss, ff) do not reach sf or fs.

The reviewer found these to hold, from its own runs: MC2's Vds stays
between 1.36 V and 2.05 V and moves 0.04 V to 0.06 V over the supply
step at every corner and crossing it ran, including fs at 0 C. MX keeps
at least 1.0 V. MQB has only 0.27 V across it at fs, 0 C and 4.5 V, and
the supply row still holds there (0.124 mV per volt). MD1 keeps 0.20 V
to 0.35 V above its Vdsat. The copy's drain follows out within 35 mV at
mid-scale and at 4.0 V, and the replica runs out of room below about
1.9 V of output, where no row tests the copy. A 1 V, 1 ns step of VDDH
with VDDL present dips por_n by less than 0.4 mV. At pd entry at the
ff, 85 C, 4.5 V crossing the fold node f2 dips to -0.38 V, which the top
bench does not record (it records f1), for an estimated junction current
of a few nA. The slow_ramp, step, THD, gain and offset benches were not
rerun by the reviewer.

4. Range 5 and the drawn divider
================================

The drawn core and the plan for the second gain range were read against
the specification by hand analysis from the schematics. The cases are
listed in the following table. The figures come from the CI run of
commit 4d39acb (README, section 2), with the core and the divider
extracted, unless a line names another run. W1, the interleaving of the
core's matched pairs, came with the redrawn core and is listed in
section 5, and so is the fix of G2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W2
     - Noise at the crossings exceeds the sign-off corners: hot, at low
       VDDH and with high resistors the noise bench gave 62.0 uVrms,
       against 57.0 uVrms worst at the three corners.
     - low
     - None needed: it stays below the 70 uVrms stretch. The case is a
       corner of its own (ff_85c_4v5_rc_high) in extra/hacor_extra.toml.
     - noise and noise_r5 in ``make crossings`` (Hacor crossing runs,
       section 3); the worst crossing is given in the README.
   * - G1
     - A DAC input of 0.8 V to 1.33 V in range 5 drives the output
       towards VDDH (5.45 V at ff_hot), beyond the transducer's range
       and the MIM model's 5 V.
     - medium
     - Output clamp in the core, enabled by g5 and en only: a PMOS from
       out whose gate sits one replica gate voltage below a 4.17 V stack
       of three NMOS diodes, passing only its current above a 10 uA sink
       into the driver's gate. It holds 4.31 V to 4.36 V and leaks at
       most 2.7 pA into the driver's gate at 4.1 V (schematic op runs).
       At crossings outside the three corners its level leaves the window
       of 4.1 V to 4.4 V, which signoff/pending lists.
     - clamp_r5 (4.31 V, 4.36 V, 4.34 V) and clamp_recovery_r5 (0.92 us
       to 1.57 us) at every corner; clamp bench in ``make crossings``.
   * - G2
     - Drawing hacor_bias renames the reference-branch transistor
       xbias.xmp2 that the readout and every state check probe.
     - high
     - Fixed with the drawn reference (section 5).
     - Section 5.
   * - G3
     - Code 1111 for range 5 is what a stuck-high tdi loads, and 0000 to
       1111 flips every bit on one edge.
     - medium
     - Range 5 is code 1110. A stuck tdi loads 0000 or 1111, both normal
       in range 3, and bit 0 stays 0 between 0000 and 1110.
     - logic bench: 1110 loaded and unloaded, stuck-high and stuck-low
       tdi, and the slips of every code (0 failures).
   * - G4
     - A VDDL dip in range 5 resets the register, and the driver returns
       in range 3 with no readback to tell the host.
     - medium
     - The reset state stays normal in range 3. The datasheet says that
       any por_n reset returns range 3 and that 1110 must be loaded again.
     - vddl_return_r5 (0.40 mV, 0.35 mV, 1.30 mV): the third phase of
       vddl_off loads 1110, loses and restores VDDL, and reads 3 x in.
   * - G5
     - The plan's range-5 figures were wrong: Cf leaves a phase lead, not
       a lag, and the divider and the source give 49 uVrms and 22 uVrms
       at 85 C, about 90 uVrms in all with the amplifier.
     - low
     - Plan corrected. The 70 uVrms stretch is out of reach in range 5
       (README, section 2), and no row is kept for it.
     - phase_margin_r5 (89.9 deg to 90.9 deg, gain margin 20.0 dB to
       24.5 dB printed beside it) and output_noise_r5 (84.3 uVrms to
       90.9 uVrms).
   * - G6
     - A missed tck edge other than the last lets a stale bit of the
       shift register in: 0110 loaded after 0101 with its first edge
       missed becomes 1110 (range 5), and 1110 with a stale 0 and one of
       its first three edges missed becomes 0110 (a readout). No choice
       of codes excludes this.
     - medium
     - The register counts the edges shifted since the last load, in a
       count that stops at 7, and a load after any count but four loads
       0000. Both the load and por_n clear the count.
     - logic bench: a missing edge at each of the four places with a
       stale 0 and 1, an extra edge, a load with no shift and 12 edges
       before a load, for every listed code (0 failures); reset test.

5. Drawn reference and test switches
====================================

The cases that the drawing of the reference, the test switches and the
redrawn core raised are listed in the following table. The figures come
from the CI run named in the README (section 2), with the core, the
divider, the reference and the test switches extracted, unless a line
names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The fold sinks MN1 and MN2 (centres 38 um apart) and the mirror
       load MP1 and MP2 (19 um apart) were drawn side by side, though
       they carry about 40 % of the offset variance. The kit's mismatch
       draws no gradient, so no run shows what a process gradient across
       them adds.
     - medium
     - Each pair is one row of eight fingers in the order A B B A A B B A
       between two dummies, so each pair's centroid distance is 0 um. The
       matching header of the core's layout script states the centroid
       distance of every matched group.
     - DRC, LVS and every row on the redrawn core; layout picture.
       The copies MQ (68 um from the output source's centroid) and MQF
       (56 um from MQC's) are not interleaved, and no run shows a
       gradient across them either.
   * - G2
     - Drawing hacor_bias renames the reference-branch transistor
       xbias.xmp2 that the readout and every state check probe, so the
       probe vanishes or reads one finger.
     - high
     - Every bench asks a finder (benches/branch.py) for the devices
       whose gate, body and channel are the branch's in the netlist that
       the run is given, and sums their drain currents. Where it finds
       none, it prints an error that voids the run. The output-current
       readout uses the same finder for the core's output source.
     - readout, readout_top, readout_iq and the state check of every
       bench on the extracted reference at every corner; pytest cases of
       the finder on a schematic and on an extracted netlist.


6. Clamp reference, level shifter, detector and macro
=====================================================

The cases of the review of range 5, the drawn reference and the plan for
the clamp reference and the macro are listed in the following table.
G7 was found at the crossings and X6 and X7 by runs at further crossings
on the extracted blocks; X1 to X5 come from the reading of the plan, and
X8 from a noise run at the top of range 5. Figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G7
     - The range-5 clamp took its level from three stacked NMOS
       gate-source voltages: 3.93 V at ff, 85 C, 4.5 V with passives
       high, 4.44 V at ss with passives low, so range 5 could not reach
       4.0 V on such a die.
     - high
     - The clamp compares the divider's 1/3 tap with the output of a
       bandgap, hacor_bg, drawn as its own leaf.
     - clamp_r5 (4.267 V to 4.301 V) and clamp_level_r5 (4.172 V to
       4.201 V) at every corner in the CI run named in the README; the
       clamp's 40-corner grid (held 4.172 V to 4.201 V, peak at most
       4.319 V) and its 30-sample mismatch run at tt (held 4.203 V,
       3 sigma 60 mV), ``make clamp-crossings`` (the note Hacor crossing
       runs, section 6).
   * - X1
     - A clamp pair whose transconductance is capped at gm1 cannot span
       its window, and the plan had the clamp's current in the wrong
       direction.
     - high
     - The clamp sources current into o1 through a threshold sink and a
       blocking device, with a mirror-loaded pair ahead of its output
       device and a series R and C at that node. Its transconductance at
       crossover had to rise to about four to five times gm1 to keep the
       peak below 4.4 V (design failure note 30), and its own loop
       bench holds it stable.
     - clamp_phase_margin_r5 at every corner (67.3 deg to 70.3 deg, gain
       margin 16.7 dB to 17.5 dB, crossover 4.9 MHz to 6.1 MHz), with
       clamp_r5, clamp_level_r5, function_r5 (with DAC 0.8 V) and
       thd_r5, in the CI run named in the README.
   * - X2
     - The drawn macro cannot pass LVS while the flow re-synthesises the
       register, the top level holds ideal wire loads, and the register's
       pins move.
     - high
     - Open: the register netlist and the wire loads are the next
       drawing step.
     - signoff/pending (hacor_macro).
   * - X3
     - The macro's bench would probe hierarchical names that a flat
       extraction renames.
     - medium
     - Open, with X2.
     - signoff/pending (hacor_macro).
   * - X4
     - A lower clamp bound judged on the peak passes a low held level,
       and no row runs range 5 at DAC 0.8 V.
     - medium
     - The clamp bench prints its held level (the mean of the last
       microsecond at 1.33 V) for clamp_level_r5, its peak for clamp_r5
       and its output at DAC 0.8 V; function_r5 adds a code of 0.8 V.
     - clamp_level_r5 and function_r5 at every corner, the grid and the
       mismatch run.
   * - X5
     - A bandgap start-up released by the beta multiplier's current lets
       go before the bandgap's amplifier can hold, and under a slow ramp
       vbg can stay at 0 V.
     - medium
     - The start-up senses a copy of the bandgap's own current, fires
       again whenever it is lost, and is off once it flows. Every range-5
       bench's state check includes vbg.
     - bg_startup of hacor_bg (1 us and 1 ms ramps, en with and after
       VDDH): 10.6 us, 11.0 us and 10.6 us at tt, ss_cold and ff_hot in
       the CI run named in the README; the state checks of the range-5
       benches. The bench bg_latch also starts the bandgap from its
       former high state (design failure note 37); it prints and gates
       nothing, and its worst figure over the 40 grid corners was 1 uV.
   * - X6
     - At sf, 85 C, VDDH 5.5 V with passives low, the PMOS cascodes MPC2
       (core) and MBPC (reference) keep less Vsd than their saturation
       voltage.
     - medium
     - Open: vbpc is re-derived with the drawing of the level shifter
       and the detector.
     - Not yet covered; the gain bench at the skewed corners comes with
       the fix.
   * - X7
     - On pd entry the fold node f1 falls to -0.12 V to -0.145 V.
     - low
     - Open, with X6.
     - Not yet covered; the top bench will record the lowest f1 at pd
       entry.
   * - X8
     - At ff_hot the clamp took the output at 3.996 V: its mirror ran in
       triode and its replica let MCO pass MCB below vbg.
     - high
     - Mirror W/L 4/2, MXD two fingers, RX 80 kOhm (note 41).
     - clamp_onset_r5, output_noise_r5_top, closed_loop_gain_r5_top.
