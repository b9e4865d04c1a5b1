=====================
Hacor crossing runs
=====================

1. Conditions
=============

The sign-off corners move process, supply, temperature and passives
together: ss_cold is slow and cold at the low supplies with high resistors
and capacitors, ff_hot is fast and hot at the high supplies with low ones.
The ranges of the specification (VDDH 4.5 V to 5.5 V, VDDL 1.62 V to
1.98 V, 0 C to 85 C) also allow the crossings in the following table.

===========  =======  ========  ========  ===========  ===================  ======================================
Case         Process  VDDH (V)  VDDL (V)  Temp. (C)    Resistors and caps   Aimed at
===========  =======  ========  ========  ===========  ===================  ======================================
ss_0c_5v5    ss       5.5       1.62      0            high                 level shifters at their weakest (R6)
ff_85c_4v5   ff       4.5       1.98      85           low                  output source and fold headroom (R1)
ss_85c       ss       4.5       1.62      85           high                 slow and hot
ff_0c        ff       5.5       1.98      0            low                  fast and cold
ss_rc_low    ss       4.5       1.62      0            low                  passives against the transistors
ff_rc_high   ff       5.5       1.98      85           high                 passives against the transistors
===========  =======  ========  ========  ===========  ===================  ======================================

R1 and R6 are the cases of the design review record, section 2.

``signoff sim`` sets VDDH, temperature and VDDL on a locked corner with
``--at vdd=``, ``--at temp=`` and ``--at vddl=``. A trial of
``--corner ss_cold --at vdd=5.5 --at vddl=1.62 --at temp=0`` on the power
bench gave the same deck header and the same figures as the corner
ss_0c_5v5. It cannot set the passives: ``--at res=low --at cap=low`` on
the gain bench stopped with "SIGNOFF ERROR: the deck of bench gain never
uses {cap}, which this row or its corners set", because ``--at`` takes
any other name as a deck parameter. The six cases are therefore corners
of their own in ``extra/hacor_extra.toml``, which includes the sign-off
configuration and is kept out of ``signoff/``, so CI does not run it.

2. Benches
==========

Each block was run once at each case on its shortest bench of the sign-off
configuration, as listed in the following table. The times are the wall
times of ``signoff sim signoff/hacor.toml BENCH --corner tt -j 1`` on
2026-12-24, on a machine shared with other runs.

==============  ============  ========  ==============================================================
Block           Bench         Time (s)  What the bench shows for the block
==============  ============  ========  ==============================================================
hacor_bias      power         7         reference starts from its clamped state at pd release
hacor_core      gain          2         loaded DC gain at out = 0.5 V, 2.25 V and 4.0 V
hacor_fb        loop          2         phase margin, with the divider's pole against Cf
hacor_tsw       readout_iq    44        output-current copy routed to atest in code 0110
hacor_ls        top           10        en rises at pd release, the output falls at pd entry
hacor_det       vddl_off      9         output held low with VDDL absent and after VDDL is lost
==============  ============  ========  ==============================================================

The gain and loop benches take about 2 s each, so the core is given the
gain bench that R1 names and the divider the loop bench. Only the readout
benches close a test switch, and readout_iq is the shorter of the two. The
power bench flips en at the same time as the top bench, but only the top
bench also enters power-down, and R6 names it. Every whole-circuit bench
needs por_n from the detector, and vddl_off is the shortest one that
judges lost. The top bench also reruns the core (R1), and readout_iq flips
the level shifter of sel_iq.

3. Results
==========

The figures are listed in the following table. They come from
``make crossings`` run on 2026-12-25 and are from the schematic (xschem
netlists with estimated wire loads, and the synthesised register as
transistors). The columns follow the benches of section 2 (power, gain,
loop, readout_iq and top). The power bench's figure is the reference
current after start-up, which its state check holds between 4 uA and
25 uA. The output of the vddl_off bench stayed below 0.001 mV in every
case.

===========  ===============  =========  =============  ===========  ================  ==========================
Case         Reference (uA)   Gain (dB)  Phase margin   Copy (%)     Track error (mV)  Verdict
                                         (deg)
===========  ===============  =========  =============  ===========  ================  ==========================
Limit        4 to 25          90 min     55 min         within 10    50 max
ss_0c_5v5    7.88             101.6      90.4           -10.28       5.31              copy missed, rest met
ff_85c_4v5   15.24            99.7       89.0           10.33        1.44              copy missed, rest met
ss_85c       10.04            102.4      90.5           4.07         0.78              met
ff_0c        11.72            104.4      89.0           -4.65        5.57              met
ss_rc_low    11.80            106.9      89.1           2.82         0.58              met
ff_rc_high   9.98             101.3      90.5           -3.63        6.96              met
===========  ===============  =========  =============  ===========  ================  ==========================

At ss_0c_5v5 the three level shifters powered up in their normal states,
en rose at pd release, the output fell to 0 V at pd entry, and readout_iq
set sel_iq. At ff_85c_4v5 the gain was 102.6 dB, 110.1 dB and 99.7 dB at
out = 0.5 V, 2.25 V and 4.0 V. The output source kept 0.50 V of Vsd
against a Vdsat of 0.29 V at out = 4.0 V, and the fold node sat at 0.54 V
in the top run. The power bench printed 1.19 mW to 1.87 mW, which the
specification bounds only at the typical corner.

4. Output-current copy
======================

The copy of the output source (iq100) missed the project's 10 % row at
the two supply crossings, by about 0.3 % each. The copy (xcore.xmq, one
1.2/1 finger) is cascoded, so its Vsd is set by vbpc, while the output
source's Vsd is VDDH - 4.0 V. With L = 1 um the source's output
resistance turns the difference into the error: at VDDH 5.5 V the source
carries more than 100 copies, at 4.5 V fewer. The iq_copy bench of the
same run holds iq100 at 1.0 V directly and agrees with readout_iq within
0.01 %, so the test switch adds nothing. Its figures at out = 4.0 V are
listed in the following table.

===========  ============  ==============  ==============
Case         Copy Vsd (V)  Source Vsd (V)  Copy error (%)
===========  ============  ==============  ==============
ss_0c_5v5    0.63          1.50            -10.28
ff_85c_4v5   1.09          0.50            10.33
ss_85c       0.88          0.50            4.08
ff_0c        0.77          1.51            -4.65
ss_rc_low    0.79          0.50            2.82
ff_rc_high   0.86          1.51            -3.63
===========  ============  ==============  ==============

The same bench moves the output level. Where the two Vsd nearly meet the
error falls to -3.2 % (ss_0c_5v5, out = 4.8 V) and 1.5 % (ff_85c_4v5,
out = 3.4 V).

The copy and its cascode are in hacor_core, which is left unchanged for
now. The case stands in ``signoff/pending`` with its figures. A fix must
make the copy's Vsd follow the output source's, for example by biasing
the copy's cascode from the output, or lengthen both devices to lower the
error per volt of Vsd.
