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
commit abb57d6, taken from spec/table.md and spec/values.csv of that run. The
whole-circuit rows (signoff/manrail.toml) simulate the drawn core from its
extracted netlist (Magic, capacitance only), with the bias generator and the
amplifier as schematics and the sequencer as kit standard cells; signoff labels
these rows "schematic" because those blocks are. The core's own row
(signoff/manrail_core.toml) is on the extracted core alone. The schematic column
is from the schematic runs of the same netlist at commit d045576
(doc/verification.rst); the layout has changed since, the netlist has not. The
model column comes from the model bench of the same run, fitted on the extracted
core. The run ended SIGNOFF OPEN for manrail.toml and SIGNOFF PASS for
manrail_core.toml, in 28.3 min.

| Row | Limit | Worst, extracted core | Where | Worst, schematic | Status |
|---|---|---|---|---|---|
| function_typical | at most 24 mV | 4.65 mV | tt | 4.8 mV | met |
| function | at most 24 mV | 4.90 mV | fast | 5.6 mV | met |
| undershoot | at most 150 mV | 149.8 mV (tt 136.4, fast 134.4) | slow | 141.8 mV | met |
| overshoot | at most 150 mV | 154.4 mV (tt 136.8, slow 132.0) | fast | 139.8 mV | missed on the extracted core, pending |
| phase_margin | at least 45 deg | 98.4 deg | fast, 0.1 mA, 200 pF | 97.8 deg | met |
| vout | 1.176 to 1.224 V | 1.2005 to 1.2052 V | all | 1.2011 to 1.2055 V (runs f_dc_tt, f_dc_slow, f_dc_fast) | met |
| wake_up | at most 10 us | 6.67 us | slow | 6.44 us | met |
| ready_order | at least 0 us | 1.49 us | slow | 1.71 us | met |
| ground_current | at most 40 uA | 32.1 uA | tt | 31.0 uA | met |
| shutdown_current | at most 5 uA | 1.57 uA | fast | 1.57 uA | met |
| vset_stability | at least 45 deg | 102.4 deg | fast | | met |
| bias_startup | at least 0.5 | 0.673 | fast | | met |
| core_undershoot (core alone) | at most 150 mV | 145.2 mV (tt 136.0) | slow | | met |
| undershoot_model (model) | at most 150 mV | 147.7 mV (tt 129.2, fast 135.6) | slow | | met |
| model_agreement (model against the extracted core) | at most 20 mV | 6.8 mV (model 129.2, core 136.0) | tt | | met |
| logic_bench, logic_reset, logic_route | 0 | 0, 0, 0 | | | met |
| logic_setup, logic_hold | at least 0 ns | 19.48 ns, 0.142 ns | worst of ss_n40C_1v40 and ff_n40C_1v95 | | met |
| undershoot_stretch | at most 80 mV | 149.8 mV | slow | | missed (stretch) |
| recovery_stretch | at most 1 us | 2.35 us | fast | 2.26 us | missed (stretch) |
| nocap_undershoot, nocap_overshoot, nocap_recovery | reported | | fast | 299.1 mV, 272.9 mV, 1.86 us | reported; the comparison copy is the schematic core less its coupling capacitors |
| vout_mismatch | at most 24 mV, reported | none | tt | | sample 14 of 16 does not settle, pending |
| psrr_1khz, psrr_100khz, psrr_1mhz | reported | 38.3, 3.2, 0.30 dB | slow | | reported |
| line_up, line_down | reported | 244.2, 267.7 mV at tt; 189.8, 205.9 mV at fast | | 279.0 mV, 337 mV at slow | no value at slow (VOUT not back by the end of the run; 279.2 and 350.9 mV from run line), pending as line_step |

The drawn core is 158.4 x 199.7 um (31,623 um2), with zero DRC errors in KLayout
and Magic and an LVS match. The 1 us line step, the slow load edges, the mismatch
seeds and the 20 pF wake-up are recorded in doc/verification.rst and are open in
signoff/pending with their figures.

## Using it

Two commands on a fresh machine do the rest:

| Command | What it does |
|---|---|
| `make sim` | runs the whole-circuit wake-up and both load steps at typical, prints the figures, and writes build/plots/tran_tt.png |
| `make layout` | draws the core, build/gds/manrail_core.gds |
| `signoff extract signoff/manrail_core.toml manrail_core` | extracts the drawn core and matches it against its netlist, build/extracted/manrail_core.spice |
| `make test` | builds everything from source, runs the pytest cases of the measurement code and then `signoff run` on each configuration in signoff/ (manrail.toml, the whole regulator, and manrail_core.toml, the drawn core alone) |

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
| manrail/ | raw-file reader, measurements, gm/ID tables, sequencer netlister, plots |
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

## Operating conditions

EN must be low while VIN ramps, because nothing else resets the sequencer. VREF is
a gate input and must be driven at 1.2 V. VOUT must not be driven from outside.
