PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/yarrow.toml
JOBS ?= $(shell nproc)

.PHONY: all deps tables cosim layout rtl-test unit-test test signoff blocks crossings cpu datasheet clean

all: deps tables cosim layout
	signoff sim $(CONFIG) step --corner tt
	signoff sim $(CONFIG) dc --corner tt
	$(PYTHON) doc/plots/plot_step.py build/signoff/yarrow.sim.step/spec/step/tt/step1.txt doc/plots/step.png
	$${PYTHON_EXE:-python3} doc/plots/plot_layout.py build/layout/pp_stage.gds doc/plots/pp_stage_layout.png

deps:
	@$(PYTHON) -c "import matplotlib, pytest, gdstk, numpy" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib pytest gdstk numpy

tables: build/gmid/.done

layout: build/layout/pp_stage.gds

build/layout/pp_stage.gds: layout/pp_stage.py ip/pp_stage.spice
	$(PYTHON) layout/pp_stage.py

build/gmid/.done: design/gmid.py design/gmid.spice
	$(PYTHON) design/gmid.py --jobs $(JOBS)
	touch $@

cosim: build/cosim/timing_cosim.vvp build/cosim/timing_settled.vvp

build/cosim/timing_cosim.vvp: rtl/timing_gen.sv benches/cosim/timing_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/cosim/timing_cosim.sv rtl/timing_gen.sv

# the same generator started inside count 8, for the benches that start settled
build/cosim/timing_settled.vvp: rtl/timing_gen.sv benches/cosim/timing_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -DSETTLED_START -o $@ benches/cosim/timing_cosim.sv rtl/timing_gen.sv

rtl-test:
	bash tests/rtl/run.sh

unit-test: tables
	$(PYTHON) -m pytest -q tests

test: deps tables cosim layout rtl-test unit-test signoff

signoff: tables cosim layout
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
	@mkdir -p build
	signoff run benches/blocks/blocks.toml -j $(JOBS) > build/crossings.log; status=$$?; cat build/crossings.log; exit $$status

# CPU time of each bench alone and eight side by side, from the decks of a finished sign-off run
cpu:
	@mkdir -p build
	$(PYTHON) benches/cpu.py > build/cpu.log; status=$$?; cat build/cpu.log; exit $$status

clean:
	rm -rf build

# recorded runs outside CI, results in doc/runs.rst
RUNS := benches/runs/runs.toml

.PHONY: runs readback-run convergence-run powerup-run settled-run cmrr-run

runs: readback-run convergence-run powerup-run settled-run

readback-run: cosim
	@mkdir -p build/runs
	signoff sim $(RUNS) readback --corner tt -j 1 --out build/runs/readback > build/runs/readback.log 2>&1; status=$$?; cat build/runs/readback.log; exit $$status

convergence-run: cosim
	@mkdir -p build/runs
	signoff sim $(RUNS) converge --corner tt,ss_cold,ff_hot -j 3 --out build/runs/converge > build/runs/converge.log 2>&1; status=$$?; cat build/runs/converge.log; exit $$status

powerup-run: cosim
	@mkdir -p build/runs
	signoff sim $(RUNS) powerup --corner ss_cold -j 1 --out build/runs/powerup > build/runs/powerup.log 2>&1; status=$$?; cat build/runs/powerup.log; exit $$status

# 1 ms from the settled start, nominal at tt and mismatch sample 12 at ss_cold
settled-run: cosim
	@mkdir -p build/runs
	signoff sim $(RUNS) settled settled12 -j 2 --out build/runs/settled > build/runs/settled.log 2>&1; status=$$?; cat build/runs/settled.log; exit $$status

# the lowest CMRR of the sign-off run of make test again, at the bench's and at a tight tolerance
cmrr-run: cosim layout
	@mkdir -p build/runs
	set -- $$($(PYTHON) benches/runs/runs.py worst-cmrr build/signoff/yarrow/spec/values.csv) && \
	  CMRR_SAMPLE=$$2 signoff sim benches/runs/cmrr.toml cmrr --corner $$1 -j 1 --out build/runs/cmrr > build/runs/cmrr.log 2>&1; \
	  status=$$?; cat build/runs/cmrr.log; exit $$status

# the timing generator's sign-off benches, each alone
.PHONY: logic flow

logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# records of the real-number model outside CI, results in doc/model.rst
MODEL_RECORDS := build/model
MODEL_PARAMS := $(MODEL_RECORDS)/bench/spec/model/tt/params/params.txt

.PHONY: model-records

model-records: deps cosim layout
	@mkdir -p $(MODEL_RECORDS)
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_RECORDS)/bench > $(MODEL_RECORDS)/bench.log 2>&1; status=$$?; cat $(MODEL_RECORDS)/bench.log; exit $$status
	for mode in converge transfer spectrum; do \
	  $(PYTHON) model/run.py $$mode --params $(MODEL_PARAMS) --out $(MODEL_RECORDS) > $(MODEL_RECORDS)/$$mode.log 2>&1; status=$$?; \
	  cat $(MODEL_RECORDS)/$$mode.log; [ $$status -eq 0 ] || exit $$status; \
	done
	$(PYTHON) doc/plots/plot_model.py $(MODEL_RECORDS) tt doc/plots

# the long noise record of the model at tt, 12 s with noise (about 25 minutes of CPU); the
# flicker processes start at 10 mHz, which the fit from 0.5 Hz still sees as 1/f within 1%
.PHONY: model-flicker

model-flicker: deps cosim layout
	@mkdir -p $(MODEL_RECORDS)
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_RECORDS)/bench > $(MODEL_RECORDS)/bench.log 2>&1; status=$$?; cat $(MODEL_RECORDS)/bench.log; exit $$status
	$(PYTHON) model/run.py flicker --params $(MODEL_PARAMS) --out $(MODEL_RECORDS)/flicker --flicker-low 0.01 \
	  > $(MODEL_RECORDS)/flicker.log 2>&1; status=$$?; cat $(MODEL_RECORDS)/flicker.log; exit $$status

# datasheet table and offset plot from a finished sign-off run (make test), named by RUN
RUN ?= the sign-off run of make test in this work tree

datasheet:
	$(PYTHON) doc/plots/plot_offset.py build/signoff/yarrow/spec/values.csv doc/plots/offset.png
	$(PYTHON) doc/datasheet/table.py --run "$(RUN)" --out doc/datasheet/figures.rst \
	  yarrow=build/signoff/yarrow/spec/table.md pp_stage=build/signoff/pp_stage/spec/table.md

# every gain at tt: phase margins, white noise and a 1 V output step, results in doc/runs.rst
GAIN_LIST := 10,20,50,100,200,500,1000

.PHONY: gains-run

gains-run: cosim layout
	@mkdir -p build/runs
	{ signoff sim $(CONFIG) stability --corner tt --at gain=$(GAIN_LIST) --at vdd=1.8 --at temp=27 -j 2 --out build/runs/gains_stability && \
	  signoff sim $(CONFIG) noise --corner tt --at gain=$(GAIN_LIST) --at vdd=1.8 --at temp=27 -j 2 --out build/runs/gains_noise && \
	  signoff sim benches/runs/gains.toml steps --corner tt -j 1 --out build/runs/gains_steps; } > build/runs/gains.log 2>&1; \
	  status=$$?; cat build/runs/gains.log; exit $$status
