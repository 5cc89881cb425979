PYTHON ?= python3
CONFIG := signoff/katro.toml

.PHONY: osc test pytest signoff sensitivity clean

osc:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict, and the verdict decides the exit
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# outside ci: 134 macro runs at ss, two at a time, about 80 minutes
SENSITIVITY := build/signoff/sensitivity.sim
sensitivity:
	signoff sim benches/sensitivity.toml pelgrom --corner ss --samples 0
	signoff sim benches/sensitivity.toml sensitivity --corner ss --samples 0
	$(PYTHON) benches/sensitivity.py rank $(SENSITIVITY).pelgrom/spec/pelgrom/ss/pelgrom.json \
		$(SENSITIVITY).sensitivity/spec/sensitivity/ss/sensitivity.json

clean:
	rm -rf build .pytest_cache
