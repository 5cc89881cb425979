PYTHON ?= python3
CONFIG := signoff/katro.toml

.PHONY: osc test pytest signoff clean

osc:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict, and the verdict decides the exit
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build .pytest_cache
