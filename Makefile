# Louvra build and test

CONFIG := signoff/louvra.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt

.PHONY: sim pa pa-rows burst startup stability powerup pset loop line track drive flat ramp_rise ramp_fall restart network model model-plots core mismatch layout layout-plot loadpull datasheet-plots loop-plots test tools pytest signoff pending clean

# one pa run at full power (VRAMP at the corner's DVDD) and the cell's lowest VPA, code 11
sim: layout
	signoff sim $(CONFIG) pa --corner $(CORNER) --at vpa=1.8 --at vramp={vdd} --at pset0=1 --at pset1=1 \
		--samples 0

# every point of the pa rows
pa-rows: layout
	signoff sim $(CONFIG) pa --corner $(CORNER) --samples 0

burst startup stability powerup pset flat ramp_rise ramp_fall restart model: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# the network alone and the loop alone, no layout needed
network loop line track drive:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# design chart and model-against-transistor figure, from one model run at every corner
MODEL_RUN := signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/model

# The run is named once, before either plot is written, so that the first plot does not mark the tree as changed.
model-plots: layout
	$(MODEL_RUN)
	name="$(MODEL_RUN) at $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- . ':!doc/*.png')" || echo +changes)"; \
	$(PYTHON) -m model.chart build/model/spec/model/tt/parameters.json --out doc/design_chart.png --run "$$name" && \
	$(PYTHON) scripts/plot_model.py build/model --out doc/model_vs_transistors.png --run "$$name"

core: layout
	signoff sim signoff/louvra_core.toml core --corner $(CORNER)

# the drawn switch core, from the kit's device generators, and its C-only extraction
# Magic keeps going after a Tcl error in batch mode, so each log is searched and each output must exist.
# The extraction's fingers are merged into one device each, as the schematic writes them with nf.
# A burst run at tt then took 7.8 minutes against 14.4 with a device for every finger.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/louvra_core_pex.spice

# rebuilt only when its sources change, so that two targets run side by side share one build
build/layout/louvra_core_pex.spice: layout/louvra_core.tcl layout/extract.tcl scripts/merge_fingers.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/louvra_core.tcl \
		</dev/null >magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@if grep -qiE '^error|error:|invalid command' build/layout/magic.log || \
		! test -s build/layout/louvra_core.gds; then \
		cat build/layout/magic.log; echo "layout: Magic did not build louvra_core"; exit 1; fi
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl \
		</dev/null >extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@if grep -qiE '^error|error:|invalid command' build/layout/extract.log || \
		! test -s build/layout/louvra_core_flat.spice; then \
		cat build/layout/extract.log; echo "layout: Magic did not extract louvra_core"; exit 1; fi
	$(PYTHON) scripts/merge_fingers.py build/layout/louvra_core_flat.spice --cell louvra_core \
		--out build/layout/louvra_core_pex.spice

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/louvra_core.gds --out doc/louvra_core_layout.png \
		--width 1000 --height 640

# fixed-seed mismatch samples, too long for CI
# The stability and startup rows are sampled only in the mismatch configuration. A failed
# simulation does not stop the target, because the summary counts missing samples as failures.
MISMATCH_CONFIG := mismatch/louvra_mismatch.toml
SAMPLES ?= 30
JOBS ?= 3

mismatch: layout
	-signoff sim $(MISMATCH_CONFIG) burst --corner tt --samples $(SAMPLES) -j $(JOBS) \
		--out build/mismatch/burst
	-signoff sim $(MISMATCH_CONFIG) stability startup --corner ss_cold,ff_cold \
		--samples $(SAMPLES) -j $(JOBS) --out build/mismatch/buffer
	$(PYTHON) scripts/mismatch_summary.py --config $(MISMATCH_CONFIG) --samples $(SAMPLES) \
		build/mismatch/burst build/mismatch/buffer

# fundamental load sweep at the drain for the high-frequency chart, at tt
loadpull:
	$(PYTHON) scripts/loadpull.py --cds 0.548e-12 --magnitudes 60,90,110,130,150,175,200 \
		--phases 10,20,30,40,50 --out build/loadpull --plot doc/loadpull.png

# datasheet plots of the pa testbench, from the extracted core that make layout left in build/layout
# signoff sim exits 1 when a row is unmet, and the supply and code sweeps take some rows out of
# their range on purpose, so only a higher status stops here. plot_datasheet.py checks every figure.
DATASHEET_VPA := signoff sim $(CONFIG) pa --corner tt,ss_hot,ss_cold,ff_cold \
	--at vpa=1.8,2.0,2.2,2.4 --at vramp={vdd} --at pset0=1 --at pset1=1 -j 4 --out build/datasheet/vpa
DATASHEET_CODES := signoff sim $(CONFIG) pa --corner tt --at vpa=1.8 --at vramp={vdd} --at pset0=0,1 \
	--at pset1=0,1 -j 4 --out build/datasheet/codes
