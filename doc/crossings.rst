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

===================  =======  ========  ========  ===========  ===================  ======================================
Case                 Process  VDDH (V)  VDDL (V)  Temp. (C)    Resistors and caps   Aimed at
===================  =======  ========  ========  ===========  ===================  ======================================
ss_0c_5v5            ss       5.5       1.62      0            high                 level shifters at their weakest (R6)
ff_85c_4v5           ff       4.5       1.98      85           low                  output source and fold headroom (R1)
ss_85c               ss       4.5       1.62      85           high                 slow and hot
ff_0c                ff       5.5       1.98      0            low                  fast and cold
ss_rc_low            ss       4.5       1.62      0            low                  passives against the transistors
ff_rc_high           ff       5.5       1.98      85           high                 passives against the transistors
ff_85c_4v5_rc_high   ff       4.5       1.98      85           high                 noise at its worst (W2)
===================  =======  ========  ========  ===========  ===================  ======================================

R1 and R6 are cases of the design review record, section 2, and W2 is
the noise case of its section 4.

``signoff sim`` sets VDDH, temperature and VDDL on a locked corner with
``--at vdd=``, ``--at temp=`` and ``--at vddl=``. A trial of
``--corner ss_cold --at vdd=5.5 --at vddl=1.62 --at temp=0`` on the power
bench gave the same deck header and the same figures as the corner
ss_0c_5v5. It cannot set the passives: ``--at res=low --at cap=low`` on
the gain bench stopped with "SIGNOFF ERROR: the deck of bench gain never
uses {cap}, which this row or its corners set", because ``--at`` takes
any other name as a deck parameter. The seven cases are therefore corners
of their own in ``extra/hacor_extra.toml``, which includes the sign-off
configuration and is kept out of ``signoff/``, so CI does not run it.

2. Benches
==========

Each block was run once at each case on its shortest bench of the sign-off
configuration, as listed in the following table, together with both
noise benches and the range-5 clamp. The times are the wall times of
``signoff sim signoff/hacor.toml BENCH --corner tt -j 1`` on 2026-12-24,
on a machine shared with other runs, for the benches that existed then.

==============  ============  ========  ==============================================================
Block           Bench         Time (s)  What the bench shows for the block
==============  ============  ========  ==============================================================
hacor_bias      power         7         reference starts from its clamped state at pd release
hacor_core      gain          2         loaded DC gain at out = 0.5 V, 2.25 V and 4.0 V
hacor_core      clamp                   range-5 clamp level and release
hacor_fb        loop          2         phase margin in both ranges, with the divider's pole against Cf
hacor_tsw       readout_iq    44        output-current copy routed to atest in code 0110
hacor_ls        top           10        en rises at pd release, the output falls at pd entry
hacor_det       vddl_off      9         output held low with VDDL absent and after VDDL is lost
==============  ============  ========  ==============================================================

The gain and loop benches take about 2 s each, so the core is given the
gain bench that R1 names and the divider the loop bench, which runs in
both ranges. Only the readout benches close a test switch, and
readout_iq is the shorter of the two. The power bench flips en at the
same time as the top bench, but only the top bench also enters
power-down, and R6 names it. Every whole-circuit bench needs por_n from
the detector, and vddl_off is the shortest one that judges lost; it now
also loads 1110 through the register and takes about 75 s. The top bench
also reruns the core (R1), and readout_iq flips the level shifter of
sel_iq. The noise benches (noise and noise_r5) run for case W2.

3. Results
==========

The figures are listed in the following tables. They come from ``make
crossings JOBS=7``, run once on 2026-12-25 on the sources of commit
4d39acb with the clamp bench added to the crossing list. Every figure is
from the extracted core and divider between the schematics of the other
blocks and the synthesised register as transistors. The power bench's
figure is the reference current after start-up, which its state check
holds between 4 uA and 25 uA. The output of the vddl_off bench stayed
below 0.001 mV in every case. The run exited with an error, because the
clamp row missed at two of the cases (table 2).

===================  ===============  =========  =============  ===========  ================  =======
Case                 Reference (uA)   Gain (dB)  Phase margin   Copy (%)     Track error (mV)  Verdict
                                                 (deg)
===================  ===============  =========  =============  ===========  ================  =======
Limit                4 to 25          90 min     55 min         within 10    50 max
ss_0c_5v5            7.88             101.7      88.4           -0.12        0.53              met
ff_85c_4v5           15.24            99.8       86.5           0.67         1.13              met
ss_85c               10.04            102.5      88.4           0.20         0.45              met
ff_0c                11.72            104.5      86.7           -0.02        0.48              met
ss_rc_low            11.80            107.0      86.7           0.12         0.36              met
ff_rc_high           9.98             101.5      88.4           0.00         0.60              met
ff_85c_4v5_rc_high   9.68             102.7      88.5           0.25         0.47              met
===================  ===============  =========  =============  ===========  ================  =======

