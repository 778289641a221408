PYTHON ?= python3
CONFIG := signoff/priphase.toml
BENCHES := ac tune psrr thd noise power func stab dcgain spur
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim test pytest signoff pending headroom blocks plots datasheet clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the section at the typical corner, every bench, figures only
sim:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off'; done

# unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# least saturation margin over every device at ss_cold, 2, 10 and 50 uA, +-50 mV at the input
headroom:
	-signoff sim $(CONFIG) ac --corner ss_cold --at ibias=2u,10u,50u
	$(PYTHON) -m model.headroom build/signoff/priphase.sim.ac/spec/ac/ss_cold_ibias_* | tee build/headroom.txt

# block testbenches of the buffer and of the test block, every corner, plain ngspice
blocks:
	$(PYTHON) -m model.blocks benches/buffer_block.sp benches/test_block_block.sp

plots:
	$(PYTHON) -m model.plots

clean:
	rm -rf build

datasheet:
	$(PYTHON) -m model.datasheet
