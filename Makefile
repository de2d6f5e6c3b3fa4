PYTHON ?= python3
CONFIG := signoff/manrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq nocap layout build sim plots flow test signoff clean records-ramps

all: build

gmid:
	$(PYTHON) -m manrail.gmid

seq: build/seq/manrail_seq.spice

build/seq/manrail_seq.spice: rtl/manrail_seq.sv manrail/seqnet.py
	$(PYTHON) -m manrail.seqnet

nocap: build/nocap/tran_nocap.sp

build/nocap/tran_nocap.sp: spice/manrail_core.spice spice/manrail.spice benches/tran.sp manrail/nocap.py
	$(PYTHON) -m manrail.nocap

layout: build/gds/manrail_core.gds

build/gds/manrail_core.gds: layout/manrail_core.py spice/manrail_core.spice
	$(PYTHON) layout/manrail_core.py

build: seq nocap gmid layout

# whole-circuit wake-up and load steps at typical, with a plot of VOUT
sim: seq nocap layout
	signoff sim $(CONFIG) tran --corner tt
	$(PYTHON) -m manrail.plot build/signoff/manrail.sim.tran/spec/tran/tt/tran.raw build/plots/tran_tt.png

# datasheet plots from the raw files that `make test` leaves, and the layout picture
PLOT_SPEC ?= build/signoff/manrail/spec
PLOT_RUN ?= sign-off run of commit $(shell git rev-parse --short HEAD), extracted core
plots: layout
	klayout -zz -r layout/plot_core.py
	$(PYTHON) -m manrail.plots --spec $(PLOT_SPEC) --out doc/img --run "$(PLOT_RUN)"

# stock OpenROAD flow on the sequencer, both corners
flow:
	$(PYTHON) flow/seq_flow.py --out build/flow

test: build
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# VIN ramps and the ground current at 5 mA, development records in build/rec
DEV_CONFIG := dev/manrail_dev.toml
RECORD_J ?= 2
RAMP_SIM = signoff sim $(DEV_CONFIG) vin_ramp -j $(RECORD_J)

records-ramps: seq layout
	signoff sim $(DEV_CONFIG) iq_split --corner tt --at iload=5m --schematic --out build/rec/iq5_sch -j 1
	$(RAMP_SIM) --corner slow,fast --at ramp=100u --out build/rec/ramp100_low
	$(RAMP_SIM) --corner tt --at ramp=1m --at en_vin=0,1 --schematic --out build/rec/ramp1m_tt_sch
	$(RAMP_SIM) --corner slow --at ramp=1m --at en_vin=0,1 --schematic --out build/rec/ramp1m_slow_sch
	$(RAMP_SIM) --corner fast --at ramp=1m --at en_vin=0,1 --schematic --out build/rec/ramp1m_fast_sch
	for run in iq5_sch ramp100_low ramp1m_tt_sch ramp1m_slow_sch ramp1m_fast_sch; do \
		echo "== $$run"; cat build/rec/$$run/spec/table.md; done

clean:
	rm -rf build
