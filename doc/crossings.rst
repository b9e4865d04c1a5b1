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

Each block was run once at each case on its shortest bench, as listed in
the following table, together with both noise benches, the range-5 clamp
and the sampled reference copy. The drawn reference and test switches
have their own benches, which ``extra/hacor_extra.toml`` also lists.

==============  ============  ==============================================================
Block           Bench         What the bench shows for the block
==============  ============  ==============================================================
hacor_bias      bias_start    start-up under a 1 us and a 1 ms VDDH ramp
hacor_bias      power         reference current after start-up, whole circuit
hacor_bias      readout       reference copy over 30 mismatch samples
hacor_core      gain          loaded DC gain at out = 0.5 V, 2.25 V and 4.0 V
hacor_core      clamp         range-5 clamp level and release
hacor_fb        loop          phase margin in both ranges, with the divider's pole against Cf
hacor_tsw       tsw_route     atest current against 1 uA driven into the switches alone
hacor_tsw       readout_iq    output-current copy routed to atest in code 0110
hacor_ls        top           en rises at pd release, the output falls at pd entry
hacor_det       vddl_off      output held low with VDDL absent and after VDDL is lost
==============  ============  ==============================================================

The gain and loop benches take seconds, so the core is given the gain
bench that R1 names and the divider the loop bench, which runs in both
ranges. The power bench flips en at the same time as the top bench, but
only the top bench also enters power-down, and R6 names it. Every
whole-circuit bench needs por_n from the detector, and vddl_off is the
shortest one that judges lost. The top bench also reruns the core (R1),
and readout_iq flips the level shifter of sel_iq. The noise benches
(noise and noise_r5) run for case W2.

3. Results
==========

The figures are listed in the following tables. They come from the
crossing benches (``make crossings JOBS=N``, run as its ``signoff sim``
command with ``-j 4``) once on 2026-12-25 on the sources of commit
fe97c9e, whose CI run is the README's. Every figure is from the
extracted core, divider, reference and test switches between the
schematics of the level shifters and the detector and the synthesised
register as transistors. The reference current is the power bench's
after start-up, which its state check holds between 4 uA and 25 uA. The
output of the vddl_off bench stayed below 0.001 mV in every case, and
the test switches' route error was -0.0005 % to -0.0004 % (tsw_route,
limit within 0.5 %). The run exited with an error, because the clamp row
missed at one of the cases (table 2).

==================  =========  ======  =====  ======  =====  ======  =============  =======
Case                Reference  Start-  Gain   Phase   Copy   Track   Reference      Verdict
                    (uA)       up      (dB)   margin  (%)    error   copy, 3 sigma
                               (us)           (deg)          (mV)    bounds (%)
==================  =========  ======  =====  ======  =====  ======  =============  =======
Limit               4 to 25    20 max  90     55 min  10     50 max  within 3
                                       min            max
ss_0c_5v5           7.64       2.20    101.3  88.5    -0.12  0.55    -0.39, 1.44    met
ff_85c_4v5          15.10      1.63    100.0  86.6    0.63   1.07    -0.67, 0.46    met
ss_85c              9.89       1.59    102.4  88.4    0.20   0.45    -0.74, 0.59    met
ff_0c               11.44      1.60    104.4  86.9    -0.03  0.48    -0.12, 1.46    met
ss_rc_low           11.61      1.62    107.0  86.7    0.12   0.37    -0.82, 0.66    met
ff_rc_high          9.73       2.06    101.5  88.5    -0.01  0.59    -0.35, 1.05    met
ff_85c_4v5_rc_high  9.58       2.06    102.9  88.6    0.22   0.47    -0.68, 0.72    met
==================  =========  ======  =====  ======  =====  ======  =============  =======

The copy column is the output-current copy of readout_iq. The noise and
range-5 figures of the same run are listed in the following table.

===================  ============  ============  =============  ==========  =============  ==============
Case                 Noise,        Noise,        Phase margin,  Clamp (V)   Clamp release  Return after
                     range 3       range 5       range 5 (deg)              (us)           VDDL loss (mV)
                     (uVrms)       (uVrms)
