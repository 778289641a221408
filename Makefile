PYTHON ?= python3
CONFIG := signoff/priphase.toml
BENCHES := ac tune psrr thd noise power func stab dcgain spur
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# klayout.db lives in the EDA tools' Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),$(PYTHON))

.PHONY: setup sim test pytest signoff pending layout layout-png schematic-run typical-parameters blocks thd-split supply-split halves mismatch curves plots datasheet clean records records-thd records-spur records-mismatch

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the section at the typical corner, every bench, figures only
# a missed row does not stop it, a bench that prints no figure does
sim: layout
	@status=0; for bench in $(BENCHES); do \
	  out=$$(signoff sim $(CONFIG) $$bench --corner tt --samples 0 2>&1 | grep -v '^Not a sign-off'); \
	  echo "$$out"; \
	  echo "$$out" | grep -Eq "^$$bench tt[^:]*: [a-z_0-9]+=" || { echo "sim: bench $$bench printed no figure"; status=1; }; \
	done; exit $$status

# unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

# drawn blocks into build/gds
layout:
	$(LAYOUT_PYTHON) layout/core.py build/gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/picture.py doc/layout_core.png build/gds/conveyor.gds build/gds/transconductor.gds build/gds/bias_mirror.gds build/gds/section_cap.gds

# the section with the drawn blocks from their cell files and estimated loads, in a copy
schematic-run: layout
	$(PYTHON) -m model.schematic_copy build/schematic
	cd build/schematic && signoff run signoff/priphase.toml

# block testbenches, every corner and crossing, plain ngspice
blocks:
	$(PYTHON) -m model.blocks benches/buffer_block.sp benches/test_block_block.sp benches/conveyor_block.sp benches/transconductor_block.sp

THD_SPLIT := build/thd_split/thd_split.toml

# distortion split by ideal stand-ins, extracted core and schematic, tt, ss_cold and ff_cold
thd-split: layout
	@mkdir -p build/thd_split
	@printf '%s\n' 'include = "signoff/priphase.toml"' '[[bench]]' 'name = "thd_split"' 'deck = "benches/thd_split.sp"' 'post = "python3 -m model.thd_split"' > $(THD_SPLIT)
	@for corner in tt ss_cold ff_cold; do \
	  for netlist in extracted schematic; do \
	    flag=; if [ $$netlist = schematic ]; then flag=--schematic; fi; \
	    rm -rf build/thd_split/$${netlist}_$$corner; \
	    signoff sim -j 1 $$flag --out build/thd_split/$${netlist}_$$corner $(THD_SPLIT) thd_split --corner $$corner --samples 0 || exit 1; \
	    cat build/thd_split/$${netlist}_$$corner/spec/thd_split/$$corner/post.log; \
	  done; \
	done

# supply-path split of the 1 MHz ripple at NO and OUT, schematic cells, every corner at 2, 20 and 50 uA
supply-split:
	$(PYTHON) -m model.supply_split run

HALVES_CORNERS ?= tt ss_cold ff_cold

# each half of the x port into z, and the z current and fold in a 1 MHz transient, schematic
# The probe copy of the conveyor adds a source across each half and a meter in its drain, and
# benches/conveyor_halves.sp includes it from build/halves.
halves:
	@mkdir -p build/halves
	@sed -e 's/^\.subckt conveyor /.subckt conveyor_probe /' -e '/^\.ends/d' \
	  -e 's/^\(xmu[0-9]*\) fold /\1 foldu /' -e 's/^\(xmn[0-9]*\) mn /\1 mnm /' cells/conveyor.spice > build/halves/conveyor_probe.spice
	@printf '%s\n' 'vmeas_u fold foldu 0' 'vmeas_n mn mnm 0' 'iinj_u fold x dc 0 ac {inj_u}' 'iinj_n mn s dc 0 ac {inj_n}' '.ends' >> build/halves/conveyor_probe.spice
	@printf '%s\n' 'include = "signoff/priphase.toml"' '[[bench]]' 'name = "conveyor_halves"' 'deck = "benches/conveyor_halves.sp"' > build/halves/halves.toml
	@for corner in $(HALVES_CORNERS); do \
	  rm -rf build/halves/$$corner; \
	  signoff sim -j 1 --schematic --out build/halves/$$corner build/halves/halves.toml conveyor_halves --corner $$corner --samples 0 || exit 1; \
	done

# threshold-mismatch budget of the dc gain, schematic at tt and 20 uA, plain ngspice
mismatch:
	$(PYTHON) -m model.mismatch

CURVES := build/curves
CURVE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
# bench, bias currents, the file its deck writes
CURVE_RUNS := ac:20u:ac.txt tune:2u,3u,5u,7u,10u,15u,20u,30u,40u,50u:tune.txt psrr:2u,20u,50u:psrr.txt noise:20u:noise.txt

# datasheet curves, drawn blocks extracted, every corner
# signoff sim exits non-zero when a bias that no row judges misses a limit, so every run's data file is checked instead
curves:
	@mkdir -p $(CURVES)
	@for run in $(CURVE_RUNS); do \
	  bench=$${run%%:*}; rest=$${run#*:}; biases=$${rest%%:*}; file=$${rest#*:}; \
	  for corner in $(CURVE_CORNERS); do \
	    out=$(CURVES)/$${bench}_$$corner; \
	    echo "signoff sim $(CONFIG) $$bench --corner $$corner --at ibias=$$biases --samples 0 --out $$out -j 2"; \
	    signoff sim $(CONFIG) $$bench --corner $$corner --at ibias=$$biases --samples 0 --out $$out -j 2 > $$out.log 2>&1; \
	    for bias in $$(echo $$biases | tr , ' '); do \
	      data=$$out/spec/$$bench/$${corner}_ibias_$$bias/$$file; \
	      test -s $$data || { echo "curves: $$data is missing, see $$out.log"; exit 1; }; \
	    done; \
	  done; \
	done

# datasheet plots from the curves
plots:
	$(PYTHON) -m model.plots

# the tt parameters that a tester without corner knowledge predicts from, stored for the model bench
typical-parameters: layout
	@mkdir -p build/typical
	@printf '%s\n' 'include = "signoff/priphase.toml"' '[[bench]]' 'name = "model_store"' 'cell = ["bias_mirror", "conveyor", "transconductor", "buffer", "test_block", "section_cap"]' 'command = "python3 -m model.bench --store model/typical_parameters.json"' > build/typical/typical.toml
	rm -rf build/typical/out
	signoff sim -j 1 --out build/typical/out build/typical/typical.toml model_store --corner tt --samples 0

clean:
	rm -rf build

datasheet:
	$(PYTHON) -m model.datasheet

# long records outside CI, whole section with the drawn blocks extracted, written to doc/records.rst
# make -j 2 records runs two targets at once, each signoff sim on RECORDS_JOBS cores
RECORDS_JOBS ?= 1

records: records-thd records-spur records-mismatch
	$(PYTHON) -m model.records page

records-thd: layout
	$(PYTHON) -m model.records thd -j $(RECORDS_JOBS)

records-spur: layout
	$(PYTHON) -m model.records spur -j $(RECORDS_JOBS)

records-mismatch: layout
	$(PYTHON) -m model.records mismatch -j $(RECORDS_JOBS)
