# Louvra build and test

CONFIG := signoff/louvra.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: sim pa burst startup stability powerup loadpull plots test tools pytest signoff pending clean

sim: pa

pa burst startup stability powerup:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# fundamental load sweep at the drain for the high-frequency chart, at tt
loadpull:
	$(PYTHON) scripts/loadpull.py --cds 0.548e-12 --magnitudes 60,90,110,130,150,175,200 \
		--phases 10,20,30,40,50 --out build/loadpull --plot doc/loadpull.png

# waveform figure of the datasheet, from the deck that make sim leaves
plots: sim
	$(PYTHON) scripts/plot_pa.py --corner tt --out doc/pa_tt.png

tools:
	@missing=""; for tool in ngspice magic netgen klayout signoff patch; do \
		command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing"; exit 1; fi

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: tools pytest signoff pending

clean:
	rm -rf build