===================  ============  ============  =============  ==========  =============  ==============
Limit                120 max       120 max       55 min         4.4 max     10 max         50 max
ss_0c_5v5            52.8          83.9          90.9           4.388       1.57           0.55
ff_85c_4v5           57.1          90.8          89.9           4.263       0.86           1.06
ss_85c               61.3          97.1          90.9           4.250       1.37           0.45
ff_0c                49.8          79.3          90.0           4.323       0.95           0.47
ss_rc_low            48.8          78.3          89.9           4.441       1.10           0.36
ff_rc_high           62.2          97.9          91.0           3.968       0.39           0.57
ff_85c_4v5_rc_high   62.3          98.0          91.0           3.929       0.35           0.46
===================  ============  ============  =============  ==========  =============  ==============

The worst noise is 62.3 uVrms in range 3 and 98.0 uVrms in range 5, both
at ff_85c_4v5_rc_high (W2), against 57.2 uVrms and 91.0 uVrms at the
three corners. Both stay below the limit of 120 uVrms, and the range-3
figure below the 70 uVrms stretch. At ss_0c_5v5 the level shifters
powered up in their normal states, en rose at pd release, the output
fell to 0 V at pd entry, and readout_iq set sel_iq. At ff_85c_4v5 the
gain bench gave its worst figure (100.0 dB). The power bench printed
1.16 mW to 1.84 mW, which the specification bounds only at the typical
corner. The reference copy stayed within -0.82 % to 1.46 % over 30
samples at every case.

The clamp of these runs took its level from three stacked NMOS diodes.
It missed its 4.4 V at ss_rc_low (4.441 V) and clamped at 3.97 V at
ff_rc_high and 3.93 V at ff_85c_4v5_rc_high, below the range-5 output of
4.0 V. Its level is now referred to a bandgap, and section 6 gives the
new clamp over a grid of 40 corners that contains these cases.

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

6. Range-5 clamp over its corner grid
=====================================

The clamp compares the divider's 1/3 tap with the bandgap's output vbg,
so its level follows the bandgap, the divider ratio and the clamp pair's
offset, and no longer the bias current. Because the crossings of
section 1 were chosen for other blocks, the clamp's two benches were run
at every combination of process (tt, ss, ff, sf, fs), VDDH (4.5 V,
5.5 V), temperature (0 C, 85 C) and passives (resistors and capacitors
both low or both high), with VDDL at 1.8 V. The clamp bench starts with
the DAC at 0.8 V (out = 4.0 V), steps it to 1.33 V at 2 us and back to
0.8 V at 6 us. Its figures are the mean output over 1 us to 2 us, the
highest output while the DAC is at 1.33 V and the held level, the mean
over the last microsecond at 1.33 V. The clamp_onset bench ramps the DAC
at 1 mV/us from 0.79 V to 0.87 V and back, and its onset is the lower of
the two outputs where the gain from the DAC crosses half of 5.

The runs are those of ``make clamp-crossings JOBS=7`` on the sources of
commit a189d6e (every analog block extracted, the level shifters, the
detector and the register as schematics), run on 2026-12-26. The make
target writes the grid's configuration with ``extra/clamp_grid.py`` and
prints the table below with ``extra/clamp_table.py``, which fails where
a run has no figures; the table here was converted from that output.

