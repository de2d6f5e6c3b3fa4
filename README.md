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
Voltage-Spike Detection", Section III). Two class-B gain stages on the same
coupling carry the large-signal boost, and a window drive from two replicas of the
sense transistor pulls the gate while VOUT is more than about 50 mV off its target,
whatever its slope. The core is drawn with gdstk and signed off on its extracted
netlist. The design is described in
doc/architecture.rst.

```
 VIN ─┬──────────────────┬───────────────────────────────┬──────────────┐
      │          ┌───────┴───────┐  IFIX IUP IDN IC2   ┌──┴───────────┐ │
      │          │ manrail_bias  ├────────────────────►│ manrail_core ├─┴──► VOUT
      │          │ I0 from VOUT, │                     │ MP MC1 MC2   │  │
      │          │ start-up      ├──┐ IAMP             │ MC3, window  │◄─┘ VSNS
      │          └───────▲───────┘  ▼                  │ spike paths, │
      │                  │   ┌──────────────┐   VS3    │ class-B gain │
 VREF ┼──────────────────┼──►│ manrail_vset ├─────────►│ stages, CM,  │
      │                  │   │ buffer       │◄─ FB     │ boost, PD    │
      │           BIAS_EN│   └──────────────┘          └──────▲───────┘
 EN ──┼──►┌──────────────┴┐                                   │ CORE_EN HOLD START
 CLK ─┴──►│  manrail_seq  ├───────────────────────────────────┘
          └──────┬────────┘
                 └──► READY
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of main at
commit d500423 (2026-12-24), taken from spec/table.md of that run. Every figure is
from the schematic, with estimated wire loads and the sequencer as kit standard
cells. None is from an extracted layout or a model yet, because neither exists.
The last line of that run was SIGNOFF OPEN: every failing item is on the pending
list.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical | at most 24 mV | 3.34 mV | tt | schematic | met |
| function | at most 24 mV | 9.83 mV | fast | schematic | met |
| undershoot | at most 150 mV | 142.6 mV | slow | schematic | met |
| overshoot | at most 150 mV | 138.9 mV | fast | schematic | met |
| phase_margin | at least 45 deg | 101.5 deg | fast, 0.1 mA, 200 pF | schematic | met |
| vout | 1.176 to 1.224 V | 1.190 V | fast, 5 mA, 1.5 V | schematic | met |
| wake_up | at most 10 us | 4.62 us | slow | schematic | met |
| ready_order | at least 0 us | 1.92 us | tt | schematic | met |
| ground_current | at most 40 uA | 21.8 uA | tt | schematic | met |
| shutdown_current | at most 5 uA | 1.56 uA | fast | schematic | met |
| vset_stability | at least 45 deg | 73.9 deg | fast | schematic | met |
| bias_startup | at least 0.5 | 0.648 | fast | schematic | met |
| undershoot_model | at most 150 mV | none | | | not built, pending |
| model_agreement | at most 20 mV | none | | | not built, pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | none | | | not built, pending |
| logic_route, logic_setup, logic_hold | 0 violations, slack at least 0 ns | none | | | not built, pending |
| undershoot_stretch | at most 80 mV | 142.6 mV | slow | schematic | missed (stretch) |
| recovery_stretch | at most 1 us | 1.28 us | slow | schematic | missed (stretch) |
| nocap_undershoot | reported | 271.9 mV at tt (228.0 slow, 301.7 fast) | | schematic | reported |
| nocap_overshoot, nocap_recovery | reported | none | slow | | not measured: VOUT does not settle within the bench's windows without the coupling capacitors |
| vout_mismatch | at most 24 mV, reported | 19.5 mV | tt, 3 sigma of 16 samples of the magnitude | schematic | met (stretch) |

At typical the same run gives 127.3 mV of undershoot and 122.5 mV of overshoot,
103.2 degrees of phase margin at 0.1 mA and 200 pF, 21.8 uA of ground current at
0.1 mA (99.9 uA of load), and VOUT in band 6.23 us after EN (4.62 us at slow). The load-step current
edge is 27 ns (10 to 90%) at tt. The comparison copy has all four capacitors that couple
VSNS into the spike paths removed (CUP, CDN and the gain stages' CDG and CUG).

The transistor rows bind on the extracted core, which is not drawn yet. Open
items, with their reasons, are in signoff/pending.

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

## Operating conditions

EN must be low while VIN ramps, because nothing else resets the sequencer. VREF is
a gate input and must be driven at 1.2 V. VOUT must not be driven from outside.
