# floqtx: benches, tests and sign-off

SIGNOFF_CONFIG := signoff/floqtx.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all loop test tank tuning signoff plots clean

all: test signoff

# the main job: the closed loop on transistors at one corner
loop:
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

tank:
	signoff sim $(SIGNOFF_CONFIG) tank --corner $(CORNER)

bench-%:
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

test:
	python3 tests/run.py

signoff:
	signoff run $(SIGNOFF_CONFIG) -j $(JOBS)

# tuning curves at tt: every band at three control voltages
tuning:
	mkdir -p build
	signoff sim $(SIGNOFF_CONFIG) vco_start --corner tt --at band=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	  --at vt=0.35,0.57,0.79 -j $(JOBS) --out build/tuning | tee build/tuning.txt

# plots from make tuning and the loop bench of make signoff; needs matplotlib
LOCK_CSV ?= build/signoff/floqtx/spec/loop/tt/phase_error.csv
plots:
	python3 doc/plots.py --tuning build/tuning.txt --lock $(LOCK_CSV)

clean:
	rm -rf build
