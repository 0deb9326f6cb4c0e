# tundra-stage: front 1.5-bit MDAC stage, IHP SG13G2 sg13_lv, 1.2 V.
#   make test    what CI runs: pytest and the whole sign-off of signoff/ota.toml and
#                signoff/stage.toml side by side, then the pending list and the run's wall and
#                CPU time
#   make sim     the stage at typical: residue waveform and a PNG of residue against input
#   make bench B=settle   one bench at typical while designing
#   make layout  the ota core's GDS (build/layout/ota.gds); make layout-png its picture, doc/ota_layout.png
#   make crossings  each block's shortest bench at the range's crossings, outside CI: doc/crossings.rst
#   make f6      design review F6 outside CI: settle on the schematic with the NMOS cascode
#                branches' least currents, four corners (crossings/f6.toml), into build/f6/
#   make plots   fresh runs at typical, then the datasheet's PNGs in doc/ (residue, settling,
#                loop gains, pipeline spectrum, layout); needs matplotlib (make plot-deps)

SIGNOFF ?= signoff
CONFIG  := signoff/stage.toml
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
# pytest and the sign-offs run without this make's flags (-j, -k, -O), which their tools' own
# makes (the flow's, a fault's build) would take
UNMAKE  := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES

.PHONY: test test-run pytest signoff signoff-ota signoff-stage pending sim bench plot-deps clean layout layout-png crossings plots f6

# pytest and the two sign-offs run side by side (-j 3), each one's output printed whole when it
# ends (-O); -k lets the others finish when one fails. CPU time: user plus system of make and
# every process it started and waited for (GNU time).
test:
	@mkdir -p build; rc=0; \
	  /usr/bin/time -f "%e %U %S" -o build/test.time \
	    $(MAKE) --no-print-directory -j 3 -O -k test-run || rc=$$?; \
	  echo "== signoff/pending: what is not met yet"; cat signoff/pending; \
	  tail -n 1 build/test.time | awk 'NF != 3 { print "make test: no time record"; exit 1 } \
	    { printf "make test: %.1f min wall, %.1f CPU-min (user %.1f + system %.1f)\n", \
	      $$1 / 60, ($$2 + $$3) / 60, $$2 / 60, $$3 / 60 }' || rc=1; exit $$rc

test-run: pytest signoff-ota signoff-stage

pytest:
	$(UNMAKE) $(PYTHON) -m pytest -q tests

# The verdict is signoff's last line; only SIGNOFF PASS is signed off. OPEN exits 0 and means
# every failing item stands in signoff/pending; FAIL and ERROR exit non-zero and fail CI.
signoff-ota: layout
	$(UNMAKE) $(SIGNOFF) run signoff/ota.toml -j $(JOBS)

signoff-stage: layout
	$(UNMAKE) $(SIGNOFF) run $(CONFIG) -j $(JOBS)

signoff:
	@rc=0; $(MAKE) --no-print-directory signoff-ota || rc=$$?; \
	  $(MAKE) --no-print-directory signoff-stage || rc=$$?; \
	  echo "== signoff/pending: what is not met yet"; cat signoff/pending; exit $$rc

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

bench:
	$(SIGNOFF) sim $(CONFIG) $(B) --corner tt

# The ota core's layout from the kit's KLayout PCells (layout/ota.py), and its picture for the docs
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/ota.py

layout-png: layout
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT) -zz -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png -r doc/plot_layout.py

# The crossings (crossings/crossings.toml): not a sign-off; at most CROSS_JOBS ngspice runs at once;
# COMMIT=HEAD runs a copy of that commit's tree in place of the working tree. It writes
# doc/crossings.rst either way and exits non-zero when a run gave no value.
CROSS_JOBS ?= 2
crossings:
	$(PYTHON) crossings/crossings.py run --jobs $(CROSS_JOBS) --signoff $(SIGNOFF) $(if $(COMMIT),--commit $(COMMIT))

plot-deps:
	$(PYTHON) -m pip install --quiet -r requirements-plot.txt

sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(PYTHON) doc/plot_residue.py build/signoff/stage.sim.func/spec/func/tt doc/residue.png

# Design review F6: the settle bench on the schematic with cascode-current probes, four corners
F6_CORNERS := tt ss_hot ss_cold ff_cold
f6:
	@mkdir -p build; rc=0; for c in $(F6_CORNERS); do \
	  $(SIGNOFF) sim crossings/f6.toml settle_f6 --corner $$c --schematic --samples 0 --out build/f6/$$c \
	    > build/f6.$$c.log 2>&1 & done; wait; \
	for c in $(F6_CORNERS); do echo "== $$c"; grep -E "icas|settle_(20ns|step)" build/f6.$$c.log || rc=1; done; exit $$rc

# The datasheet's plots, each from a fresh run at tt (the extracted ota where stage.toml draws it)
SIMDIR := build/signoff
plots: layout layout-png
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) settle --corner tt
	$(SIGNOFF) sim $(CONFIG) loops --corner tt
	$(SIGNOFF) sim $(CONFIG) pipeline --corner tt --samples 0
	$(PYTHON) doc/plot_residue.py $(SIMDIR)/stage.sim.func/spec/func/tt doc/residue.png
	$(PYTHON) doc/plot_settle.py $(SIMDIR)/stage.sim.settle/spec/settle/tt doc/settle.png
	$(PYTHON) doc/plot_loops.py $(SIMDIR)/stage.sim.loops/spec/loops/tt doc/loops.png
	$(PYTHON) doc/plot_spectrum.py $(SIMDIR)/stage.sim.pipeline/spec/pipeline/tt doc/spectrum.png

clean:
	rm -rf build
