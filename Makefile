# probalun build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test pytest stimulus sim margins crossings clean

all: signoff

# Run every sign-off configuration and stop on the first that fails
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run the measurement tests, then every configuration, then print what is open
test: pytest
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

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

# Print the headroom margins, which no row judges, at the three corners
margins:
	for corner in tt ss_cold ff_hot; do signoff sim signoff/probalun.toml margins --corner $$corner; done

# Run each block's shortest testbench at the crossing corners and write doc/crossings.md
crossings:
	$(PYTHON) measure/crossings.py

clean:
	rm -rf build
