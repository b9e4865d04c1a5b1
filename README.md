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
                 +-----------+                      |  Cc, out  |    |
  in (DAC via 10 kOhm) ---------------------- inp ->|  stage,   |    |
                       |  iref10          +- inm -->| clamp (g5)|    |
                       v                  |         +-----------+    |
                 +-----------+            |  +----------+    | iq100 |
       atest <---| hacor_tsw |<-- sel     +--| hacor_fb |<---|-------+
                 +-----------+<-----+        | 1/3, 1/5 |    |
                                    |        +----------+    |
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
run` on `signoff/hacor_core.toml`, `signoff/hacor_fb.toml` and
`signoff/hacor.toml`) in a fresh clone of commit 4d39acb with an empty
HOME on 2026-12-25. It took 26.2 minutes on 8 cores and passed 158
pytest tests. All three configurations ended `SIGNOFF PASS`, and the five
planted faults were caught (section 2.4). A second whole run, on commit
cca57d8 after two procedures of the core's layout script were shared
(the GDS came out identical) and the documents were written, gave the
same figure in every row and caught the same faults, but took 34.6
minutes, over the 30 minutes that CI aims at (signoff/pending, ci_time). The core and the feedback
divider are drawn, and every analog bench simulates their netlists
extracted from the layouts. The reference, the test switches, the level
shifters and the detector are still their schematics, and the register
is the synthesised netlist as the kit's transistors, so signoff's table
marks the whole-circuit rows "on the schematic". The corners are tt
(5.0 V, 27 C, VDDL 1.8 V), ss_cold (4.5 V, 0 C, VDDL 1.62 V, resistors
and capacitors high) and ff_hot (5.5 V, 85 C, VDDL 1.98 V, resistors and
capacitors low).

The rows of range 3 are listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Phase margin (deg) | at least 55 | 87.7 | 88.5 | 86.5 | extracted core and divider | met |
| Phase margin, core configuration (deg) | at least 55 | 87.8 | 88.6 | 86.6 | extracted core | met |
| Gain margin (dB) | reported | 22.1 | 20.2 | 24.6 | extracted core and divider | reported |
| Output noise, 100 Hz to 100 kHz (uVrms) | at most 120 | 54.7 | 53.1 | 57.2 | extracted core and divider | met |
| Output noise, stretch (uVrms) | at most 70 | 54.7 | 53.1 | 57.2 | extracted core and divider | met |
| Settling of the 0.5 V to 4.0 V step to 4 mV (us) | at most 10 | 1.79 | 2.39 | 1.16 | extracted core and divider | met |
| THD at 1 kHz, 3.5 Vpp (dB) | at most -60 | -119.2 | -94.4 | -112.6 | extracted core and divider | met |
| Loaded DC open-loop gain, worst of three levels (dB) | at least 90 | 108.7 | 107.8 | 101.1 | extracted core and divider | met |
| Reference copy, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 3 | -1.43 to 2.01 | -1.73 to 2.40 | -1.11 to 1.43 | extracted core and divider | met |
| Feedback factor against 1/3, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 0.5 | -0.23 to 0.21 | -0.23 to 0.21 | -0.23 to 0.21 | extracted divider | met |
| Output-current copy, code 0110 at out = 4.0 V (%) | within 10 | -0.02 | -0.13 | 0.10 | extracted core and divider | met |
| Total power at mid-scale (mW) | at most 2.0 (tt) | 1.43 | | | extracted core and divider | met |
| Closed-loop bandwidth, stretch (kHz) | at least 500 | 954 | 768 | 1291 | extracted core and divider | met |
| Whole circuit, three DAC codes (mV) | at most 50 | 0.40 | 0.36 | 1.30 | extracted core and divider | met |
| Start-up under either supply order (mV) | at most 50 | 0.40 | 0.35 | 1.30 | extracted core and divider | met |
| Output while VDDL is absent (mV) | at most 50 | 0.00 | 0.00 | 0.00 | extracted core and divider | met |
| Output shift per volt of VDDH, mid-scale (mV/V) | at most 1 | 0.12 | 0.17 | 0.17 | extracted core and divider | met |
| Overshoot on 1 ms supply ramps (mV) | at most 50 | 7.3 | 6.7 | 8.2 | extracted core and divider | met |
| Model settling against the transistors (%) | within 20 | -1.85 | 2.33 | -0.11 | model and extracted core | met |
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
| Phase margin, output at 2.425 V (deg) | at least 55 | 90.4 | 90.9 | 89.9 | extracted core and divider | met |
| Gain margin (dB) | reported | 21.8 | 20.0 | 24.5 | extracted core and divider | reported |
| Closed-loop bandwidth (kHz) | reported | 543 | 435 | 725 | extracted core and divider | reported |
| Output noise, 100 Hz to 100 kHz (uVrms) | at most 120 | 86.6 | 84.3 | 90.9 | extracted core and divider | met |
| Settling of the 0.85 V to 4.0 V step to 4 mV (us) | at most 10 | 2.36 | 3.08 | 1.64 | extracted core and divider | met |
| THD at 1 kHz, 3.0 Vpp (dB) | at most -60 | -117.8 | -96.5 | -112.6 | extracted core and divider | met |
| Feedback factor against 1/5, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 0.5 | -0.36 to 0.34 | -0.36 to 0.34 | -0.36 to 0.34 | extracted divider | met |
| Whole circuit with 1110 loaded, three DAC codes (mV) | at most 50 | 0.68 | 0.60 | 2.19 | extracted core and divider | met |
| Range change 5 to 3 and 3 to 5 at DAC 0.5 V, settled to 4 mV (us) | at most 10 | 1.67 | 2.11 | 1.24 | extracted core and divider | met |
| Clamp, output with the DAC at 1.33 V (V) | at most 4.4 | 4.31 | 4.36 | 4.34 | extracted core and divider | met |
| Clamp release, settled to 4 mV after the DAC returns to 0.8 V (us) | at most 10 | 1.21 | 1.57 | 0.92 | extracted core and divider | met |
| VDDL lost and restored in range 5, out against 3 x in (mV) | at most 50 | 0.40 | 0.35 | 1.30 | extracted core and divider | met |
| Model settling against the transistors (%) | within 20 | -4.02 | -1.09 | -2.02 | model and extracted core | met |

The power row holds at tt alone, as the specification bounds it there.
The logic and flow rows take no process corner and are shown under tt.
The gain margin and the range-5 bandwidth are printed by the loop bench
and bound by no row. The noise stretch of 70 uVrms is out of reach in
range 5, so no row is kept for it: by the device shares of the noise_r5
runs, the divider gives 44 uVrms to 46 uVrms and the 10 kOhm source
19 uVrms to 22 uVrms, and the amplifier's own noise at the gain of 5 is
72 uVrms to 75 uVrms by itself. The noise runs
also compare the sum of the finite device shares with ngspice's total,
which agreed in every run. The datasheet (section 4) repeats these
tables with the power-down currents.

### 2.1 Drawn blocks

The core and the feedback divider are drawn in Magic with the kit's
device generators (`layout/hacor_core.tcl` and `layout/hacor_fb.tcl`,
run by `make layout`) and shown in `doc/hacor_core_layout.png` and
`doc/hacor_fb_layout.png`, which `doc/plot_layout.py` writes from the
GDS. The CI run above found no DRC error in KLayout's deck or in Magic's
full rules and an LVS match for both. The blocks are listed in the
following table, with the figures of that run.

| Block | Drawn | Size (um) | Area (um2) | Wiring capacitance (fF) | Own row |
|---|---|---|---|---|---|
| hacor_core | yes | 158.8 x 90.7 | 14401 | 1416 | core_phase_margin, 86.6 deg worst |
| hacor_fb | yes | 49.0 x 102.0 | 5001 | 58.5 | fb_ratio, -0.23 % to 0.21 % |
| hacor_bias | no, schematic | | | | |
| hacor_tsw | no, schematic | | | | |
| hacor_ls | no, schematic | | | | |
| hacor_det | no, schematic | | | | |

The divider's fifteen 20 kOhm units lie in one row in common centroid,
so the three segments share one centroid, with a dummy at each end. The
core gained the range-5 clamp beside its output stage.

### 2.2 Offset, supply and crossings

The offset is untrimmed and bound by no row. `make offset JOBS=7`, run
outside CI on 2026-12-25 on the sources of the CI run (extracted core
and divider, range 3), gave the figures in the following table over 30
fixed-seed mismatch samples at each corner. The note Hacor offset
(section 3) splits it among the devices.

| Corner | Offset mean (mV, input) | Offset 3 sigma (mV, input) | Gain error mean (%) | Gain error 3 sigma (%) |
|---|---|---|---|---|
| tt | 0.15 | 8.46 | 0.006 | 0.156 |
| ss_cold | 0.16 | 8.49 | 0.005 | 0.161 |
| ff_hot | -0.16 | 8.39 | 0.006 | 0.156 |

The supply rejection at 1 kHz is 77 dB, 77 dB and 71 dB at tt, ss_cold
and ff_hot (supply bench of the CI run). `make crossings JOBS=7`, run
outside CI on 2026-12-25 on the sources of the CI run, ran the shortest
bench of each block, both noise benches and the range-5 clamp at seven
crossings of process, supply, temperature and passives. The worst noise
is 62.2 uVrms in range 3 and 97.9 uVrms in range 5, both at ff, 85 C,
VDDH 4.5 V with resistors high, against 57.2 uVrms and 90.9 uVrms at the
corners above. Every row was met there except the clamp, which held
4.41 V and 4.44 V at two crossings and clamps at 3.94 V to 3.99 V at two
others, as signoff/pending lists. The note Hacor crossing runs gives the
tables, and the detector's release of por_n at the kit's skewed corners
sf and fs (VDDL = 1.05 V to 1.51 V).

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
| cc_mirror_side (Cc returned to the mirror-side cascode source) | model_settling | -87.8 % to -94.2 % at the three corners |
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
is read from `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs
pytest, make, Icarus Verilog, KLayout and Netgen where they are missing.
Debian has no package of Magic, so `.ci/run` stops where Magic is
missing.

