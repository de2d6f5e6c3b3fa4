PYTHON ?= python3
CONFIG := signoff/manrail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid seq nocap layout build sim plots flow test signoff clean records-edges plot-edges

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
CROSSINGS := x_slow_hot x_slow_hot_leg x_fast_cold x_fast_1v5 x_slow_1v95 x_ss_rclow x_ff_rchigh x_ff_rchigh_leg
RECORDS := t20 edges $(CROSSINGS)

.PHONY: $(addprefix rec-,$(RECORDS))

records-edges: build
	$(MAKE) -k -j $(REC_JOBS) $(addprefix rec-,$(RECORDS)); status=$$?; \
	$(PYTHON) -m manrail.records $(addprefix $(REC)/,$(RECORDS)) > $(REC)/records_edges.txt; \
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

clean:
	rm -rf build
