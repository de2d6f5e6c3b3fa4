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
coupling carry the large-signal boost. The design is described in
doc/architecture.rst.

```
 VIN ─┬──────────────────┬───────────────────────────────┬──────────────┐
      │          ┌───────┴───────┐  IFIX IUP IDN IC2   ┌──┴───────────┐ │
      │          │ manrail_bias  ├────────────────────►│ manrail_core ├─┴──► VOUT
      │          │ I0 from VOUT, │                     │ MP MC1 MC2   │  │
      │          │ start-up      ├──┐ IAMP             │ MC3, replica │◄─┘ VSNS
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

RESULTS_TABLE

## Using it

Two commands on a fresh machine do the rest:

| Command | What it does |
|---|---|
| `make sim` | runs the whole-circuit wake-up and both load steps at typical, prints the figures, and writes build/plots/tran_tt.png |
| `make test` | builds everything from source, runs the pytest cases of the measurement code and then `signoff run signoff/manrail.toml` |

`.ci/run` installs what the project uses and calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the
project's machines, with ngspice, Yosys and the sky130A PDK under `$PDK_ROOT`.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item is on the pending list in signoff/pending, which CI prints, and
SIGNOFF FAIL or ERROR fails CI.

| Path | Contents |
|---|---|
| spice/ | hand-written block netlists and the top level |
| rtl/manrail_seq.sv | wake-up sequencer |
| benches/ | ngspice testbenches of the sign-off rows, and development benches in benches/dev |
| manrail/ | raw-file reader, measurements, gm/ID tables, sequencer netlister, plots |
| tests/ | pytest cases of the measurement code, with inputs in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design description, datasheet, review findings and design failures |

## Operating conditions

EN must be low while VIN ramps, because nothing else resets the sequencer. VREF is
a gate input and must be driven at 1.2 V. VOUT must not be driven from outside.
