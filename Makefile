# floqtx: benches, tests and sign-off

SIGNOFF_CONFIG := signoff/floqtx.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all loop loop-late freq-step test tank tuning signoff plots clean layout layout-plot flow

all: test signoff

# the drawn divide-by-2, from the kit's PCells, and its extracted netlist with the fingers merged, which
# the benches simulate
layout: build/layout/div2.gds build/extracted/div2_merged.spice

# the kit's PCell loader writes each preprocessed module to the temp folder under a fixed name and removes it,
# so two checkouts drawing at once lose each other's file; each checkout gives it a folder of its own
build/layout/div2.gds: layout/div2.py
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/div2.py $@

build/extracted/div2_merged.spice: build/layout/div2.gds layout/merge_fingers.py
	signoff extract signoff/div2.toml div2 -D div2_netlist= --out build/extract
	python3 layout/merge_fingers.py build/extracted/div2.spice $@

layout-plot: build/layout/div2.gds
	$(PYTHON_EXE) layout/plot.py build/layout/div2.gds doc/plots/div2_layout.png

# the main job: the closed loop on transistors at one corner
loop: layout
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

# the loop from a reference 50 ps behind the feedback, outside CI
loop-late: layout
	LOOP_START_ERROR_PS=-50 signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) -j 1 --out build/loop_late/$(CORNER)

# the loop from a 5 MHz frequency step with no phase error against the model from the same start, outside CI,
# through a copy of the configuration that holds the bench
freq-step: layout
	python3 benches/freq_step.py --config build/freq_step/config/floqtx.toml
	signoff sim build/freq_step/config/floqtx.toml freq_step --corner $(CORNER) -j 2 --out build/freq_step/$(CORNER)

tank: layout
	signoff sim $(SIGNOFF_CONFIG) tank --corner $(CORNER)

bench-%: layout
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

# the logic bench around the model and the reset test, without signoff
.PHONY: logic logic-ramp logic-synth
logic:
	python3 tb/run.py --out build/logic/bench

# temperature ramp on the model: lock on the -40 C table, move to the 125 C one, lock must hold
RAMP_CORNERS ?= tt slow fast
logic-ramp:
	mkdir -p build/logic
	python3 tb/ramp.py --out build/logic/ramp --corners $(RAMP_CORNERS) > build/logic/ramp.txt; \
	  status=$$?; cat build/logic/ramp.txt; exit $$status

