# Hacor

Hacor is a low-noise bias driver IP in SKY130 (sky130A). It buffers a
1.8 V-domain DAC voltage of 0.17 V to 1.33 V, fed through 10 kOhm, onto a
transducer bias node with a gain of 3: 0.5 V to 4.0 V into 10 pF in
parallel with 200 kOhm, from a VDDH rail of 4.5 V to 5.5 V. The amplifier
is a folded cascode with a PMOS input pair and a class-A output stage,
compensated indirectly: Cc returns from the output to the source of the
output-side NMOS cascode, which acts as a current buffer, so no
right-half-plane zero forms. A serial test register in the VDDL domain
(1.62 V to 1.98 V) selects normal operation in either gain range, a
readout of the reference current or of the output-stage current on
atest, or power-down. Range 5 takes DAC inputs of 0.17 V to 0.8 V for the
same output span of 0.85 V to 4.0 V, and an output clamp, enabled in
range 5 only, holds the output at most 4.4 V when the DAC goes above
0.8 V.

## 1 Block diagram

```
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
```

The leaf cells are xschem schematics in `xschem/`. The test register is
SystemVerilog (`rtl/hacor_test.sv`), synthesised to sky130_fd_sc_hd cells
and simulated as the kit's transistors. Synthesis drives the register's
clock through one clkbuf_2, and the SPICE netlist is converted from its
gate-level netlist unchanged. The kit's stock OpenROAD flow places and
routes the register on its own (`make flow`). The top level `spice/hacor.spice`
is hand-written SPICE with the estimated wire loads between blocks.
A timed real-number model (`model/hacor_model.sv`) serves the chip's
simulations, and the Hacor datasheet gives the figures
at each corner and the tester procedure for each test code.

## 2 Results

The figures below come from `.ci/run` (`make check`, which runs `signoff
run` on `signoff/hacor_core.toml`, `signoff/hacor_fb.toml`,
`signoff/hacor_bias.toml`, `signoff/hacor_tsw.toml`,
`signoff/hacor_bg.toml` and `signoff/hacor.toml`) in a fresh clone of
commit 6aa6427 with `../shared` beside it, an empty HOME and the
distribution's Python first on the path, on 2026-12-25. It took 17.3
minutes on 8 cores and passed 164 pytest tests. All six configurations
ended `SIGNOFF PASS`, and the five planted faults were caught (section
2.4). Whole runs on commits de66833 and da96d82 before it gave the same
figure in every row, in 17.3 and 16.4 minutes. Between them the layout
scripts of the reference and the bandgap came to share their MOS rows
(KLayout found both GDS identical), and the clamp bench's checks and
the clamp rows' descriptions were tidied. The core, the feedback divider, the reference, the test switches
and the bandgap are drawn, and every analog bench simulates their
netlists extracted from the layouts. The level shifters and the
detector are still their schematics, and the register is the
synthesised netlist as the kit's transistors, so signoff's table marks
the whole-circuit rows "on the schematic". In the tables below,
"extracted" means the five drawn blocks extracted between those
schematics. The corners are tt (5.0 V, 27 C, VDDL 1.8 V), ss_cold
(4.5 V, 0 C, VDDL 1.62 V, resistors and capacitors high) and ff_hot
(5.5 V, 85 C, VDDL 1.98 V, resistors and capacitors low).

