PYTHON ?= python3
CONFIG := signoff/manrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq nocap layout build sim plots flow test signoff clean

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

# VIN ramps and the ground current at 5 mA, one run folder each in build/rec. Every
# run takes one core and a 1 ms ramp takes hours, so use make -k -j 2 records-ramps.
DEV_CONFIG := dev/manrail_dev.toml
SHORT_RECORDS := iq5_sch ramp100_low_slow ramp100_low_fast
LONG_RAMPS := $(foreach corner,tt slow fast,ramp1m_low_$(corner)_sch ramp1m_vin_$(corner)_sch)
.PHONY: records-ramps $(SHORT_RECORDS) $(LONG_RAMPS)

records-ramps: $(SHORT_RECORDS) $(LONG_RAMPS)

iq5_sch: seq layout
	signoff sim $(DEV_CONFIG) iq_split --corner tt --at iload=5m --schematic --out build/rec/$@ -j 1

ramp100_low_slow ramp100_low_fast: seq layout
	signoff sim $(DEV_CONFIG) vin_ramp --corner $(lastword $(subst _, ,$@)) --at ramp=100u --out build/rec/$@ -j 1

# the extracted core would take about four hours a run, so these use the schematic
$(LONG_RAMPS): seq layout
	signoff sim $(DEV_CONFIG) vin_ramp --corner $(word 3,$(subst _, ,$@)) --at ramp=1m \
		--at en_vin=$(if $(findstring _vin_,$@),1,0) --schematic --out build/rec/$@ -j 1

clean:
	rm -rf build
