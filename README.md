# Hacor

Hacor is a low-noise bias driver IP in SKY130 (sky130A). It buffers a
1.8 V-domain DAC voltage of 0.17 V to 1.33 V, fed through 10 kOhm, onto a
transducer bias node with a gain of 3: 0.5 V to 4.0 V into 10 pF in
parallel with 200 kOhm, from a VDDH rail of 4.5 V to 5.5 V. The amplifier
is a folded cascode with a PMOS input pair and a class-A output stage,
compensated indirectly: Cc returns from the output to the source of the
output-side NMOS cascode, which acts as a current buffer, so no
right-half-plane zero forms. A serial test register in the VDDL domain
(1.62 V to 1.98 V) selects normal operation, a readout of the reference
current or of the output-stage current on atest, or power-down.

## 1 Block diagram

```
  tck tdi tle pd (VDDL)                                   VDDH domain
        |        +-----------+  en, sel_iref, sel_iq  +-----------+
        +------->| hacor_test|----------------------->|  hacor_ls |---+ en/enb, sel
                 |  (logic)  |<--- por_n ---+         |   (x 3)   |   |
                 +-----------+              |         +-----------+   |
                                      +-----------+       ^ lost      |
                             vddl --->| hacor_det |-------+           |
                                      +-----------+                   v
                 +-----------+  vbp vbpc vbn vbnc   +-----------+
                 | hacor_bias|--------------------->| hacor_core|----+----> out
                 +-----------+                      |  Cc, out  |    |
  in (DAC via 10 kOhm) ---------------------- inp ->|  stage    |    |
                       |  iref10          +- inm -->+-----------+    |
                       v                  |   +--------+   | iq100   |
                 +-----------+            +---|hacor_fb|<--|---------+
       atest <---| hacor_tsw |<-- sel         +--------+   |
                 +-----------+<-----------------------------+
```

The leaf cells are xschem schematics in `xschem/`. The test register is
SystemVerilog (`rtl/hacor_test.sv`), synthesised to sky130_fd_sc_hd cells
and simulated as the kit's transistors. The SPICE netlist writer drives
the register's clock through one clkbuf_2, which stands in for the flow's
clock tree. The top level `spice/hacor.spice`
is hand-written SPICE with the estimated wire loads between blocks.

## 2 Results

