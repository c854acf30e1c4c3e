# probalun build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# KLayout with the kit's PCells: the klayout Python module of PYTHON_EXE, else the klayout binary
PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_RUN = if [ -n "$(PYTHON_EXE)" ] && [ -x "$(PYTHON_EXE)" ]; then \
	  "$(PYTHON_EXE)" $(1); \
	elif command -v klayout >/dev/null; then \
	  klayout -zz -r $(1); \
	else \
	  echo "make: neither PYTHON_EXE nor klayout is available to run $(1)" >&2; exit 1; \
	fi

.PHONY: all signoff test pytest layout layout-plot model model-params model-prbs model-linearity stimulus sim margins servo-step null-probe crossings plots tester-figures tester-exit clean

all: signoff

# Run every sign-off configuration and stop on the first that fails
signoff: layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run the measurement tests, then every configuration, then print what is open
test: layout model pytest
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config (started $$(date +%T))"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Draw the RCG core, the output followers and the DC loop from the kit's PCells
DRAWN := rcg_core out_buffer dc_loop
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	@export LAYOUT_GDS=$@; $(call KLAYOUT_RUN,$<)

# Redraw the pictures of the drawn blocks in doc/
layout-plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot.py
	@export PLOT_GDS=$< PLOT_PNG=$@; $(call KLAYOUT_RUN,layout/plot.py)

# Compile the behavioural model
model: build/model/probalun.osdi

build/model/probalun.osdi: model/probalun.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Fit the model at one corner, then run its long records there, for example:
# make model-prbs CORNER=ss_cold. A row that misses still leaves the parameters, so only a
# bench that wrote none stops here; the last run's file is removed first, so it cannot stand in.
MODEL_PARAMS = build/signoff/probalun.sim.model/spec/model/$(CORNER)/model_params.json
model-params: layout model
	@rm -f $(MODEL_PARAMS)
	-signoff sim signoff/probalun.toml model --corner $(CORNER)
	@test -f $(MODEL_PARAMS) || { echo "make: the model bench wrote no $(MODEL_PARAMS)" >&2; exit 1; }

model-prbs: model-params
	$(PYTHON) measure/model.py prbs --params $(MODEL_PARAMS) --folder build/model/prbs_$(CORNER)

model-linearity: model-params
	$(PYTHON) measure/model.py linearity --params $(MODEL_PARAMS) --folder build/model/linearity_$(CORNER)

# Regenerate the PAM4 stimulus of the pam4 testbench
stimulus:
	$(PYTHON) measure/pam4.py prbs7 300 --out benches/pam4_prbs7.sym
	$(PYTHON) measure/pam4.py pwl --symbols benches/pam4_prbs7.sym --baud 1e9 --start 20e-9 \
	  --lead 20e-9 --low 0 --high 400e-6 --rise 100e-12 --name Iph --nodes "vdd in" \
	  --out benches/pam4_stimulus.sp

# Run one testbench at one corner, for example: make sim BENCH=ac CORNER=tt
BENCH ?= ac
CORNER ?= tt
sim:
	signoff sim signoff/probalun.toml $(BENCH) --corner $(CORNER)

# Print the headroom margins, which no row judges, at the three corners; the testbench reads
# named devices' vds and vdsat, which only the schematic keeps
margins:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/probalun.toml margins --corner $$corner --schematic; done

# Step 100 uA out of xn and back at the three corners, and print how the common-mode servo
# brings the common mode back (extracted core); no row judges it
servo-step: layout
	for corner in tt ss_cold ff_hot; do signoff sim signoff/probalun.toml servo_step --corner $$corner --samples 0 || exit 1; done

# Step the PMOS balun device's bias through the null of the second harmonic at one corner:
# tt, ss_cold, ff_hot, sf or fs, for example make null-probe CORNER=sf
null-probe:
	$(PYTHON) measure/null_probe.py run --corner $(CORNER)

# Run each block's shortest testbench at the crossing corners and write doc/crossings.md
crossings:
	$(PYTHON) measure/crossings.py

# Run the datasheet's testbenches and draw its curves into doc/; PLOTS_ARGS=--reuse redraws from
# the runs kept in build/plots. The three test-mode runs take about 15 minutes each.
PLOTS_ARGS ?=
plots: layout
	$(PYTHON) measure/plots.py $(PLOTS_ARGS)
# Run the test-mode jobs of the tester procedure, about 25 minutes on eight cores, and write
# doc/tester_figures.md; TESTER_JOBS picks some jobs, the report reads every job's log, and
# `measure/tester_figures.py plan` prints the schedule
TESTER_JOBS ?=
TESTER_CORES ?= 8
tester-figures: layout
	$(PYTHON) measure/tester_figures.py run --cores $(TESTER_CORES) $(TESTER_JOBS)
	$(PYTHON) measure/tester_figures.py report

# Run the recovery from test mode at the three corners at once, one ngspice thread each, into
# build/tester_exit/; EXIT_SCHEMATIC= runs it on the extracted core instead of the schematic
EXIT_SCHEMATIC ?= --schematic
EXIT_CONFIG = build/tester_exit/tester_exit.toml
EXIT_CORNERS = tt ss_cold ff_hot
EXIT_RECORDS = $(foreach stay,20 60 1000 6000,$$SIGNOFF_DIR/exit_$(stay).txt)
tester-exit: $(if $(EXIT_SCHEMATIC),,layout)
	@mkdir -p $(dir $(EXIT_CONFIG))
	@printf '%s\n' '# scratch configuration written by make tester-exit' 'include = "signoff/probalun.toml"' '' \
	  '[[bench]]' 'name = "tester_exit"' 'deck = "benches/tester_exit.sp"' \
	  'post = "python3 measure/recovery.py $(EXIT_RECORDS) --bands 1e-3,2e-3"' > $(EXIT_CONFIG)
	@echo "== commit $$(git rev-parse --short HEAD)"; git status --short cells benches signoff
	@pids=""; \
	for corner in $(EXIT_CORNERS); do \
	  echo "== signoff sim $(EXIT_CONFIG) tester_exit --corner $$corner $(EXIT_SCHEMATIC) -j 1"; \
	  signoff sim $(EXIT_CONFIG) tester_exit --corner $$corner $(EXIT_SCHEMATIC) -j 1 \
	    --out build/tester_exit/$$corner > build/tester_exit/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(EXIT_CORNERS); do cat build/tester_exit/$$corner.log; done; \
	exit $$status

clean:
	rm -rf build
