# tundra-stage: front 1.5-bit MDAC stage, IHP SG13G2 sg13_lv, 1.2 V.
#   make test    what CI runs: pytest, then the whole sign-off, then the pending list
#   make sim     the stage at typical: residue waveform and a PNG of residue against input
#   make bench B=settle   one bench at typical while designing

SIGNOFF ?= signoff
CONFIG  := signoff/stage.toml
JOBS    ?= $(shell nproc)
PYTHON  ?= python3

.PHONY: test pytest signoff pending sim bench plot-deps clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The verdict is signoff's last line; only SIGNOFF PASS is signed off. OPEN exits 0 and means
# every failing item stands in signoff/pending; FAIL and ERROR exit non-zero and fail CI.
signoff:
	@rc=0; $(SIGNOFF) run $(CONFIG) -j $(JOBS) || rc=$$?; \
	  echo "== signoff/pending: what is not met yet"; cat signoff/pending; exit $$rc

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

bench:
	$(SIGNOFF) sim $(CONFIG) $(B) --corner tt

plot-deps:
	$(PYTHON) -m pip install --quiet -r requirements-plot.txt

sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(PYTHON) doc/plot_residue.py build/signoff/stage.sim.func/spec/func/tt doc/residue.png

clean:
	rm -rf build
