# ----------------------------------------------------------------------------------------------
# Makefile: build, simulate and sign off the Iguma LNA
# ----------------------------------------------------------------------------------------------
PYTHON     ?= python3
CONFIG     := signoff/iguma.toml
CORE       := signoff/iguma_core.toml
CROSSINGS  := crossings/iguma_crossings.toml
BENCHES    := sparam noise function enable kick loop
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# ---- crossings: each block's shortest bench beyond the five corners ------------------------------
CROSS_SPARAM := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_hot_low \
                ss_hot_le_long ss_hot_le_short ff_cold_le_long ff_cold_le_short
CROSS_ENABLE := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_hot_low

.PHONY: all install layout picture sim test pytest signoff crossings model datasheet sweeps clean

all: install layout sim

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- the drawn core ------------------------------------------------------------------------------
layout:
	mkdir -p build/gds
	$(KLAYOUT) layout/iguma_core.py

# picture of the drawn core for doc/
picture: layout
	$(KLAYOUT) layout/snapshot.py

# ---- every bench at tt, extracted core -----------------------------------------------------------
sim: layout
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0; done

# ---- the test command: tests, then the whole sign-off of each configuration ----------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CORE)
	signoff run $(CONFIG)

# ---- crossings, outside CI: values of every run in build/crossings/values.csv --------------------
crossings: layout
	@set -e; mkdir -p build/crossings; echo "bench,corner,row,value,unit" > build/crossings/values.csv; \
	for c in $(CROSS_SPARAM); do \
	    signoff sim $(CROSSINGS) sparam --corner $$c --samples 0; \
	    sed -n "2,\$$ s/^\([^,]*\),[^,]*,\([^,]*\),\([^,]*\),.*/sparam,$$c,\1,\2,\3/p" \
	        build/signoff/iguma_crossings.sim.sparam/spec/values.csv >> build/crossings/values.csv; \
	done; \
	for c in $(CROSS_ENABLE); do \
	    signoff sim $(CROSSINGS) enable --corner $$c --samples 0; \
	    sed -n "2,\$$ s/^\([^,]*\),[^,]*,\([^,]*\),\([^,]*\),.*/enable,$$c,\1,\2,\3/p" \
	        build/signoff/iguma_crossings.sim.enable/spec/values.csv >> build/crossings/values.csv; \
	done; \
	cat build/crossings/values.csv

# ---- parts not built yet; each stands in signoff/pending, and fails rather than passes empty -----
model datasheet sweeps:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