The rows of range 3 are listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Phase margin (deg) | at least 55 | 94.3 | 95.5 | 93.0 | extracted | met |
| Phase margin, core configuration (deg) | at least 55 | 94.2 | 95.5 | 92.9 | extracted core, schematic reference, divider and bandgap | met |
| Gain margin (dB) | reported | 22.1 | 20.2 | 24.0 | extracted | reported |
| Output noise, 100 Hz to 100 kHz (uVrms) | at most 120 | 54.8 | 53.3 | 57.2 | extracted | met |
| Output noise, stretch (uVrms) | at most 70 | 54.8 | 53.3 | 57.2 | extracted | met |
| Settling of the 0.5 V to 4.0 V step to 4 mV (us) | at most 10 | 2.00 | 2.65 | 1.33 | extracted | met |
| THD at 1 kHz, 3.5 Vpp (dB) | at most -60 | -124.0 | -95.1 | -117.9 | extracted | met |
| Loaded DC open-loop gain, worst of three levels (dB) | at least 90 | 108.6 | 107.6 | 101.3 | extracted | met |
| Reference copy, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 3 | -0.57 to 0.95 | -0.90 to 0.92 | -0.35 to 0.78 | extracted reference and switches, schematic level shifter | met |
| Reference copy through the register, without mismatch (%) | within 3 | 0.15 | -0.03 | 0.19 | extracted | met |
| Feedback factor against 1/3, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 0.5 | -0.23 to 0.21 | -0.23 to 0.21 | -0.23 to 0.21 | extracted divider | met |
| Output-current copy, code 0110 at out = 4.0 V (%) | within 10 | -0.02 | -0.13 | 0.09 | extracted | met |
| Total power at mid-scale (mW) | at most 2.0 (tt) | 1.49 | | | extracted | met |
| Closed-loop bandwidth, stretch (kHz) | at least 500 | 799 | 641 | 1074 | extracted | met |
| Whole circuit, three DAC codes (mV) | at most 50 | 0.41 | 0.38 | 1.21 | extracted | met |
| Start-up under either supply order (mV) | at most 50 | 0.40 | 0.36 | 1.19 | extracted | met |
| Output while VDDL is absent (mV) | at most 50 | 0.00 | 0.00 | 0.00 | extracted | met |
| Output shift per volt of VDDH, mid-scale (mV/V) | at most 1 | 0.13 | 0.19 | 0.12 | extracted | met |
| Overshoot on 1 ms supply ramps (mV) | at most 50 | 7.7 | 6.8 | 8.1 | extracted | met |
| Model settling against the transistors (%) | within 20 | -9.91 | -5.75 | -10.96 | model and extracted | met |
| Failures of the logic bench (count) | at most 0 | 0 | | | model and RTL | met |
| Unknown outputs after reset (count) | at most 0 | 0 | | | RTL | met |
| Worst slack, slow corner (ns) | at least 0 | 0.772 | | | routed register | met |
| Worst slack, fast corner (ns) | at least 0 | 0.099 | | | routed register | met |
| Detailed-router violations (count) | at most 0 | 0 | | | routed register | met |

The rows of range 5 (code 1110, gain 5, DAC inputs of 0.17 V to 0.8 V)
are the project's own, with the specification's limits where it has
one. They are listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Phase margin, output at 2.425 V (deg) | at least 55 | 94.4 | 95.1 | 93.6 | extracted | met |
| Gain margin (dB) | reported | 21.9 | 20.2 | 24.1 | extracted | reported |
| Closed-loop bandwidth (kHz) | reported | 491 | 393 | 656 | extracted | reported |
| Output noise, 100 Hz to 100 kHz (uVrms) | at most 120 | 86.8 | 84.5 | 91.0 | extracted | met |
| Settling of the 0.85 V to 4.0 V step to 4 mV (us) | at most 10 | 2.55 | 3.32 | 1.78 | extracted | met |
| THD at 1 kHz, 3.0 Vpp (dB) | at most -60 | -101.8 | -92.7 | -102.6 | extracted | met |
| Feedback factor against 1/5, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 0.5 | -0.29 to 0.29 | -0.29 to 0.29 | -0.29 to 0.29 | extracted divider | met |
| Whole circuit with 1110 loaded, four DAC codes with 0.8 V among them (mV) | at most 50 | 0.68 | 0.61 | 3.62 | extracted | met |
| Range change 5 to 3 and 3 to 5 at DAC 0.5 V, settled to 4 mV (us) | at most 10 | 1.90 | 2.40 | 1.40 | extracted | met |
| Clamp, peak after the DAC steps from 0.8 V to 1.33 V (V) | at most 4.4 | 4.295 | 4.301 | 4.267 | extracted | met |
| Clamp, held level with the DAC at 1.33 V (V) | 4.1 to 4.4 | 4.198 | 4.201 | 4.172 | extracted | met |
| Clamp loop's phase margin (deg) | at least 55 | 67.3 | 67.9 | 70.3 | extracted | met |
| Clamp loop's gain margin (dB) | reported | 17.1 | 16.7 | 17.5 | extracted | reported |
| Clamp release, settled to 4 mV after the DAC returns to 0.8 V (us) | at most 10 | 1.02 | 1.39 | 1.57 | extracted | met |
| VDDL lost and restored in range 5, out against 3 x in (mV) | at most 50 | 0.40 | 0.36 | 1.18 | extracted | met |
| Model settling against the transistors (%) | within 20 | -9.76 | -6.26 | -8.28 | model and extracted | met |

