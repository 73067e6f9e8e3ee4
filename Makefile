PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/yarrow.toml
JOBS ?= $(shell nproc)

.PHONY: all tables cosim rtl-test unit-test test signoff blocks plots clean

all: tables cosim
	signoff sim $(CONFIG) step --corner tt
	signoff sim $(CONFIG) dc --corner tt
	$(PYTHON) doc/plots/plot_step.py build/signoff/yarrow.sim.step/spec/step/tt/step.txt doc/plots/step.png

tables: build/gmid/.done

build/gmid/.done: design/gmid.py design/gmid.spice
	$(PYTHON) design/gmid.py --jobs $(JOBS)
	touch $@

cosim: build/cosim/timing_cosim.vvp

build/cosim/timing_cosim.vvp: rtl/timing_gen.sv benches/cosim/timing_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/cosim/timing_cosim.sv rtl/timing_gen.sv

rtl-test:
	bash tests/rtl/run.sh

unit-test: tables
	$(PYTHON) -m pytest -q tests

test: tables cosim rtl-test unit-test signoff

signoff: tables cosim
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# cell testbenches run from a scratch folder, since some write files where they run
blocks: tables cosim
	mkdir -p build/blocks
	cp benches/blocks/.spiceinit build/blocks/
	cd build/blocks && for deck in ../../benches/blocks/*.spice; do ngspice -b $$deck > $$(basename $$deck .spice).log 2>&1 || exit 1; done

clean:
	rm -rf build