DATASHEET_VRAMP := signoff sim $(CONFIG) pa --corner tt,ss_hot,ss_cold,ff_cold --at vpa=1.8 \
	--at vramp=0,0.4,0.8,1.2,1.5 --at pset0=1 --at pset1=1 -j 4 --out build/datasheet/vramp
DATASHEET_REGULATED := signoff sim $(CONFIG) pa --corner tt,ss_hot,ss_cold,ff_cold \
	--at vpa=1.8,2.0,2.2,2.4 --at vramp=1.5 --at pset0=1 --at pset1=1 -j 4 --out build/datasheet/regulated

datasheet-plots:
	@test -s build/layout/louvra_core_pex.spice || { echo "datasheet-plots: no extracted core, run make layout"; exit 1; }
	$(DATASHEET_VPA) || [ $$? -eq 1 ]
	echo '$(DATASHEET_VPA)' >build/datasheet/vpa/command
	$(DATASHEET_CODES) || [ $$? -eq 1 ]
	echo '$(DATASHEET_CODES)' >build/datasheet/codes/command
	$(DATASHEET_VRAMP) || [ $$? -eq 1 ]
	echo '$(DATASHEET_VRAMP)' >build/datasheet/vramp/command
	$(DATASHEET_REGULATED) || [ $$? -eq 1 ]
	echo '$(DATASHEET_REGULATED)' >build/datasheet/regulated/command
	$(PYTHON) scripts/plot_datasheet.py --vpa-runs build/datasheet/vpa --code-runs build/datasheet/codes \
		--vramp-runs build/datasheet/vramp --vramp 0,0.4,0.8,1.2,1.5 --regulated-runs build/datasheet/regulated \
		--rerun build/datasheet/waveform --doc doc

# power-control plots: the loop's gain, the ramp testbenches and the loop alone at tt, and the burst spectrum
# The two ramp benches take 15 to 25 minutes of one thread each, so one command runs them side by side.
LOOP_RUN := signoff sim $(CONFIG) loop --corner tt --out build/loop-plots/loop
RAMP_RUN := signoff sim $(CONFIG) ramp_rise ramp_fall --corner tt --at vpa=2.4 -j 2 --out build/loop-plots/ramp
LINE_RUN := signoff sim $(CONFIG) line --corner tt --at vpa=2.4 --out build/loop-plots/line
SPECTRUM_MODEL_RUN := signoff sim $(CONFIG) model --corner tt --samples 0 -j 2 --out build/loop-plots/model

loop-plots: layout
	$(LOOP_RUN) || [ $$? -eq 1 ]
	$(RAMP_RUN) || [ $$? -eq 1 ]
	$(LINE_RUN) || [ $$? -eq 1 ]
	$(SPECTRUM_MODEL_RUN) || [ $$? -eq 1 ]
	$(PYTHON) scripts/plot_loop.py build/loop-plots/loop/spec/loop/tt --command '$(LOOP_RUN)' --out doc/loop_gain.png
	$(PYTHON) scripts/plot_ramp.py build/loop-plots/ramp/spec/ramp_rise/tt_vpa_2.4 \
		build/loop-plots/ramp/spec/ramp_fall/tt_vpa_2.4 build/loop-plots/line/spec/line/tt_vpa_2.4 \
		--rise-command '$(RAMP_RUN)' --fall-command '$(RAMP_RUN)' --line-command '$(LINE_RUN)' \
		--out doc/ramp_burst.png
	$(PYTHON) scripts/plot_ramp_spectrum.py --model build/loop-plots/model/spec/model/tt \
		--model-command '$(SPECTRUM_MODEL_RUN)' --loop build/loop-plots/loop/spec/loop/tt --loop-command '$(LOOP_RUN)' \
		--rise build/loop-plots/ramp/spec/ramp_rise/tt_vpa_2.4 --rise-command '$(RAMP_RUN)' \
		--fall build/loop-plots/ramp/spec/ramp_fall/tt_vpa_2.4 --fall-command '$(RAMP_RUN)' --out doc/ramp_spectrum.png

tools:
	@missing=""; for tool in ngspice magic netgen klayout signoff patch; do \
		command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing"; exit 1; fi

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs side by side, the locked limits being included rather
# than run, and each run's output is printed once all have ended. The tests run beside them, so
# the runs are niced to keep the tests' own ngspice runs within their time-outs.
CHECKS = build/checks

signoff: layout
	@rm -rf $(CHECKS) && mkdir -p $(CHECKS); \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do name=$$(basename $$config .toml); \
		{ nice -n 10 signoff run $$config > $(CHECKS)/$$name.log 2>&1; echo $$? > $(CHECKS)/$$name.rc; } & \
	done; wait; status=0; \
	for config in $$configs; do name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat $(CHECKS)/$$name.log; \
		[ "$$(cat $(CHECKS)/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: tools layout
	@mkdir -p build; { $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1; echo $$? > build/pytest.rc; } & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	echo "== pytest"; cat build/pytest.log; [ "$$(cat build/pytest.rc)" = 0 ] || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