The range-5 clamp compares the divider's 1/3 tap with the bandgap's
output vbg and sources current into the driver's gate above its level.
Its held level sits about 50 mV below 4.25 V, so that the held level and
the peak keep about the same distance from their bounds, and over 40
corners of process, VDDH, temperature and passives and 30 mismatch
samples it stays inside 4.1 V to 4.4 V (section 2.2). The clamp loop
crosses over at 4.9 MHz to 6.1 MHz, where its transconductance from fb3
into the driver's gate is about four to five times gm1 rather than at
most gm1: sized for gm1, its first cut let the output overshoot to
4.96 V (schematic, with an ideal vbg; design failure note 30). Against the CI run of commit fe97c9e, the range-3 phase margin
rose from 86.6 deg to 93.0 deg at worst and the settling times moved.
The changes in that path are the lead network at the 1/3 tap, which in
range 3 also feeds out into inm through the range-3 switch, and the new
clamp's blocking device on the driver's gate; no run separates the two.

The power row holds at tt alone, as the specification bounds it there.
The logic and flow rows take no process corner and are shown under tt.
The gain margin and the range-5 bandwidth are printed by the loop bench
and bound by no row. The noise stretch of 70 uVrms is out of reach in
range 5, so no row is kept for it: by the device shares of the noise_r5
runs of commit 4d39acb, the divider gives 44 uVrms to 46 uVrms and the
10 kOhm source 19 uVrms to 22 uVrms, and the amplifier's own noise at
the gain of 5 is 72 uVrms to 75 uVrms by itself. The noise runs also
compare the sum of the finite device shares with ngspice's total, which
agreed in every run. The sampled reference copy runs the reference, one
level shifter and the test switches alone, and a run through the
register without mismatch stands beside it (the note Hacor reference
readout). The datasheet (section 4) repeats these tables with the
power-down currents.

### 2.1 Drawn blocks

Five blocks are drawn in Magic with the kit's device generators, each by
its own script in `layout/` (run by `make layout`), and shown in
`doc/hacor_core_layout.png`, `doc/hacor_fb_layout.png`,
`doc/hacor_bias_layout.png`, `doc/hacor_tsw_layout.png` and
`doc/hacor_bg_layout.png`, which `doc/plot_layout.py` writes from the
GDS. Each has its own configuration of kind analog with its locked row.
The CI run above found no DRC error in KLayout's deck or in Magic's full
rules and an LVS match for each. The blocks are listed in the following
table, with the figures of that run.

