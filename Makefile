PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/yarrow.toml
JOBS ?= $(shell nproc)

.PHONY: all deps tables cosim rtl-test unit-test test signoff blocks crossings plots clean

all: deps tables cosim
	signoff sim $(CONFIG) step --corner tt
	signoff sim $(CONFIG) dc --corner tt
	$(PYTHON) doc/plots/plot_step.py build/signoff/yarrow.sim.step/spec/step/tt/step.txt doc/plots/step.png

deps:
	@$(PYTHON) -c "import matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib pytest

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

# the booster bench needs a copy of the stage with its cascode gates cut from the booster outputs
build/blocks/pp_stage_open.spice: ip/pp_stage.spice
	mkdir -p build/blocks
	sed -e 's/^\.subckt pp_stage /.subckt pp_stage_open /' -e 's/^\.ends pp_stage$$/.ends pp_stage_open/' \
	  -e 's/^xncas_p sop vgp /xncas_p sop vgxp /' -e 's/^xncas_n son vgn /xncas_n son vgxn /' $< > $@
	grep -q vgxp $@ && grep -q vgxn $@

BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.spice)))

blocks: cosim build/blocks/pp_stage_open.spice
	for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks/blocks.toml $$bench --corner tt || exit 1; done

# every cell testbench at the three corners and the crossings, judged on the cells' own rows
crossings: cosim build/blocks/pp_stage_open.spice
	signoff run benches/blocks/blocks.toml -j $(JOBS) | tee build/crossings.log

clean:
	rm -rf build