The noise and range-5 figures of the same run are listed in the
following table.

===================  ============  ============  =============  ==========  =============  ==============
Case                 Noise,        Noise,        Phase margin,  Clamp (V)   Clamp release  Return after
                     range 3       range 5       range 5 (deg)              (us)           VDDL loss (mV)
                     (uVrms)       (uVrms)
===================  ============  ============  =============  ==========  =============  ==============
Limit                120 max       120 max       55 min         4.4 max     10 max         50 max
ss_0c_5v5            52.5          83.4          90.9           4.409       1.55           0.53
ff_85c_4v5           57.1          90.8          89.9           4.278       0.87           1.13
ss_85c               61.1          96.7          90.9           4.264       1.38           0.45
ff_0c                49.7          79.1          89.9           4.348       0.95           0.47
ss_rc_low            48.7          78.0          89.9           4.442       1.09           0.35
ff_rc_high           62.0          97.6          91.0           3.993       0.42           0.59
ff_85c_4v5_rc_high   62.2          97.9          91.0           3.942       0.36           0.47
===================  ============  ============  =============  ==========  =============  ==============

The worst noise is 62.2 uVrms in range 3 and 97.9 uVrms in range 5, both
at ff_85c_4v5_rc_high (W2), against 57.2 uVrms and 90.9 uVrms at the
three corners. Both stay below the limit of 120 uVrms, and the range-3
figure below the 70 uVrms stretch. At ss_0c_5v5 the level shifters
powered up in their normal states, en rose at pd release, the output
fell to 0 V at pd entry, and readout_iq set sel_iq. At ff_85c_4v5 the
gain bench gave its worst figure (99.8 dB). The power bench printed
1.18 mW to 1.90 mW, which the specification bounds only at the typical
corner.

The clamp missed its 4.4 V at ss_0c_5v5 (4.409 V) and ss_rc_low
(4.442 V), and clamps at 3.99 V at ff_rc_high and 3.94 V at
ff_85c_4v5_rc_high, below the range-5 output of 4.0 V. Its reference
is a stack of three NMOS diodes fed from the bias current, whose
overdrive goes as 1 / (mu R), so a resistor corner against the
transistor corner moves the level by some 0.2 V. ``signoff sim
extra/hacor_extra.toml clamp --corner sf_0c,sf_85c,fs_0c`` on the same
sources gave 4.080 V, 4.267 V and 4.444 V at the kit's skewed corners.
The case is listed in signoff/pending (clamp_crossings) and not mended.

4. Output-current copy
======================

The first crossing runs, on the sources before the replica, gave -10.28 %
at ss_0c_5v5 and +10.33 % at ff_85c_4v5 on the readout_iq bench, against
the project's 10 % row, which held at the three corners. The copy
xcore.xmq was cascoded from vbpc, so its Vsd stayed between 0.63 V and
1.09 V, while the output source has VDDH - 4.0 V (0.5 V to 1.5 V) at the
test level. With L = 1 um the difference came to some 10 %.

The copy's cascode MQC now takes its gate from qg, which a replica MQF
(a diode from out, 1.5 uA from vbn through MQS) holds one MQC gate
voltage below out. The copy's drain then follows the output, and the
copy error is within 0.7 % in every case of section 3, against 10.3 %
before.

5. Detector at skewed process
=============================

The sign-off corners and the crossings above move NMOS and PMOS
together. The detector's VDDL stage was also run at the kit's skewed
corners, which are corners of their own in ``extra/hacor_extra.toml``
(sf_0c: sf, 0 C, VDDH 5.5 V, VDDL 1.62 V, passives high; sf_85c: sf,
85 C, 4.5 V, 1.98 V, passives low; fs_0c: fs, 0 C, 5.5 V, 1.62 V,
passives high). The figures are listed in the following table. They come
from ``signoff sim extra/hacor_extra.toml slow_ramp readout_iq startup
vddl_off --corner tt,ss_cold,ff_hot,sf_0c,sf_85c,fs_0c -j 8`` run on
2026-12-25, with the extracted core and the other blocks as schematics.

=========  ======================  ==============  ==============  ===========
Corner     por_n release, VDDL     slow_ramp       startup         Copy, code
           rising (V)              overshoot (mV)  (mV)            0110 (%)
=========  ======================  ==============  ==============  ===========
tt         1.31                    7.4             0.40            -0.02
ss_cold    1.37                    6.8             0.35            -0.13
ff_hot     1.20                    8.3             1.30            0.10
sf_0c      1.25                    9.3             0.56            -0.03
sf_85c     1.05                    6.2             0.72            0.85
fs_0c      1.51                    7.9             0.53            -0.18
=========  ======================  ==============  ==============  ===========

The output with VDDL absent stayed below 0.001 mV at each corner, and the
register loaded code 0110 at each.