| Block | Drawn and extracted | Size (um) | Area (um2) | Wiring capacitance (fF) | Own row |
|---|---|---|---|---|---|
| hacor_core | yes | 230.7 x 96.5 | 22262 | 1951 | core_phase_margin, 92.9 deg worst (at least 55) |
| hacor_fb | yes | 53.7 x 114.8 | 6168 | 81.3 | fb_ratio, -0.23 % to 0.21 % (within 0.5) |
| hacor_bias | yes | 188.2 x 142.4 | 26794 | 2886 | bias_startup, 1.89 us, 2.27 us and 1.06 us at tt, ss_cold and ff_hot (at most 20) |
| hacor_tsw | yes | 17.8 x 5.8 | 103 | 6.6 | tsw_route, -0.0004 % at every corner (within 0.5) |
| hacor_bg | yes | 179.2 x 169.7 | 30413 | 2173 | bg_startup, 10.6 us, 11.0 us and 10.6 us at tt, ss_cold and ff_hot (at most 20) |
| hacor_ls | no, schematic | | | | |
| hacor_det | no, schematic | | | | |

The bandgap hacor_bg takes 16.6 uA from VDDH at tt (14.1 uA at ss_cold,
21.0 uA at ff_hot) and gives vbg = 1.403 V at each corner (bg_level, the
extracted bandgap, on the sources of the CI run). Its nine vertical PNPs
form a 3 x 3 array with the unit in the middle, its resistors one row
with a dummy at each end and every group split into mirrored halves, and
its PMOS input pair one row D A B B A D. Over 30 mismatch samples at tt,
vbg has a sigma of 5.6 mV (clamp runs of section 2.2).

