PYTHON ?= python3
CONFIG := signoff/manrail.toml

.PHONY: all gmid seq nocap build sim test signoff clean

all: build

gmid:
	$(PYTHON) -m manrail.gmid

seq: build/seq/manrail_seq.spice

build/seq/manrail_seq.spice: rtl/manrail_seq.sv manrail/seqnet.py
	$(PYTHON) -m manrail.seqnet

nocap: build/nocap/tran_nocap.sp

build/nocap/tran_nocap.sp: spice/manrail_core.spice spice/manrail.spice benches/tran.sp manrail/nocap.py
	$(PYTHON) -m manrail.nocap

build: seq nocap gmid

# whole-circuit wake-up and load steps at typical, with a plot of VOUT
sim: seq nocap
	signoff sim $(CONFIG) tran --corner tt
	$(PYTHON) -m manrail.plot build/signoff/manrail.sim.tran/spec/tran/tt/tran.raw build/plots/tran_tt.png

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
