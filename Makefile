PYTHON ?= python3
CONFIG := signoff/manrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq nocap layout build sim plots flow test signoff clean records-edges plot-edges \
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
	$(PYTHON) -m manrail.plots tran build/signoff/manrail.sim.tran/spec/tran/tt/tran.raw build/plots/tran_tt.png

# datasheet plots from the raw files that `make test` leaves, and the layout picture
PLOT_SPEC ?= build/signoff/manrail/spec
PLOT_RUN ?= sign-off run of commit $(shell git rev-parse --short HEAD), extracted core
plots: layout
	klayout -zz -r layout/plot_core.py
	$(PYTHON) -m manrail.plots sheet --spec $(PLOT_SPEC) --out doc/img --run "$(PLOT_RUN)"

# Records outside CI on the extracted core: load edges, 20 pF, and the whole
# circuit and the core alone at the crossings. Every run has its own folder under
# build/rec and its log beside it. make -k lets the other runs finish when one fails.
REC := build/rec
REC_CONFIG := dev/manrail_dev.toml
REC_JOBS ?= 3
REC_NETLIST = $(shell git log -1 --format=%h -- spice/)
CROSSINGS := x_slow_hot x_slow_hot_leg x_slow_hot_1v95 x_fast_cold x_fast_1v5 x_slow_1v95 x_ss_rclow x_ff_rchigh x_ff_rchigh_leg
EDGE_RECORDS := t20 edges $(CROSSINGS)

.PHONY: $(addprefix rec-,$(EDGE_RECORDS))

records-edges: build
	$(MAKE) -k -j $(REC_JOBS) $(addprefix rec-,$(EDGE_RECORDS)); status=$$?; \
	$(PYTHON) -m manrail.runfigures $(addprefix $(REC)/,$(EDGE_RECORDS)) > $(REC)/records_edges.txt; \
	cat $(REC)/records_edges.txt; \
	$(MAKE) plot-edges || status=1; exit $$status

rec-edges: | $(REC)
	signoff sim $(REC_CONFIG) edges --corner tt,slow,fast --out $(REC)/edges -j 1 > $(REC)/edges.log 2>&1

rec-t20: | $(REC)
	signoff sim $(REC_CONFIG) check_tran_20p --corner tt,slow,fast --out $(REC)/t20 -j 1 > $(REC)/t20.log 2>&1

rec-x_slow_hot: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner slow --at temp=85 --out $(REC)/x_slow_hot -j 1 > $(REC)/x_slow_hot.log 2>&1

# The sign-off leg draws 4.4 mA at slow and 85 C and 4.6 mA at ff_rchigh, where legs of
# 17 and 18 um draw about 5.1 mA.
rec-x_slow_hot_leg: | $(REC)
	signoff sim $(REC_CONFIG) tran_leg core_step_leg --corner slow --at temp=85 --at leg_l=17 --out $(REC)/x_slow_hot_leg -j 1 > $(REC)/x_slow_hot_leg.log 2>&1

# slow at 85 C and 1.95 V, the crossing of the row undershoot_slow_hot, with the
# 18 um leg that carries 5 mA there
rec-x_slow_hot_1v95: | $(REC)
	signoff sim $(REC_CONFIG) tran_leg core_step_leg --corner slow --at temp=85 --at vdd=1.95 --at leg_l=18 --out $(REC)/x_slow_hot_1v95 -j 1 > $(REC)/x_slow_hot_1v95.log 2>&1

rec-x_fast_cold: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner fast --at temp=-40 --out $(REC)/x_fast_cold -j 1 > $(REC)/x_fast_cold.log 2>&1

rec-x_fast_1v5: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner fast --at vdd=1.5 --out $(REC)/x_fast_1v5 -j 1 > $(REC)/x_fast_1v5.log 2>&1

rec-x_slow_1v95: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner slow --at vdd=1.95 --out $(REC)/x_slow_1v95 -j 1 > $(REC)/x_slow_1v95.log 2>&1

rec-x_ss_rclow: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner ss_rclow --out $(REC)/x_ss_rclow -j 1 > $(REC)/x_ss_rclow.log 2>&1

rec-x_ff_rchigh: | $(REC)
	signoff sim $(REC_CONFIG) tran core_step --corner ff_rchigh --out $(REC)/x_ff_rchigh -j 1 > $(REC)/x_ff_rchigh.log 2>&1

rec-x_ff_rchigh_leg: | $(REC)
	signoff sim $(REC_CONFIG) tran_leg core_step_leg --corner ff_rchigh --at leg_l=18 --out $(REC)/x_ff_rchigh_leg -j 1 > $(REC)/x_ff_rchigh_leg.log 2>&1

$(REC):
	mkdir -p $@

# undershoot and overshoot against the load edge, from the edges record
plot-edges:
	$(PYTHON) -m manrail.plots edges $(REC)/edges --out doc/img/sheet_edges.png \
		--run "run edges, netlist of commit $(REC_NETLIST), extracted core"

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