The divider's fifteen 20 kOhm units lie in one row in common centroid,
so the three segments share one centroid, with a dummy at each end. In
the core, the fold sinks MN1 and MN2 and the mirror load MP1 and MP2
each lie in one row of eight fingers in the order A B B A A B B A
between dummies, so each pair's centroids coincide, as the input
pair's do. The reference's PMOS mirror is a common-centroid array of
two-finger units (two L = 20 um fingers in series, which halves the
copy's mismatch against one finger), with the copy MR1 at its centre
among the units of the branch it copies, and its NMOS pair is one row in
the order B B A B B B B A B B between dummies. The test switches that
carry the readout currents sit in their own substrate ring, apart from
the dump. Each script's matching header gives every matched group's
centroid distance. The reference has about 95 um by 47 um of unused room
beside its NMOS rows, which a later drawing can reclaim.

### 2.2 Offset, supply and crossings

The offset is untrimmed and bound by no row. The commands of `make
offset`, run outside CI on 2026-12-25 on the sources of commit fe97c9e
(extracted core, divider, reference and switches, range 3, before the
clamp was referred to the bandgap; not rerun since), gave the
figures in the following table over 30 fixed-seed mismatch samples at
each corner. The note Hacor offset (section 3) splits it among the
devices.

| Corner | Offset mean (mV, input) | Offset 3 sigma (mV, input) | Gain error mean (%) | Gain error 3 sigma (%) |
|---|---|---|---|---|
| tt | -0.15 | 7.18 | -0.008 | 0.252 |
| ss_cold | -0.14 | 7.16 | -0.007 | 0.259 |
| ff_hot | -0.42 | 7.22 | -0.008 | 0.253 |

The supply rejection at 1 kHz is 76 dB, 76 dB and 73 dB at tt, ss_cold
and ff_hot (supply bench of the CI run above).

The crossing benches (`make crossings`), run outside CI on 2026-12-25
on the sources of commit fe97c9e, ran the shortest bench of each block,
both noise benches, the range-5 clamp of that time and the sampled
reference copy at seven crossings of process, supply, temperature and
passives. The worst noise is 62.3 uVrms in range 3 and 98.0 uVrms in
range 5, both at ff, 85 C, VDDH 4.5 V with resistors high, against
57.2 uVrms and 91.0 uVrms at the corners above. The reference copy
stayed within -0.82 % to 1.46 %, and the reference started within
2.2 us. The clamp of that time, referred to three stacked NMOS diodes,
missed its window at three of them. These crossings were not rerun on
the present sources. The note Hacor crossing runs gives the tables, and
the detector's release of por_n at the kit's skewed corners sf and fs
(VDDL = 1.05 V to 1.51 V).

The present clamp ran at 40 corners, every combination of process (tt,
ss, ff, sf, fs), VDDH (4.5 V, 5.5 V), temperature (0 C, 85 C) and
passives (low, high), which contain the seven crossings' cases of
process, supply and passives (`make clamp-crossings JOBS=7` on the
sources of commit 00f2882, every analog block extracted). Its held level
stayed from 4.172 V to 4.201 V, its peak at most 4.319 V and the output
at DAC 0.8 V at least 3.9964 V. Over 30 mismatch samples at tt the held
level was 4.203 V with a 3 sigma of 60 mV and the peak at most 4.355 V.
The note Hacor crossing runs (section 6) gives the table.

### 2.3 Test register flow and clock buffer

Synthesis inserts the clock buffer on tck, and the SPICE netlist is
converted from its gate-level netlist unchanged, so the readout benches
of the CI run above simulate the netlist that synthesis writes. The
stock OpenROAD flow (`flow/flow.sh`) synthesises the RTL with its own
Yosys, builds its own clock tree, and places and routes the register on
a 60 um by 60 um die. Its SDC times tck at 20 MHz with 10 ns of input
and output delay and 5 % early and late derates, at the kit's ss 100 C
1.60 V and ff -40 C 1.95 V views. Both slacks of the CI run are hold
slacks: after clock tree synthesis the flow found hold misses at the
flip-flops, the worst from tdi, whose tester input delay may be 0 ns,
and repaired them to its margin of 0.1 ns with buffers (0.099 ns at the
fast corner in the CI run). Setup slack is about 27 ns (flow bench at
commit 5f522a0). The register has 52 cells, 11 of them flip-flops: the
shift and code registers and a 3-bit count of the edges shifted since
the last load, so that a load after any count other than four gives
normal mode in range 3.

### 2.4 Planted faults

Each planted fault is a patch in `tests/cases/` that signoff applies to
a copy of the project. The CI run above caught each of them, as listed
in the following table.

| Fault | Caught by | Figure in the CI run |
|---|---|---|
| cc_bottom_plate (Cc's bottom plate on the wrong net in the layout script) | lvs of hacor_core | out lacks the MIM bottom plate |
| fb_taps_swapped (range switches on the wrong taps in the schematic and the layout script) | fb_ratio of hacor_fb | -40.2 % to -39.8 % at the three corners |
| cc_mirror_side (Cc returned to the mirror-side cascode source) | model_settling | -87.5 % to -94.1 % at the three corners |
| ls_forced_low (level shifter without its forced-low device) | vddl_absent | 2249 mV to 3752 mV at the three corners |
| code_swap (power-down and reference-readout codes swapped in the RTL) | logic_bench | 20 failures |

The swapped taps match in both views, so LVS passes, and the divider's
own ratio bench sees a feedback factor of 1/5 in range 3.

## 3 Tools

The project needs these tools on the path: `signoff` (the sign-off
command), ngspice, xschem, Yosys with read_slang, OpenROAD, tclsh, GNU
make, Icarus Verilog and Python 3 with NumPy and pytest. `make model-sims`
also needs Verilator 5; the model and its step testbench have been run
under Icarus Verilog 13.0 and Verilator 5.046. The flow needs
the OpenROAD flow scripts in `$FLOW_HOME`, and `.ci/run` stops where
they, OpenROAD or Yosys are missing. The drawn blocks need Magic, Netgen
and KLayout, and the layout plots need the klayout Python module
(`$PYTHON_EXE`). The datasheet's curves need matplotlib. The SKY130 kit
is read from `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs make,
Icarus Verilog, KLayout and Netgen where they are missing. The
distribution's Python refuses pip outside a virtual environment (PEP
668), so `.ci/run` makes one under `build/venv` with the system's
packages visible, installs pytest and NumPy into it and puts it first on
the path. The same set-up by hand is:

```
apt-get install python3-venv
python3 -m venv --system-site-packages build/venv
build/venv/bin/python -m pip install pytest numpy
export PATH="$PWD/build/venv/bin:$PATH"
```

Debian has no package of Magic, so `.ci/run` stops where Magic is
missing.

Only a run whose last line is `SIGNOFF PASS` is signed off. While
`signoff/pending` lists an item, `signoff run` ends `SIGNOFF OPEN` at best.

## 4 Use

| command | what it does |
|---|---|
| `make` | netlists the schematics, synthesises the register, draws the five drawn blocks and runs the whole circuit at tt (the top bench) |
| `make test` | runs the pytest tests of the Python measurements |
| `make layout` | draws the core, the divider, the reference, the test switches and the bandgap in Magic into `build/layout/` |
| `make logic-bench` | runs the test register's testbench around the model and its reset test in Icarus |
| `make flow` | places and routes the register with the stock OpenROAD flow into `build/flow`, and prints its slack and route figures |
| `make check` | `make test`, then `signoff run` of `signoff/hacor_core.toml`, `signoff/hacor_fb.toml`, `signoff/hacor_bias.toml`, `signoff/hacor_tsw.toml`, `signoff/hacor_bg.toml` and `signoff/hacor.toml` |
| `make crossings JOBS=N` | shortest bench of each block, the noise benches and the clamp at the seven crossings of `extra/hacor_extra.toml`, outside CI |
| `make clamp-crossings JOBS=N` | the range-5 clamp at 40 corners of process, VDDH, temperature and passives, then its held level over 30 mismatch samples at tt, outside CI |
| `make offset JOBS=N` | offset and gain error over 30 mismatch samples at each corner, outside CI |
| `make readout-compare JOBS=N` | the sampled readout of the copy's own blocks against the whole-top readout through the register, 30 samples and one run without mismatch at each corner, outside CI |
| `make linearity` | DC sweep of the behavioural model against 3 x in and 5 x in, with its clip and clamp levels, outside CI |
| `make model-sims` | the model's step testbench in both ranges under Icarus and Verilator, which must agree on the settling time within 0.1 %, outside CI |
| `make noise-record` | 50 ms of the model's output noise against the noise bench's .noise density at tt, outside CI |
| `make plots PLOT_SPEC=DIR` | writes the datasheet's curves from the loop, noise and step data of a signoff run (default its last run of Hacor) and the layout plots, outside CI |
| `signoff sim signoff/hacor.toml BENCH --corner tt` | runs one bench at one corner while designing |

## 5 Contents

The project is laid out as in the following table.

| folder | contents |
|---|---|
| `xschem/` | leaf cells hacor_bias, hacor_bg, hacor_core, hacor_fb, hacor_tsw, hacor_ls, hacor_det |
| `rtl/`, `logic/` | test register, its Yosys script and the SPICE netlist writer |
| `model/` | real-number model of the driver and its testbenches |
| `layout/` | Magic scripts of the drawn core, divider, reference, test switches and bandgap, and the boxes, vias, wires, taps and labels they share |
| `flow/` | stock OpenROAD flow settings, SDC and report reader of the test register |
| `spice/` | top level hacor |
| `benches/` | ngspice decks, one for each bench of the configurations in `signoff/`, the finder of the current branches that the decks probe, the model bench's runner, the model's noise comparison, and the test register's testbenches with their runner |
| `measure/` | phase margin, THD, integrated noise and settling from the decks' data |
| `tests/` | pytest tests of `measure/`, of the branch finder and of the flow's report reader, their cases, and the planted faults |
| `signoff/` | configurations of Hacor and of each drawn block, the copies of the locked limits, and the pending list |
| `extra/` | configuration of the crossings and the offset runs, with their analysis decks, and the clamp grid's configuration writer and table, kept out of CI |
| `doc/` | datasheet with its curves, design review record, design failure notes, crossing, offset, readout and model notes, and the plots and the readout comparison with their scripts |
