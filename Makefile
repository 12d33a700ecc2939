CORNER ?= tt
VDD ?=
TEMP ?=
SEEDS ?= 40
JOBS ?= $(shell nproc)
SIGNOFF_CONFIG = signoff/scrivet.toml

AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all build gmid typ corners mc trim trim_rtl flow trim_netlist model datasheet core test check clean

all: build

# BUILD
build: build/trim/scrivet_trim_cosim.so build/gmid/nfet_tt_L0.15.csv build/layout/core4x4.gds

build/gmid/nfet_tt_L0.15.csv: gmid/gmid.py gmid/sweep.sp.in
	python3 gmid/gmid.py --corner tt --out build/gmid

build/trim/scrivet_trim_cosim.so: rtl/scrivet_clock_gate.sv rtl/scrivet_trim.sv rtl/scrivet_trim_cosim.sv
	rm -rf build/trim && mkdir -p build/trim
	cp rtl/scrivet_clock_gate.sv rtl/scrivet_trim.sv build/trim/
	# vlnggen names its library after the first argument that ends in .v
	cp rtl/scrivet_trim_cosim.sv build/trim/scrivet_trim_cosim.v
	cd build/trim && ngspice vlnggen -- +1800-2017ext+v --top-module scrivet_trim_cosim \
		scrivet_trim_cosim.v scrivet_clock_gate.sv scrivet_trim.sv > vlnggen.log 2>&1
	test -f $@ || (cat build/trim/vlnggen.log; exit 1)

gmid:
	python3 gmid/gmid.py --corner $(CORNER) --out build/gmid

# RUNS
typ: build
	signoff sim $(SIGNOFF_CONFIG) macro --corner tt --out build/signoff/typ

corners: build
	signoff sim $(SIGNOFF_CONFIG) macro --corner $(CORNER) $(AT) --out build/signoff/corners-$(CORNER)

mc: build
	signoff sim $(SIGNOFF_CONFIG) margins --samples $(SEEDS) -j $(JOBS) --out build/signoff/mc
	signoff sim $(SIGNOFF_CONFIG) comparator --corner ss_cold,sf_cold,fs_hot,ff_hot --samples $(SEEDS) -j $(JOBS) --out build/signoff/mc-comparator
	signoff sim $(SIGNOFF_CONFIG) fvf_loop --corner ss_cold --samples $(SEEDS) -j $(JOBS) --out build/signoff/mc-fvf_loop

trim: build
	signoff sim $(SIGNOFF_CONFIG) trim --corner $(CORNER) $(AT) --out build/signoff/trim

trim_rtl:
	python3 benches/trim_rtl.py

flow:
	python3 flow/trim_flow.py

# The macro simulates the routed logic from top/trim_routed.spice, which this writes from the flow's
# results; the trim_flow bench counts the lines in which a fresh flow run differs from it.
trim_netlist: flow
	python3 flow/trim_netlist.py

# MODEL AND DATASHEET
# The model is fitted at each corner's own supply and at 1.60 and 1.98 V at tt. The datasheet
# reads the last sign-off runs of both configurations, and RUN names them in its text.
model: build
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,ss_cold,sf_cold,fs_hot,ff_hot -j $(JOBS) --out build/signoff/model
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --at vdd=1.60,1.98 -j $(JOBS) --out build/signoff/model-supply
	python3 model/fit.py build/signoff/model/spec/model/*/model.json build/signoff/model-supply/spec/model/*/model.json \
		--out model/params.json --plots doc

datasheet:
	test -n "$(RUN)" || (echo "RUN must name the sign-off run, for example RUN='the CI run at abc1234'"; exit 1)
	python3 doc/gen/datasheet.py --label "$(RUN)"

# CORE LAYOUT
build/layout/core4x4.gds: layout/core4x4.py
	python3 layout/core4x4.py --out $@

core: build/layout/core4x4.gds
	signoff run signoff/core.toml -j $(JOBS)

# CHECKS
test:
	python3 -m pytest -q tests

check: build test
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)
	signoff run signoff/core.toml -j $(JOBS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
