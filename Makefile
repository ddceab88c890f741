PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := $(wildcard rtl/*.sv)

.PHONY: all cosim sim test check pending outside clean

all: cosim

-include rtl/rtl.mk

cosim: build/cosim/hulda_cosim.vvp

build/cosim/hulda_cosim.vvp: tb/hulda_cosim.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tb/hulda_cosim.sv $(RTL)

sim: cosim
	signoff sim signoff/hulda.toml convert --corner tt

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: cosim test
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) -s pending; \
	exit $$status

OUTSIDE := benches/outside/outside.toml

outside: cosim
	signoff sim $(OUTSIDE) charge_residue --corner ss_cold --at temp=70
	for corner in tt ss_cold ff_hot; do signoff sim $(OUTSIDE) avdd_first --corner $$corner || exit 1; done
	signoff sim $(OUTSIDE) wake_clock_stopped --corner tt
	for corner in tt ss_cold ff_hot; do signoff sim $(OUTSIDE) dvdd_removal --corner $$corner || exit 1; done

clean:
	rm -rf build
