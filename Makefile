PYTHON ?= python3
CONFIG := signoff/manrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq nocap layout build sim plots flow test signoff clean \
	records-mismatch records-mismatch-tran records-mismatch-dc records-mismatch-sheet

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
# A ramp's name gives its time, EN (low or tied to VIN), corner and the schematic.
DEV_CONFIG := dev/manrail_dev.toml
SHORT_RAMPS := ramp10_low_tt ramp10_vin_tt ramp10_low_slow ramp10_low_fast ramp100_low_slow ramp100_low_fast
LONG_RAMPS := $(foreach corner,tt slow fast,ramp1m_low_$(corner)_sch ramp1m_vin_$(corner)_sch)
.PHONY: records-ramps iq5_sch $(SHORT_RAMPS) $(LONG_RAMPS)

records-ramps: iq5_sch $(SHORT_RAMPS) $(LONG_RAMPS)

iq5_sch: seq layout
	signoff sim $(DEV_CONFIG) iq_split --corner tt --at iload=5m --schematic --out build/rec/$@ -j 1

ramp_words = $(subst _, ,$@)
ramp_time = $(patsubst ramp%,%,$(firstword $(ramp_words)))

# the extracted core would take about four hours for 1 ms, so those use the schematic
$(SHORT_RAMPS) $(LONG_RAMPS): seq layout
	signoff sim $(DEV_CONFIG) vin_ramp --corner $(word 3,$(ramp_words)) \
		--at ramp=$(if $(filter %m,$(ramp_time)),$(ramp_time),$(ramp_time)u) \
		--at en_vin=$(if $(filter vin,$(word 2,$(ramp_words))),1,0) \
		$(if $(filter sch,$(word 4,$(ramp_words))),--schematic) --out build/rec/$@ -j 1

# mismatch records on the extracted core, outside CI: the whole circuit at 8 seeds
# and the dc bench at 32 seeds, slow and fast (rows record_mismatch_* of the
# development configuration). Use make -k, so that a failed tran run still lets the
# dc run go. Each run folder gets its tables in records.rst.
RECORDS := build/rec
RECORD_JOBS ?= 3

records-mismatch: records-mismatch-tran records-mismatch-dc records-mismatch-sheet

records-mismatch-tran: seq nocap layout
	rm -rf $(RECORDS)/mm_tran8
	signoff sim $(DEV_CONFIG) mismatch_tran --corner slow,fast --out $(RECORDS)/mm_tran8 -j $(RECORD_JOBS)
	$(PYTHON) -m manrail.records mismatch $(RECORDS)/mm_tran8 --samples 8 > $(RECORDS)/mm_tran8/records.tmp
	mv $(RECORDS)/mm_tran8/records.tmp $(RECORDS)/mm_tran8/records.rst

records-mismatch-dc: seq nocap layout
	rm -rf $(RECORDS)/mm_dc32
	signoff sim $(DEV_CONFIG) mismatch_dc --corner slow,fast --out $(RECORDS)/mm_dc32 -j $(RECORD_JOBS)
	$(PYTHON) -m manrail.records mismatch $(RECORDS)/mm_dc32 --samples 32 > $(RECORDS)/mm_dc32/records.tmp
	mv $(RECORDS)/mm_dc32/records.tmp $(RECORDS)/mm_dc32/records.rst

# datasheet table of both runs; CI_MISMATCH names the spec/mismatch folder of a CI
# run for the tt column, CI_LABEL that run
CI_MISMATCH ?=
comma := ,
CI_LABEL ?= CI run
records-mismatch-sheet:
	$(PYTHON) -m manrail.records sheet $(if $(CI_MISMATCH),"$(CI_LABEL)=$(CI_MISMATCH)") \
		$(RECORDS)/mm_dc32 $(RECORDS)/mm_tran8 --samples $(if $(CI_MISMATCH),16$(comma))32,8 \
		> $(RECORDS)/mm_sheet.tmp
	mv $(RECORDS)/mm_sheet.tmp $(RECORDS)/mm_sheet.rst

clean:
	rm -rf build
