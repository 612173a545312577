# Iguma, 5.15-5.85 GHz LNA on IHP SG13G2.
#   make          install what the project imports, run every bench at the typical corner, print the table
#   make test     the measurement code's tests, then the whole sign-off (every corner, mismatch, faults)
PYTHON  ?= python3
CONFIG  := signoff/iguma.toml
BENCHES := sparam noise function enable kick loop

.PHONY: all install sim test pytest signoff layout model datasheet sweeps clean

all: install sim

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# One run a bench at tt, no mismatch samples; each leaves its table in build/signoff/iguma.sim.BENCH/spec.
sim:
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0; done
	@for b in $(BENCHES); do echo; echo "## $$b at tt"; cat build/signoff/iguma.sim.$$b/spec/table.md; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Parts not built yet; each stands in signoff/pending. They fail rather than pass empty.
layout model datasheet sweeps:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
