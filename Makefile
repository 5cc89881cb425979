PYTHON ?= python3
CONFIG := signoff/katro.toml

.PHONY: osc test pytest signoff crossings mismatch-ff split clean

osc:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict, and the verdict decides the exit
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# records kept in doc/, run by hand and never in CI
crossings:
	$(PYTHON) benches/crossings.py

mismatch-ff:
	$(PYTHON) benches/mismatch.py ff 30 doc/mismatch_ff.rst

# the split bench has no row, so only signoff sim runs it
split:
	signoff sim $(CONFIG) split --corner ss --samples 0

clean:
	rm -rf build .pytest_cache
