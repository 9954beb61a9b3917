# HENMO targets

PYTHON ?= python3
CONFIG := signoff/henmo.toml
BENCHES := gain supply dac feedthrough steer swing noise trim

.PHONY: setup typical test signoff plots clean $(BENCHES)

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# typical-corner benches, one after another, each printing its figures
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
