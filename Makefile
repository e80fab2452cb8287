# floqtx: benches, tests and sign-off

SIGNOFF_CONFIG := signoff/floqtx.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all loop test tank tuning signoff plots clean layout layout-plot flow

all: test signoff

# the drawn divide-by-2, from the kit's PCells
layout: build/layout/div2.gds

build/layout/div2.gds: layout/div2.py
	$(PYTHON_EXE) layout/div2.py $@

layout-plot: build/layout/div2.gds
	$(PYTHON_EXE) layout/plot.py build/layout/div2.gds doc/plots/div2_layout.png

# the main job: the closed loop on transistors at one corner
loop: layout
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

tank: layout
	signoff sim $(SIGNOFF_CONFIG) tank --corner $(CORNER)

bench-%: layout
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

# the logic bench around the model and the reset test, without signoff
.PHONY: logic logic-ramp logic-synth
logic:
	python3 tb/run.py --out build/logic/bench

# temperature ramp on the model: lock on the cold table, move to the hot one, lock must hold
logic-ramp:
	python3 tb/ramp.py --out build/logic/ramp | tee build/logic/ramp.txt

# synthesis of the logic, which must infer no latch
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv --top floqtx_logic; synth -top floqtx_logic; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"

# the pump bench once at the specification's crossings, outside CI
.PHONY: pump-crossings
pump-crossings: layout
	signoff sim $(SIGNOFF_CONFIG) pump --corner slow --at temp=-40 --samples 0 -j 1 --out build/pump_crossings/slow_cold
	signoff sim $(SIGNOFF_CONFIG) pump --corner fast --at temp=125 --at vdd=1.14 --samples 0 -j 1 --out build/pump_crossings/fast_hot

# the divider benches once at the specification's crossings, outside CI
.PHONY: divider-crossings
divider-crossings: layout
	signoff sim $(SIGNOFF_CONFIG) div16 --corner slow --at temp=-40 -j 1 --out build/divider_crossings/div16_slow_cold
	signoff sim $(SIGNOFF_CONFIG) div16 --corner fast --at temp=125 --at vdd=1.14 -j 1 --out build/divider_crossings/div16_fast_hot
	signoff sim $(SIGNOFF_CONFIG) divider_chain --corner slow --at temp=-40 --at fin=5.5g,7.2g -j 1 --out build/divider_crossings/chain_slow_cold
	signoff sim $(SIGNOFF_CONFIG) divider_chain --corner fast --at temp=125 --at vdd=1.14 --at fin=5.5g,7.2g,7.6g -j 1 --out build/divider_crossings/chain_fast_hot

test:
	python3 tests/run.py

signoff: layout
	signoff run signoff/div2.toml -j $(JOBS)
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

# tuning curves at tt: every band at three control voltages
tuning: layout
	mkdir -p build
	signoff sim $(SIGNOFF_CONFIG) vco_start --corner tt --at band=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	  --at vt=0.35,0.57,0.79 -j $(JOBS) --out build/tuning | tee build/tuning.txt

# plots from make tuning and the vco and loop benches of make signoff; needs matplotlib
LOCK_RUN ?= build/signoff/floqtx/spec/loop/tt
VCO_RUNS ?= build/signoff/floqtx/spec/vco
BLOCKS_RUNS ?= build/signoff/floqtx/spec/blocks
plots:
	python3 doc/plots.py --tuning build/tuning.txt --lock $(LOCK_RUN) --ranges $(VCO_RUNS) \
	  --phase-noise $(BLOCKS_RUNS)/tt/phase_noise.csv $(BLOCKS_RUNS)/slow/phase_noise.csv $(BLOCKS_RUNS)/fast/phase_noise.csv

# the logic through the kit's stock OpenROAD flow on two cores, in build/flow
flow:
	python3 benches/flow.py

clean:
	rm -rf build
