# HENMO targets

PYTHON ?= python3
CONFIG := signoff/henmo.toml
BENCHES := gain p1db supply dac feedthrough offset steer swing noise enable trim model

.PHONY: setup typical test layout extract rules pictures osdi signoff plots records cards crossings gain-rc supply-rc macro-rc iq-seeds coupling clean $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# typical-corner benches, one after another, each printing its figures
# A bench with a missed row stops nothing here, but make still exits non-zero at the end.
MAKEFLAGS += --keep-going
typical: $(BENCHES)

$(BENCHES): extract osdi
	signoff sim $(CONFIG) $@ --corner tt

test:
	$(PYTHON) -m pytest -q tests

# drawn leaves and the macro with its LEF, built and never committed
# The kit's PCell library writes its preprocessed modules under one fixed name in the
# temporary folder, so every KLayout run gets a folder of its own, for fault copies that build at once.
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CELLS := henmo_core henmo_bias henmo_dac
layout:
	mkdir -p build/gds
	for cell in $(CELLS); do \
		scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/$$cell.py && rm -rf $$scratch || exit 1; \
	done
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r layout/henmo_macro.py && rm -rf $$scratch

# extracted leaves and flat macro with their parallel devices merged, for the simulations
extract: layout
	for cell in $(CELLS); do \
		signoff extract layout/extract.toml $$cell || exit 1; \
		$(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice || exit 1; \
	done
	signoff extract layout/extract.toml henmo
	$(PYTHON) layout/reduce.py build/extracted/henmo.spice build/extracted/henmo.reduced.spice

# own measure of two of the kit's rules on each drawn leaf
# The DAC sources are PMOS in one well, so LU.b has no N+ area to measure there.
rules: layout
	$(PYTHON) layout/rules.py build/gds/henmo_core.gds --top henmo_core
	$(PYTHON) layout/rules.py build/gds/henmo_bias.gds --top henmo_bias
	$(PYTHON) layout/rules.py build/gds/henmo_dac.gds --top henmo_dac --pmos-only
	$(PYTHON) layout/rules.py build/gds/henmo.gds --top henmo

# mirror check of the bias block's RF and LO networks, from its capacitance extraction
coupling: extract
	$(PYTHON) layout/coupling.py build/extracted/henmo_bias.spice

# datasheet pictures of the drawn leaves
pictures: layout
	for cell in $(CELLS) henmo; do $(PYTHON) layout/png.py $$cell || exit 1; done

# compiled mixer model, built and never committed
osdi: build/model/henmo_mixer.osdi

build/model/henmo_mixer.osdi: model/henmo_mixer.va
	mkdir -p build/model
	openvaf $< -o $@

# every configuration in signoff/, each run even when one before it fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: extract osdi
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

plots:
	$(PYTHON) doc/plots.py

# long model records from the last sign-off run, outside CI
RUN := build/signoff/henmo/spec
records: osdi
	mkdir -p doc/records
	$(PYTHON) -m henmo.records lo $(RUN)/model/tt $(RUN)/values.csv doc/records/model_lo.csv
	$(PYTHON) -m henmo.records rf $(RUN)/model/tt $(RUN)/values.csv doc/records/model_rf.csv

# model cards of the last sign-off run, for an integrator who simulates without the transistors
CORNERS := tt ss_cold ff_hot
cards:
	mkdir -p model/cards
	for corner in $(CORNERS); do \
		card=$(RUN)/model/$$corner/henmo_fit.inc; \
		test -f $$card || { echo "$$card is missing, run make signoff first"; exit 1; }; \
		{ echo "* Written by make cards from the model bench of signoff/henmo.toml; do not edit"; cat $$card; } > model/cards/henmo_fit_$$corner.inc || exit 1; \
	done

clean:
	rm -rf build

# crossings outside CI, the shortest benches at the range ends that the corners leave out
CROSSINGS := bench/crossings.toml
crossings: extract
	mkdir -p build
	rm -f build/crossings.log
	for bench in swing gain p1db dac; do \
		signoff sim $(CROSSINGS) $$bench 2>&1 | tee -a build/crossings.log || exit 1; \
	done
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) swing --corner $$corner --at code=0,63 2>&1 | tee -a build/crossings.log || exit 1; \
	done

# gain at 2.42 and 2.50 GHz at tt and ff_hot on all three leaves extracted with resistance, outside CI
gain-rc: layout
	mkdir -p build
	start=$$(date +%s); \
	signoff sim bench/gain_rc.toml gain --at frf=2.42e9,2.5e9 2>&1 | tee build/gain_rc.log || exit 1; \
	echo "gain-rc wall time: $$(( $$(date +%s) - start )) s" | tee -a build/gain_rc.log

# offset and supply at every corner on the whole macro extracted with resistance, outside CI
macro-rc: layout
	mkdir -p build
	start=$$(date +%s); \
	for bench in offset supply; do \
		signoff sim bench/macro_rc.toml $$bench 2>&1 | tee -a build/macro_rc.log || exit 1; \
	done; \
	echo "macro-rc wall time: $$(( $$(date +%s) - start )) s" | tee -a build/macro_rc.log

# the I/Q pair's rows on ten mismatch samples, outside CI
iq-seeds: extract
	mkdir -p build
	rm -f build/iq_seeds.log
	start=$$(date +%s); \
	for bench in iq_gain iq_feedthrough iq_trim; do \
		signoff sim bench/iq_seeds.toml $$bench 2>&1 | tee -a build/iq_seeds.log || exit 1; \
	done; \
	echo "iq-seeds wall time: $$(( $$(date +%s) - start )) s" | tee -a build/iq_seeds.log

# supply at code 63 at every corner, on resistance and on the reduced capacitance netlists, outside CI
supply-rc: extract
	mkdir -p build
	signoff sim bench/supply_rc.toml supply 2>&1 | tee build/supply_rc.log || exit 1
	for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) supply --corner $$corner 2>&1 | tee -a build/supply_rc.log || exit 1; \
	done