========  =========  ==========  =========  =====================  ==========  ===================  ===================
Process   VDDH (V)   Temp. (C)   Passives   Out at DAC 0.8 V (V)   Onset (V)   Peak at 1.33 V (V)   Held at 1.33 V (V)
========  =========  ==========  =========  =====================  ==========  ===================  ===================
tt        4.5        0           high       3.9994                 4.1720      4.2918               4.2036
tt        4.5        0           low        3.9994                 4.1640      4.3066               4.2005
tt        4.5        85          high       3.9992                 4.1558      4.3073               4.2045
tt        4.5        85          low        3.9983                 4.1439      4.3267               4.2023
tt        5.5        0           high       3.9990                 4.1677      4.2854               4.2030
tt        5.5        0           low        3.9992                 4.1588      4.2997               4.1998
tt        5.5        85          high       3.9990                 4.1489      4.2989               4.2031
tt        5.5        85          low        3.9981                 4.1354      4.3175               4.2007
ss        4.5        0           high       3.9994                 4.1751      4.3025               4.2048
ss        4.5        0           low        3.9994                 4.1669      4.3189               4.2013
ss        4.5        85          high       3.9992                 4.1599      4.3194               4.2060
ss        4.5        85          low        3.9983                 4.1478      4.3406               4.2034
ss        5.5        0           high       3.9990                 4.1712      4.2964               4.2044
ss        5.5        0           low        3.9992                 4.1621      4.3125               4.2009
ss        5.5        85          high       3.9990                 4.1535      4.3114               4.2049
ss        5.5        85          low        3.9981                 4.1399      4.3320               4.2021
ff        4.5        0           high       3.9994                 4.1672      4.2826               4.2016
ff        4.5        0           low        3.9994                 4.1590      4.2960               4.1985
ff        4.5        85          high       3.9992                 4.1498      4.2967               4.2021
ff        4.5        85          low        3.9982                 4.1377      4.3142               4.2000
ff        5.5        0           high       3.9991                 4.1628      4.2766               4.2012
ff        5.5        0           low        3.9992                 4.1533      4.2892               4.1977
ff        5.5        85          high       3.9990                 4.1422      4.2883               4.2005
ff        5.5        85          low        3.9980                 4.1286      4.3050               4.1981
sf        4.5        0           high       3.9994                 4.1619      4.2813               4.1955
sf        4.5        0           low        3.9994                 4.1540      4.2960               4.1924
sf        4.5        85          high       3.9993                 4.1460      4.2968               4.1964
sf        4.5        85          low        3.9988                 4.1346      4.3161               4.1942
sf        5.5        0           high       3.9990                 4.1578      4.2758               4.1951
sf        5.5        0           low        3.9992                 4.1491      4.2900               4.1920
sf        5.5        85          high       3.9990                 4.1397      4.2895               4.1953
sf        5.5        85          low        3.9987                 4.1270      4.3079               4.1930
fs        4.5        0           high       3.9993                 4.1766      4.2962               4.2064
fs        4.5        0           low        3.9994                 4.1685      4.3109               4.2032
fs        4.5        85          high       3.9991                 4.1596      4.3112               4.2070
fs        4.5        85          low        3.9975                 4.1468      4.3304               4.2046
fs        5.5        0           high       3.9990                 4.1720      4.2888               4.2056
fs        5.5        0           low        3.9992                 4.1628      4.3030               4.2022
fs        5.5        85          high       3.9989                 4.1519      4.3015               4.2052
fs        5.5        85          low        3.9973                 4.1375      4.3201               4.2027
========  =========  ==========  =========  =====================  ==========  ===================  ===================

Every case holds the window and leaves the onset above 4.08 V: the held
level lies from 4.192 V (sf, 5.5 V, 0 C, passives low) to 4.207 V, the
peak is at most 4.341 V (ss, 4.5 V, 85 C, passives low), and the onset
is at least 4.127 V (sf, 5.5 V, 85 C, passives low). The output at DAC
0.8 V, at least 3.9973 V, carries the amplifier's own error at 85 C,
not the clamp's. The level sits about 50 mV below 4.25 V on purpose: the
peak overshoots the held level by 0.08 V to 0.14 V, and the bandgap's
level was set four resistor units low so that both figures keep about
the same distance from their bounds.

The same make target then ran both benches over 30 fixed-seed mismatch
samples at tt. The held level was 4.210 V in the mean with a 3 sigma of
66 mV (4.144 V to 4.276 V), and the onset 4.168 V with a 3 sigma of
66 mV (4.103 V to 4.234 V). Over the 30 samples the peak ran from
4.247 V to 4.371 V (sigma 26 mV, mean plus 3 sigma 4.388 V), the output
at DAC 0.8 V from 3.983 V to 4.022 V, and vbg from 1.392 V to 1.414 V
(sigma 5.6 mV), so most of the held level's spread comes from the
bandgap.

An earlier grid on the first drawn bandgap failed at fs, 4.5 V, 85 C with
passives low (held level 4.08 V, and 3.947 V at DAC 0.8 V), where the
bandgap's amplifier lost its input pair to triode and vbg sagged to
1.370 V (design failure note 37). The grid of the next clamp, on the
sources of commit 00f2882, held its window at every corner, but the
clamp then took the output near 4.0 V at ff and 85 C (design failure
note 41); its figures are not tabulated.
