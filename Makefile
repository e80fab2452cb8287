# floqtx: benches, tests and sign-off

SIGNOFF_CONFIG := signoff/floqtx.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all loop test tank signoff plots clean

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

# plots from the last signoff run's tables; needs matplotlib
plots:
	python3 doc/plots.py build/signoff/floqtx

clean:
	rm -rf build
