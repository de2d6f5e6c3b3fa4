# Manrail

Manrail is a capacitor-less 1.2 V low-dropout regulator hard macro for the
switched core domain of a SKY130 microcontroller. It runs from VIN = 1.5 to
1.95 V over -40 to 85 C and serves 0.1 to 5 mA into the domain's own 200 pF, with
a power-down pin (EN), a wake-up clocked by the bench's 10 MHz CLK, and READY.
Its main figure is undershoot on a fast load step.

The core is a flipped voltage follower with a folded common-gate error stage.
MIM capacitors couple VOUT into the paths that charge and discharge the pass
gate, so the gate current rises only while VOUT moves (direct voltage-spike
detection, after "An Output-Capacitorless Low-Dropout Regulator With Direct
Voltage-Spike Detection", Section III). Two gain stages carry the
large-signal drive. Each is off at rest with its comparison node at a rail, follows
the slope of VOUT, and compares against a copy of the other direction's coupled
device, so its pull ends as soon as VOUT turns. A window drive from two replicas of
the sense transistor pulls the gate while VOUT is 50 to 70 mV or more off its
target, whatever its slope. The core is drawn with gdstk and signed off on its extracted
netlist. The design is described in
doc/architecture.rst.

```
 VIN ─┬──────────────────┬───────────────────────────────┬──────────────┐
      │          ┌───────┴───────┐  IFIX IUP IDN IC2   ┌──┴───────────┐ │
      │          │ manrail_bias  ├────────────────────►│ manrail_core ├─┴──► VOUT
      │          │ I0 from VOUT, │                     │ MP MC1 MC2   │  │
      │          │ start-up      ├──┐ IAMP             │ MC3, window  │◄─┘ VSNS
      │          └───────▲───────┘  ▼                  │ spike paths, │
      │                  │   ┌──────────────┐   VS3    │ gain stages, │
 VREF ┼──────────────────┼──►│ manrail_vset ├─────────►│ CM, MP sense,│
      │                  │   │ buffer       │◄─ FB     │ PD, release  │
      │           BIAS_EN│   └──────────────┘          └──────▲───────┘
 EN ──┼──►┌──────────────┴┐                                   │ CORE_EN HOLD START
 CLK ─┴──►│  manrail_seq  ├───────────────────────────────────┘
          └──────┬────────┘
                 └──► READY
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of main at
commit 9405156, with an empty HOME, taken from spec/table.md and spec/values.csv of
that run. It ended SIGNOFF OPEN for signoff/manrail.toml, whose only failing row
is undershoot_slow_hot (on the pending list), and SIGNOFF PASS for
signoff/manrail_core.toml, in 77.4 min. Its netlist is the circuit of commit
d596ce4, whose CI run (SIGNOFF PASS for both configurations, before the row
undershoot_slow_hot existed) gave the same figures apart from model_agreement
(2.29 mV) and drew the plots in doc/img. The
whole-circuit rows (signoff/manrail.toml) simulate the drawn core from its
extracted netlist (Magic, capacitance only), with the bias generator and the
control-voltage amplifier as schematics and the sequencer as kit standard cells;
signoff labels these rows "schematic" because those blocks are. The core's own
row (signoff/manrail_core.toml) is on the extracted core alone. Commit d596ce4
feeds the UP stage's reference diode MUXR with 3 I0 and makes MDBK three copies of
MUX (doc/architecture.rst, section "Gate drive"). The schematic column was not
rerun on it, apart from the ground current (run iq01_fix). Its amplifier rows
(vset_stability, line) come from the schematic of commit dc661b7 (runs fin_sch and
l9, doc/verification.rst, section "Control-voltage amplifier"), and the others
from run sch on the netlist of commit 285d507, with the Miller amplifier. The
model column is from the model bench of the CI run, fitted on the extracted core.

| Row | Limit | Extracted core, tt / slow / fast | Schematic, tt / slow / fast | Status |
|---|---|---|---|---|
| function_typical | at most 24 mV | 1.13 mV | 1.83 mV (Miller) | met |
| function | at most 24 mV | 1.13 / 1.01 / 1.58 mV | 1.83 / 1.27 / 2.14 mV (Miller) | met |
| undershoot (0.1 to 5 mA, 200 pF, load switch nfet_01v8 W 40 um L 0.15 um, 100 ns gate edges, 23 to 26 ns current edge) | at most 150 mV | 124.2 / 116.4 / 133.0 mV | 111.4 / 104.4 / 121.4 mV (Miller) | met at tt, slow and fast; missed at the slow process, 85 C, VIN 1.95 V (undershoot_slow_hot) |
| overshoot (5 to 0.1 mA, the same switch and edges) | at most 150 mV | 123.4 / 117.4 / 130.4 mV | 112.0 / 105.6 / 119.1 mV (Miller) | met |
| phase_margin | at least 45 deg | 69.0 deg worst (fast, 0.1 mA, 200 pF) | 73.0 deg (fast, 0.1 mA, 200 pF, Miller) | met |
| vout | 1.176 to 1.224 V | 1.1966 to 1.2021 V | 1.2009 to 1.2022 V (Miller) | met |
| wake_up | at most 10 us | 3.66 us (slow) | 4.21 us (slow, Miller) | met |
| ready_order | at least 0 us | 6.04 / 4.50 / 6.11 us | 4.24 / 3.94 / 5.07 us (Miller) | met |
| ground_current | at most 40 uA | 36.3 uA (tt) | 36.0 uA (tt, run iq01_fix) | met |
| shutdown_current | at most 5 uA | 0.92 uA (fast) | 0.90 uA (fast, Miller) | met |
| vset_stability | at least 45 deg | 78.5 / 83.0 / 74.4 deg | 78.6 / 83.3 / 74.3 deg | met |
| bias_startup | at least 0.5 | 0.735 / 0.712 / 0.673 | | met |
| release_mismatch (100 draws, tt) | at most 12 mV | 1.02 mV worst (draw 59), every draw regulates after the release | | met |
| undershoot_slow_hot (0.1 to 5 mA at ss, passives high, 85 C, VIN 1.95 V, 18 um leg for 5 mA, 0.5 ns steps, regulator without the sequencer) | at most 150 mV | 151.47 mV; the leg carries 5.04 mA (row undershoot_slow_hot_load, at least 5 mA, met) | | missed at the slow process, 85 C, VIN 1.95 V, by 1.5 mV; pending as undershoot_slow_hot |
| core_undershoot (core alone) | at most 150 mV | 123.2 / 106.0 / 142.4 mV | 111.3 / 94.1 / 131.7 mV | met |
| undershoot_model (model) | at most 150 mV | 120.9 / 104.4 / 137.0 mV | | met |
| model_agreement (model against the extracted core alone) | at most 20 mV | 2.24 mV at tt | | met |
| logic_bench, logic_reset, logic_route | 0 | 0, 0, 0 | | met |
| logic_setup, logic_hold | at least 0 ns | 19.48 ns, 0.142 ns | | met |
| undershoot_stretch | at most 80 mV | 133.0 mV (fast) | | missed (stretch) |
| recovery_stretch | at most 1 us | 1.84 / 1.83 / 0.27 us | 1.50 / 2.42 / 1.23 us (Miller) | missed (stretch) |
| nocap_undershoot, nocap_overshoot, nocap_recovery | reported | | 299.5 mV, 267.8 mV, 1.46 us (fast) | reported; the comparison copy is the schematic core less its coupling capacitors |
| vout_mismatch (16 seeds, tt) | at most 24 mV, reported | 18.8 mV (mean + 3 sigma of the magnitude), -12.8 to +12.7 mV on the dc bench, which never steps the load | -12.1 to +7.7 mV (run mm_l9) | reported |
| psrr_1khz, psrr_100khz, psrr_1mhz | reported | 38.4, 11.2, -0.02 dB worst (slow) | | reported |
| line_up, line_down | reported | 114.0 / 130.2 / 116.4 mV and 159.5 / 243.1 / 132.0 mV; back within 2% after 2.37 / 2.69 / 2.11 us and 2.29 / 3.357 / 1.88 us | 110.1 / 121.2 / 109.5 mV and 133.1 / 185.1 / 117.9 mV (run l9) | the falling step at slow misses the 3 us target by 357 ns; pending as line_step |

In the same run the loop crosses over at 0.46 / 0.40 / 0.52 MHz at 0.1 mA and
200 pF (tt / slow / fast). The undershoot and overshoot rows hold for the load
switch of the benches. A stiffer switch gives a faster current edge from the same
100 ns gate edge, and with it more undershoot. After each load step VOUT
crosses its settled value by more than 12 mV at most once. After the release VOUT
falls back to its level and then rises a second time, by 81 mV at tt, 98 mV at
slow and 9 mV at fast (read from the tran raw files of the same run), before it
settles. This is open in signoff/pending as
release_rebound. Before commit d596ce4 two of the 100 draws of release_mismatch
lost regulation after the release and climbed to 1.76 V (doc/failures.rst,
"Release under mismatch at tt").

The drawn core is 224.6 x 109.2 um (24,532 um2), with zero DRC errors in KLayout
and Magic and an LVS match. Open in signoff/pending with their figures: the line
step at slow, the release under mismatch at slow (two of 100 draws of the
release bench settle into a limit cycle at 1.40 to 1.48 V, run rel100_sf), the
undershoot at the slow process, 85 C, VIN 1.95 V (151.5 mV against 150 mV, row
undershoot_slow_hot), the crossing records (two undershoot margins within the
time step's error, and a recovery of 3.8 us after the release at the slow
process with VIN 1.95 V), the 20 pF release, the 10 us VIN ramp with EN low, and
the second rise after the release. The records outside CI are in
doc/verification.rst.

## Using it

Two commands on a fresh machine do the rest:

| Command | What it does |
|---|---|
| `make sim` | runs the whole-circuit wake-up and both load steps at typical, prints the figures, and writes build/plots/tran_tt.png |
| `make layout` | draws the core, build/gds/manrail_core.gds |
| `signoff extract signoff/manrail_core.toml manrail_core` | extracts the drawn core and matches it against its netlist, build/extracted/manrail_core.spice |
| `make test` | builds everything from source, runs the pytest cases of the measurement code and then `signoff run` on each configuration in signoff/ (manrail.toml, the whole regulator, and manrail_core.toml, the drawn core alone) |
| `make records-edges` | runs the load-edge, 20 pF and crossing records of doc/verification.rst on the extracted core into build/rec (about an hour at three cores) and redraws doc/img/sheet_edges.png |

`.ci/run` installs what the project uses and calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the
project's machines, with ngspice, Yosys, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is on the pending list in signoff/pending, which CI prints, and
SIGNOFF FAIL or ERROR fails CI.

| Path | Contents |
|---|---|
| spice/ | hand-written block netlists and the top level |
| layout/ | gdstk script of the drawn core and its picture script |
| dev/ | development configuration with the crossing corners, for `signoff sim` only |
| rtl/manrail_seq.sv | wake-up sequencer |
| benches/ | ngspice testbenches of the sign-off rows, and development benches in benches/dev |
| manrail/ | raw-file reader, measurements, gm/ID tables, sequencer netlister, plots, figure tables of run folders |
| tests/ | pytest cases of the measurement code, with inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design description, datasheet, review findings and design failures |

## Views

Generated views are written under build/ and are not committed, apart from the
datasheet's plots. Each is made by the command beside it, run from the
project's root.

| View | Where it is | How to make it |
|---|---|---|
| SPICE of the analog blocks and the top level | spice/manrail_core.spice, manrail_bias.spice, manrail_vset.spice, manrail.spice | hand-written |
| SPICE of the sequencer, kit standard cells | build/seq/manrail_seq.spice | `make seq` (Yosys on rtl/manrail_seq.sv) |
| GDS of the core | build/gds/manrail_core.gds | `make layout` (gdstk, layout/manrail_core.py) |
| Extracted netlist of the core | build/extracted/manrail_core.spice | `signoff extract signoff/manrail_core.toml manrail_core`, after `make layout` |
| Verilog-A model of the core | model/manrail.va | compiled with OpenVAF and fitted from block runs by the model bench, `signoff sim signoff/manrail.toml model --corner tt` |
| RTL of the sequencer | rtl/manrail_seq.sv | hand-written |
| Placed and routed sequencer, stock OpenROAD flow on sky130hd | build/flow/results/sky130hd/manrail_seq/base (6_final.odb, 6_final.gds), from flow/config.mk and flow/manrail_seq.sdc | `make flow` (flow/seq_flow.py, slow ss_n40C_1v40 and fast ff_n40C_1v95 Liberty) |
| Datasheet plots | doc/img | `make plots`, after `make test` |
| Load-edge plot of the datasheet | doc/img/sheet_edges.png | `make plot-edges`, after `make records-edges` |

## Operating conditions

EN must be low while VIN ramps, because nothing else resets the sequencer. VREF is
a gate input and must be driven at 1.2 V. VOUT must not be driven from outside.