# the ramp's tables in tb/tuning from the range bench at -40 and 125 C with a third control voltage.
# tables.py judges the bench's output, so a row that fails does not stop it. Each table is removed before its run,
# so a run that fails leaves none behind
.PHONY: ramp-tables
ramp-tables: layout
	mkdir -p build/ramp_tables tb/tuning
	for corner in $(RAMP_CORNERS); do for point in cold:-40 hot:125; do \
	  end=$${point%:*}; run="signoff sim $(SIGNOFF_CONFIG) vco --corner $$corner --at temp=$${point#*:} --at vtune_mid=0.6"; \
	  rm -f tb/tuning/$${corner}_$$end.txt; \
	  $$run -j 1 --out build/ramp_tables/$${corner}_$$end > build/ramp_tables/$${corner}_$$end.txt; \
	  python3 tb/tables.py --measured build/ramp_tables/$${corner}_$$end/spec/vco/*/command.log \
	    --tuning tb/tuning/$${corner}_$$end.txt --run "$$run (schematic QVCO, extracted divide-by-2)" || exit 1; \
	done; done

# the ramp and the divider's illegal start, kept as text in doc/records
.PHONY: records
records:
	mkdir -p doc/records build/logic
	{ echo "# made by make records: python3 tb/ramp.py --out build/logic/ramp --corners tt slow fast"; \
	  python3 tb/ramp.py --out build/logic/ramp --corners tt slow fast; } > doc/records/logic_ramp.txt
	{ echo "# made by make records: python3 tb/run.py --only illegal_start --out build/logic/illegal"; python3 tb/run.py --only illegal_start --out build/logic/illegal; } > doc/records/logic_illegal_start.txt

# synthesis of the logic, which must infer no latch
logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/*.sv --top floqtx_logic; synth -top floqtx_logic; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; stat"

# the pump's static phase error at the ends of the fine range, outside CI
.PHONY: pump-vout
pump-vout: layout
	PUMP_VOUT=0.35 signoff sim $(SIGNOFF_CONFIG) pump --corner $(CORNER) --samples 0 -j 1 --out build/pump_vout/$(CORNER)_0.35
	PUMP_VOUT=0.79 signoff sim $(SIGNOFF_CONFIG) pump --corner $(CORNER) --samples 0 -j 1 --out build/pump_vout/$(CORNER)_0.79

# every block's shortest bench once at the specification's crossings and at transistors against the opposite
# passive corner, outside CI, with doc/crossings.rst from the runs
# make -j2 crossings takes two runs at a time, and the range bench runs its bands on BENCH_WORKERS threads (2 unless
# set), so two range runs side by side take four cores
CROSSINGS := build/crossings
CROSSINGS_BENCHES := bias force lpf tank div2 iqbuf div16 div16_illegal divider_chain div2_fmax vco_start vco_start_lock pump iq vco
CROSSINGS_POINTS := slow_cold fast_hot ss_bcs_cold ff_wcs_hot
CROSSING_slow_cold := --corner slow --at temp=-40
CROSSING_fast_hot := --corner fast --at temp=125
CROSSING_VDD_fast_hot := --at vdd=1.14
# the mixed corners are corners of their own in a copy of the limits, so they take no --at
CROSSING_ss_bcs_cold := --corner ss_bcs
CROSSING_ff_wcs_hot := --corner ff_wcs
CROSSINGS_MIXED := ss_bcs_cold ff_wcs_hot
# vco_start_lock starts the QVCO at each process's lock band in place of the deck's band 7
CROSSING_BAND_slow_cold := 3
CROSSING_BAND_fast_hot := 12
CROSSINGS_RUNS := $(foreach point,$(CROSSINGS_POINTS),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS)/$(point)/$(bench).out))
BENCH_WORKERS ?= 2
export BENCH_WORKERS

# div2_fmax is the divide-by-2's own bench in signoff/div2.toml
crossing_toml = $(if $(filter div2_fmax,$(2)),div2.toml,floqtx.toml)
crossing_config = $(if $(filter $(CROSSINGS_MIXED),$(1)),$(CROSSINGS)/config/$(call crossing_toml,$(1),$(2)),signoff/$(call crossing_toml,$(1),$(2)))
crossing_bench = $(if $(filter div2_fmax,$(1)),div2,$(if $(filter vco_start_lock,$(1)),vco_start,$(1)))
# the filter and tank decks have no supply, and signoff refuses a vdd that a deck never uses
crossing_at = $(CROSSING_$(1)) $(if $(filter lpf tank,$(2)),,$(CROSSING_VDD_$(1)))
# the divider chain runs at its rows' points and at the QVCO's top there plus 5 %, and the lock band comes from
# the range bench where the crossing has no band of its own
crossing_sweep = $(if $(filter divider_chain,$(2)),--at fin=$$(python3 doc/crossings.py $(CROSSINGS)/$(1) --fin))$(if \
  $(filter vco_start_lock,$(2)),--at band=$(or $(CROSSING_BAND_$(1)),$$(python3 doc/crossings.py $(CROSSINGS)/$(1) --lock-band)))

.PHONY: crossings crossings-config pump-crossings divider-crossings
crossings: $(CROSSINGS_RUNS)
	python3 doc/crossings.py $(CROSSINGS) doc/crossings.rst

crossings-config: $(CROSSINGS)/config/floqtx.toml

$(CROSSINGS)/config/floqtx.toml: signoff/floqtx.toml signoff/floqtx.limits.toml signoff/div2.toml signoff/div2.limits.toml doc/crossings.py
	python3 doc/crossings.py $(CROSSINGS)/config --config signoff/floqtx.toml --config signoff/div2.toml

pump-crossings: $(CROSSINGS)/slow_cold/pump.out $(CROSSINGS)/fast_hot/pump.out

divider-crossings: $(foreach point,$(CROSSINGS_POINTS),$(foreach bench,div2 div2_fmax div16 div16_illegal divider_chain, \
  $(CROSSINGS)/$(point)/$(bench).out))

# the divider chain's top point and the lock band are read from the range bench of the same crossing
$(foreach point,$(CROSSINGS_POINTS),$(eval $(CROSSINGS)/$(point)/divider_chain.out: $(CROSSINGS)/$(point)/vco.out))
$(foreach point,ss_bcs_cold ff_wcs_hot,$(eval $(CROSSINGS)/$(point)/vco_start_lock.out: $(CROSSINGS)/$(point)/vco.out))

# a failed run must not stop the others, so its exit status goes to the end of its log for the table
$(CROSSINGS)/%.out: build/layout/div2.gds | $(CROSSINGS)/config/floqtx.toml
	rm -rf $(CROSSINGS)/$*
	mkdir -p $(@D)
	( start=$$(date +%s); signoff sim $(call crossing_config,$(*D),$(*F)) $(call crossing_bench,$(*F)) \
	  $(call crossing_at,$(*D),$(*F)) $(call crossing_sweep,$(*D),$(*F)) --samples 0 -j 1 --out $(CROSSINGS)/$*; \
	  status=$$?; echo "wall minutes $$(( ($$(date +%s) - start + 30) / 60 ))"; echo "exit status $$status" ) > $@ 2>&1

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