Only a run whose last line is `SIGNOFF PASS` is signed off. While
`signoff/pending` lists an item, `signoff run` ends `SIGNOFF OPEN` at best.

## 4 Use

| command | what it does |
|---|---|
| `make` | netlists the schematics, synthesises the register, draws the four drawn blocks and runs the whole circuit at tt (the top bench) |
| `make test` | runs the pytest tests of the Python measurements |
| `make layout` | draws the core, the divider, the reference and the test switches in Magic into `build/layout/` |
| `make logic-bench` | runs the test register's testbench around the model and its reset test in Icarus |
| `make flow` | places and routes the register with the stock OpenROAD flow into `build/flow`, and prints its slack and route figures |
| `make check` | `make test`, then `signoff run` of `signoff/hacor_core.toml`, `signoff/hacor_fb.toml`, `signoff/hacor_bias.toml`, `signoff/hacor_tsw.toml` and `signoff/hacor.toml` |
| `make crossings JOBS=N` | shortest bench of each block, the noise benches and the clamp at the seven crossings of `extra/hacor_extra.toml`, outside CI |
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
| `xschem/` | leaf cells hacor_bias, hacor_core, hacor_fb, hacor_tsw, hacor_ls, hacor_det |
| `rtl/`, `logic/` | test register, its Yosys script and the SPICE netlist writer |
| `model/` | real-number model of the driver and its testbenches |
| `layout/` | Magic scripts of the drawn core, divider, reference and test switches |
| `flow/` | stock OpenROAD flow settings, SDC and report reader of the test register |
| `spice/` | top level hacor |
| `benches/` | ngspice decks, one for each bench of the configurations in `signoff/`, the finder of the current branches that the decks probe, the model bench's runner, the model's noise comparison, and the test register's testbenches with their runner |
| `measure/` | phase margin, THD, integrated noise and settling from the decks' data |
| `tests/` | pytest tests of `measure/`, of the branch finder and of the flow's report reader, their cases, and the planted faults |
| `signoff/` | configurations of Hacor and of each drawn block, the copies of the locked limits, and the pending list |
| `extra/` | configuration of the crossings and the offset runs, with their analysis decks, kept out of CI |
| `doc/` | datasheet with its curves, design review record, design failure notes, crossing, offset, readout and model notes, and the plots and the readout comparison with their scripts |