The figures below come from `.ci/run` (`make check`, whose last step is
`signoff run signoff/hacor.toml`) in a fresh clone on 2026-12-24, from the
sources of commit 5660f48, before the core was drawn. That run ended
`SIGNOFF OPEN` with every measured binding row met. Every figure is from
the schematic (xschem netlists with estimated wire loads, and the
synthesised register as transistors). Section 2.1 gives the figures of the
drawn core. The corners are tt (5.0 V, 27 C, VDDL 1.8 V), ss_cold (4.5 V,
0 C, VDDL 1.62 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C,
VDDL 1.98 V, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Phase margin (deg) | at least 55 | 89.8 | 90.5 | 88.9 | met |
| Gain margin (dB) | reported | 17.9 | 15.6 | 21.0 | reported |
| Output noise, 100 Hz to 100 kHz (uVrms) | at most 120 | 54.5 | 52.8 | 57.0 | met |
| Output noise, stretch (uVrms) | at most 70 | 54.5 | 52.8 | 57.0 | met |
| Settling of the 0.5 V to 4.0 V step to 4 mV (us) | at most 10 | 1.70 | 2.27 | 1.10 | met |
| THD at 1 kHz, 3.5 Vpp (dB) | at most -60 | -112.8 | -94.3 | -109.2 | met |
| Loaded DC open-loop gain, worst of three levels (dB) | at least 90 | 108.5 | 107.8 | 100.6 | met |
| Reference copy, mean - 3 sigma to mean + 3 sigma of 30 samples (%) | within 3 | -0.94 to 1.70 | -1.14 to 2.02 | -0.75 to 1.20 | met |
| Output-current copy, code 0110 at out = 4.0 V (%) | within 10 | -2.59 | -0.25 | -1.51 | met |
| Total power at mid-scale (mW) | at most 2.0 (tt) | 1.43 | 1.01 | 2.26 | met at tt |
| Closed-loop bandwidth, stretch (kHz) | at least 500 | 977 | 789 | 1320 | met |
| Whole circuit, three DAC codes (mV) | at most 50 | 1.81 | 0.66 | 6.21 | met |
| Start-up under either supply order (mV) | at most 50 | 1.76 | 0.65 | 6.17 | met |
| Output while VDDL is absent (mV) | at most 50 | 0.00 | 0.00 | 0.00 | met |

The sign-off run measures power at tt alone, as its row asks. The power at
ss_cold and ff_hot comes from `signoff sim signoff/hacor.toml power
--corner ss_cold,ff_hot` on the same sources, also on the schematic. The
gain margin is printed by the loop bench of the sign-off run and is bound
by no row. The rows of the behavioural model, the logic bench, the reset
test and the logic flow have no bench yet and stand in `signoff/pending`.

### 2.1 Drawn core

The core is drawn in Magic with the kit's device generators
(`layout/hacor_core.tcl`, run by `make layout`) and is shown in
`doc/hacor_core_layout.png`, which `doc/plot_layout.py` writes from that
GDS. Its schematic no longer carries estimated wire loads. A run of
`signoff run signoff/hacor_core.toml` on the sources of this commit ended
`SIGNOFF PASS`: no DRC error in KLayout's deck or in Magic's full rules,
an LVS match of 24 devices and 12 ports, and the planted fault
cc_bottom_plate caught by LVS. The cell is 142.4 um by 90.7 um
(hacor_core.area_um2 = 12916) with 1110 fF of extracted wiring
capacitance (hacor_core.wiring_fF). The core's own row, judged on the
extracted core between the schematics of the bias and the divider, is
given in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Phase margin with the core extracted (deg) | at least 55 | 89.5 | 90.2 | 88.5 | met |

`signoff/hacor.toml` now simulates the extracted core in every bench. The
whole sign-off run has not been repeated since. Single runs of
`signoff sim signoff/hacor.toml BENCH --corner tt` on the sources of this
commit, with the extracted core and every other block from its schematic,
gave the figures in the following table next to the schematic's. Every
bench of the configuration was run once.

| Figure at tt | Schematic | Extracted core |
|---|---|---|
| Phase margin (deg) | 89.8 | 89.5 |
| Gain margin (dB) | 17.9 | 19.4 |
| Closed-loop bandwidth (kHz) | 977 | 945 |
| Output noise, 100 Hz to 100 kHz (uVrms) | 54.5 | 54.4 |
| Settling of the step (us) | 1.70 | 1.76 |
| THD at 1 kHz, 3.5 Vpp (dB) | -112.8 | -112.5 |
| Loaded DC open-loop gain, worst of three levels (dB) | 108.5 | 108.6 |
| Reference copy, 30 samples (%) | -0.94 to 1.70 | -0.94 to 1.70 |
| Output-current copy, code 0110 (%) | -2.59 | -2.60 |
| Total power at mid-scale (mW) | 1.43 | 1.43 |
| Whole circuit (mV) | 1.81 | 1.77 |
| Start-up under either supply order (mV) | 1.76 | 1.76 |
| Output while VDDL is absent (mV) | 0.00 | 0.00 |

The readout bench's probe of the output source is summed over the 100
devices that the extraction makes of it (`benches/readout_iq.py`).

## 3 Tools

The project needs these tools on the path: `signoff` (the sign-off
command), ngspice, xschem, Yosys with read_slang, tclsh, GNU make and
Python 3 with NumPy and pytest. The drawn core needs Magic, Netgen and
KLayout, and the layout plot needs the klayout Python module (`$PYTHON_EXE`).
The SKY130 kit is read from `$PDK_ROOT` (default `/opt/pdk`). `.ci/run`
installs pytest, make, KLayout and Netgen where they are missing. Debian
has no package of Magic, so `.ci/run` stops where Magic is missing.

Only a run whose last line is `SIGNOFF PASS` is signed off. While
`signoff/pending` lists an item, `signoff run` ends `SIGNOFF OPEN` at best.

## 4 Use

| command | what it does |
|---|---|
| `make` | netlists the schematics, synthesises the register, draws the core and runs the whole circuit at tt (the top bench) |
| `make test` | runs the pytest tests of the Python measurements |
| `make layout` | draws the core in Magic into `build/layout/hacor_core.gds` |
| `make check` | `make test`, then `signoff run` of `signoff/hacor_core.toml` and of `signoff/hacor.toml` |
| `signoff sim signoff/hacor.toml BENCH --corner tt` | runs one bench at one corner while designing |

## 5 Contents

The project is laid out as in the following table.

| folder | contents |
|---|---|
| `xschem/` | leaf cells hacor_bias, hacor_core, hacor_fb, hacor_tsw, hacor_ls, hacor_det |
| `rtl/`, `logic/` | test register, its Yosys script and the SPICE netlist writer |
| `layout/` | Magic script of the drawn core |
| `spice/` | top level hacor |
| `benches/` | ngspice decks, one for each bench of `signoff/hacor.toml` and `signoff/hacor_core.toml`, and the readout bench's runner |
| `measure/` | phase margin, THD, integrated noise and settling from the decks' data |
| `tests/` | pytest tests of `measure/`, their cases, and the planted faults |
| `signoff/` | configurations of Hacor and of the drawn core, the copies of the locked limits, and the pending list |
| `doc/` | design review record, design failure notes, and the layout plot with its script |
