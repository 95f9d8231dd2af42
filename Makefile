CONFIG := signoff/redsig.toml
PYTHON ?= python3
SIM_OUT := build/sim

.PHONY: all synth modulator test check signoff clean

all: synth modulator

synth:
	$(PYTHON) synth/loop.py

modulator:
	signoff sim $(CONFIG) modulator --corner tt --at vin=0.5,-0.5 --out $(SIM_OUT)/modulator

test:
	mkdir -p build
	$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml

signoff:
	signoff run $(CONFIG)

check:
	mkdir -p build
	-$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml; echo $$? > build/pytest.rc
	-signoff run $(CONFIG); echo $$? > build/signoff.rc
	cat signoff/pending
	tclsh tests/tally.tcl build/pytest.xml build/pytest.rc build/signoff.rc

clean:
	rm -rf build
