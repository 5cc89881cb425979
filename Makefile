PYTHON ?= python3
CONFIG := signoff/katro.toml
CONFIGS := signoff/katro.toml signoff/katro_core.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: osc layout wires wires-check model test pytest signoff sensitivity crossings brownout-sweep mismatch-ff mismatch-ss mismatch-ss-seed split model-records plots plots-transistor clean

osc: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0

# the script writes into build/layout, which is emptied first so that no stale cell survives
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/katro_core.tcl </dev/null
	test -f build/layout/katro_core.mag

# the core's wire loads from its extraction: wires rewrites the committed file after a
# layout change, wires-check writes the copy that signoff compares with it
wires: layout
	signoff extract signoff/katro_core.toml katro_core
	$(PYTHON) netlist/gen_katro_core_wires.py build/extracted/katro_core.spice netlist/katro_core_wires.spice

wires-check: layout
	signoff extract signoff/katro_core.toml katro_core
	mkdir -p build/wires
	$(PYTHON) netlist/gen_katro_core_wires.py build/extracted/katro_core.spice build/wires/katro_core_wires.spice

# the model bench compiles its own copy; this one fails early on a broken model
model:
	mkdir -p build/model
	openvaf model/katro.va -o build/model/katro.osdi

test: model pytest layout wires-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdicts, and any failed verdict decides the exit
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# outside ci: 134 macro runs at ss, two at a time, about 80 minutes
SENSITIVITY := build/signoff/sensitivity.sim
sensitivity:
	signoff sim benches/sensitivity.toml pelgrom --corner ss --samples 0
	signoff sim benches/sensitivity.toml sensitivity --corner ss --samples 0
	$(PYTHON) benches/sensitivity.py rank $(SENSITIVITY).pelgrom/spec/pelgrom/ss/pelgrom.json \
		$(SENSITIVITY).sensitivity/spec/sensitivity/ss/sensitivity.json

# records kept in doc/, run by hand and never in CI
crossings:
	$(PYTHON) benches/crossings.py

# 84 brown-out runs on the extracted core, three corners side by side with three runs each; the
# 1 ms dwells with the clock running through the dip take about 25 cpu-minutes a run
brownout-sweep: layout
	$(PYTHON) benches/brownout_sweep.py

mismatch-ff:
	$(PYTHON) benches/mismatch.py ff 30 doc/mismatch_ff.rst

# the ss draw of seed SEED, which ci never uses, and ci's own draw read back from a whole
# signoff run in this working tree
SEED ?= 7
mismatch-ss-seed:
	$(PYTHON) benches/mismatch.py ss 30 doc/mismatch_ss_seed$(SEED).rst --seed $(SEED)

mismatch-ss:
	$(PYTHON) benches/mismatch.py ss 30 doc/mismatch_ss.rst --taken-from build/signoff/katro --run "$(MISMATCH_RUN)"

# outside ci: the model bench at 1.8 v, 27 c at each corner, then the model at every
# code and the trim over 1000 model parts a corner, into doc/model_records.rst. the
# spreads come from the osc bench's mismatch samples of a whole signoff run.
MISMATCH_SAMPLES ?= build/signoff/katro/spec/osc
MISMATCH_RUN ?= make signoff in this working tree
model-records: layout model
	$(PYTHON) benches/model_records.py --samples $(MISMATCH_SAMPLES) --samples-run "$(MISMATCH_RUN)"

# the split bench has no row, so only signoff sim runs it
split:
	signoff sim $(CONFIG) split --corner ss --samples 0

# datasheet plots into doc/plots, outside ci. codes.png is drawn from the model's
# build/model/codes.csv, and plots fails on it while that file is missing
TRANSISTOR_PLOTS := waveform temperature supply_split layout
plots: layout
	$(PYTHON) -m benches.plots $(TRANSISTOR_PLOTS) codes

plots-transistor: layout
	$(PYTHON) -m benches.plots $(TRANSISTOR_PLOTS)

clean:
	rm -rf build .pytest_cache
