# ----------------------------------------------------------------------------------------------
# Makefile: build, simulate and sign off the Iguma LNA
# ----------------------------------------------------------------------------------------------
PYTHON     ?= python3
CONFIG     := signoff/iguma.toml
CORE       := signoff/iguma_core.toml
PADS       := signoff/iguma_pad.toml
CLAMP      := signoff/iguma_clamp.toml
CROSSINGS  := crossings/iguma_crossings.toml
SWEEPS     := sweeps/iguma_sweeps.toml
BENCHES    := sparam noise function enable powerup kick loop model \
              sparam_bypass noise_bypass twotone_bypass step
JOBS       ?= $(shell nproc)
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names, so two
# checkouts drawing at once (signoff's fault copies) would remove each other's files.
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp klayout -zz -r

# ---- crossings: each block's shortest bench beyond the five corners ------------------------------
CROSS_SPARAM := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_hot_low \
                ss_hot_le_long ss_hot_le_short ff_cold_le_long ff_cold_le_short
CROSS_ENABLE := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_hot_low

.PHONY: all install layout lef picture model sim test pytest signoff crossings datasheet sweeps esd clean

all: install layout model sim

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- the drawn core, pads and rail clamp, the pads' own netlists ---------------------------------
layout:
	mkdir -p build/gds build/tmp
	$(KLAYOUT) layout/iguma_core.py
	$(KLAYOUT) layout/iguma_pad.py
	$(PYTHON) layout/pad_netlist.py iguma_pad iguma_pad_in
	$(KLAYOUT) layout/iguma_clamp.py

# picture of the drawn core for doc/
picture: layout
	$(KLAYOUT) layout/snapshot.py

# ---- LEF abstracts of the drawn cells ------------------------------------------------------------
lef: layout
	mkdir -p build/lef
	$(PYTHON) layout/lef.py build/gds/iguma_core.gds iguma_core build/lef/iguma_core.lef
	$(PYTHON) layout/lef.py build/gds/iguma_pad.gds iguma_pad build/lef/iguma_pad.lef
	$(PYTHON) layout/lef.py build/gds/iguma_pad_in.gds iguma_pad_in build/lef/iguma_pad_in.lef
	$(PYTHON) layout/lef.py build/gds/iguma_clamp.gds iguma_clamp build/lef/iguma_clamp.lef

# ---- the Verilog-A stage, compiled from source ---------------------------------------------------
model:
	mkdir -p build/model
	openvaf model/iguma_stage.va -o build/model/iguma_stage.osdi

# ---- every bench at tt, extracted core, in one call that shares the cores ------------------------
sim: layout model
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS)

# ---- the test command: tests (some read the drawn cells), then the whole sign-off of each config --
test: pytest signoff

pytest: layout
	$(PYTHON) -m pytest -q tests

# The cells' three sign-offs run one after another on one core beside the LNA's, which takes the
# other cores; each prints its log when all four are done, and any failure fails the target.
signoff: lef model
	@mkdir -p build/logs; rm -f build/logs/*.rc; \
	( for c in $(CORE) $(PADS) $(CLAMP); do \
	    n=$$(basename $$c .toml); signoff run -j 1 $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc; \
	  done ) & \
	signoff run -j $$(( $(JOBS) > 1 ? $(JOBS) - 1 : 1 )) $(CONFIG); lna=$$?; wait; status=$$lna; \
	for c in $(CORE) $(PADS) $(CLAMP); do \
	    n=$$(basename $$c .toml); echo; echo "== signoff run $$c"; cat build/logs/$$n.log; \
	    rc=$$(cat build/logs/$$n.rc 2>/dev/null || echo 1); [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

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

# ---- datasheet curves: five corners, extracted core; the two-tone from the model at tt ------------
datasheet: layout model
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) -m iguma.datasheet --twotone build/signoff/iguma.sim.model/spec/model/tt/twotone.csv \
	    --label "model LNA at tt, fitted on the extracted core"

# ---- records outside CI: transistor two-tone at five corners, compression in both modes; doc/ -----
sweeps: layout model
	signoff sim $(SWEEPS) twotone --samples 0 -j 5
	signoff sim $(SWEEPS) compression --corner tt,ss_hot,ff_cold,ff_hot --samples 0 -j 4
	signoff sim $(SWEEPS) compression_bypass --corner tt,ss_hot,ff_hot --samples 0 -j 3
	$(PYTHON) -m iguma.sweeps --compression tt,ss_hot,ff_cold,ff_hot --bypass tt,ss_hot,ff_hot \
	    > build/sweeps.rst
	mv build/sweeps.rst doc/sweeps.rst

# ---- HBM record outside CI: every pin at +-2 kV, extracted core and RF pads at tt; doc/esd.rst ---
esd: layout
	signoff sim sweeps/iguma_esd.toml esd --corner tt --samples 0
	$(PYTHON) -m iguma.esd table > build/esd.rst
	mv build/esd.rst doc/esd.rst

clean:
	rm -rf build
