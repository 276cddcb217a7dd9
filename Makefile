# CFOA build and sign-off

PYTHON ?= python3
CONFIG := signoff/cfoa.toml
CORE_CONFIG := signoff/cfoa_core.toml
BENCHES := closed_loop function tracking offset thd slew power supply noise startup powerdown
CORNER ?= tt
JOBS ?= $(shell nproc 2>/dev/null || echo 1)
BLOCK_BENCHES := zx z0 xfol_loop ofol_loop modes
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_lowrc ff_hot_lowrc_1v14 ss_cold_1v26
CROSSING_BENCHES := closed_loop tracking slew startup powerdown thd xfol_loop ofol_loop z0 zx
MODEL_CORNERS := tt,ss_cold,ss_hot,ss_hot_lowrc,ff_cold_highrc
MODEL_FIT := signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --out build/records/model -j 3

.PHONY: all tools sim test unit signoff views views-check characterise tables blocks crossings plots records layout layout-png clean

all: sim

# Check the tools
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the SKY130 kit, e.g. /opt/pdk)"; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "error: no sky130A models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: the signoff command is not on PATH"; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || { echo "error: $(PYTHON) has no numpy"; exit 1; }
	@$(PYTHON) -c "import gdstk" 2>/dev/null || { echo "error: $(PYTHON) has no gdstk (pip install gdstk==1.0.3)"; exit 1; }

# Simulate every bench at one corner, in one call spread over the cores
# signoff sim runs every bench and prints all figures, then exits non-zero if a row was missed or a run failed.
sim: tools layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) -j $(JOBS)

# Unit tests of the project's own measurements
unit:
	$(PYTHON) -m pytest -q tests

# Whole sign-off of both configurations, then the open items
# The core's configuration checks the LEF of build/views, so the views come first.
signoff: tools layout views
	@status=0; \
	echo "== signoff run $(CONFIG)"; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff run $(CORE_CONFIG)"; signoff run $(CORE_CONFIG) || status=$$?; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

test: tools unit views-check signoff

# Views of the drawn core for integration
views: tools layout
	$(PYTHON) layout/cfoa_lef.py
	signoff extract $(CORE_CONFIG) cfoa
	cp build/gds/cfoa.gds build/views/cfoa.gds
	cp build/extracted/cfoa.spice build/views/cfoa.spice

# Port order of the committed symbol and stub against cells/cfoa.sp
views-check:
	$(PYTHON) views/check_views.py

# Regenerate the gm/ID tables
tables: tools
	$(PYTHON) sizing/gmid.py

# Block benches that no row uses
# headroom probes device parameters, which only the schematic keeps
blocks: tools layout
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner $(CORNER) -j $(JOBS)
	@echo "== headroom at $(CORNER)"
	@signoff sim $(CONFIG) headroom --corner $(CORNER) --schematic

# Shortest bench of each block at the crossings outside the locked corners, not run in CI
# A missed row is a finding here, so every run goes ahead and the target fails at the end.
crossings: tools layout
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  echo "== $(CROSSING_BENCHES) at $$corner"; \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) || status=1; \
	  echo "== headroom at $$corner"; \
	  signoff sim $(CROSSINGS) headroom --corner $$corner --schematic || status=1; \
	done; \
	test $$status -eq 0 || echo "crossings: some rows were missed or runs failed, see above"; \
	exit $$status

# Typical curves of the extracted leaves, not run in CI
plots: tools layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "error: $(PYTHON) has no matplotlib (python3 -m pip install matplotlib)"; exit 1; }
	$(MODEL_FIT)
	$(PYTHON) doc/plots.py --run

# Long records of the extracted leaves and of the model fitted to them, not run in CI
# Every part runs, and the target fails at the end if one of them did.
records: tools layout
	@status=0; \
	$(PYTHON) doc/records.py || status=1; \
	echo "== $(MODEL_FIT)"; $(MODEL_FIT) || status=1; \
	$(PYTHON) model/model_records.py --fits build/records/model/spec/model --corners $(MODEL_CORNERS) \
	  --command "$(MODEL_FIT)" --transistor-runs build/signoff --output doc/model_records.rst || status=1; \
	exit $$status

# Integration figures of the extracted core and leaves, not run in CI
characterise: tools layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "error: $(PYTHON) has no matplotlib (python3 -m pip install matplotlib)"; exit 1; }
	$(PYTHON) doc/characterise.py

# Draw the core's GDS cells
layout:
	$(PYTHON) layout/cfoa_layout.py

# Picture of the drawn core for the documents
layout-png: layout
	klayout -zz -rd gds=build/gds/cfoa.gds -rd png=doc/layout.png -r layout/layout_png.py

clean:
	rm -rf build
