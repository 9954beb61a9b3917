# HENMO targets

PYTHON ?= python3
CONFIG := signoff/henmo.toml
BENCHES := gain supply dac feedthrough steer swing noise trim

.PHONY: setup typical test signoff plots crossings clean $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# typical-corner benches, one after another, each printing its figures
# A bench with a missed row stops nothing here, but make still exits non-zero at the end.
MAKEFLAGS += --keep-going
typical: $(BENCHES)

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# crossings outside CI, shortest benches at the range ends that the corners leave out
# ff_hot at 1.08 V keeps the corner's bcs passives, since signoff sim cannot move them
crossings:
	mkdir -p build
	signoff sim $(CONFIG) swing --corner ss_cold --at code=0,63 2>&1 | tee build/crossings.log
	signoff sim $(CONFIG) swing --corner ff_hot --at vdd=1.08 --at code=0,32,63 2>&1 | tee -a build/crossings.log
	signoff sim $(CONFIG) gain --corner ff_hot --at vdd=1.08 2>&1 | tee -a build/crossings.log
	signoff sim $(CONFIG) dac --corner ff_hot --at vdd=1.08 2>&1 | tee -a build/crossings.log
