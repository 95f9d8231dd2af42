CONFIG := signoff/redsig.toml
CORE := signoff/integ1.toml
PYTHON ?= python3
SIM_OUT := build/sim
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,sf,fs

.PHONY: all synth modulator layout test check signoff tone crossings clean

all: synth layout modulator

synth:
	$(PYTHON) synth/loop.py

modulator: layout
	signoff sim $(CONFIG) modulator --corner tt --samples 0 --at vin=0.5,-0.5 --out $(SIM_OUT)/modulator

# magic reads the script from the root and works inside build/layout; stdin
# is closed so that a script error ends the run instead of waiting at a prompt
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl < /dev/null
	test -s build/layout/integ1.gds

test:
	mkdir -p build
	$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml

signoff: layout
	signoff run $(CORE)
	signoff run $(CONFIG)

check: layout
	mkdir -p build
	-$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml; echo $$? > build/pytest.rc
	-signoff run $(CORE); echo $$? > build/signoff_core.rc
	-signoff run $(CONFIG); echo $$? > build/signoff.rc
	cat signoff/pending
	tclsh tests/tally.tcl build/pytest.xml build/pytest.rc build/signoff_core.rc build/signoff.rc

# outside CI: about four hours of one core at reltol 1e-5
tone: layout
	signoff sim bench/tone.toml tone --corner tt --samples 0 --out $(SIM_OUT)/tone
	$(PYTHON) bench/ideal_tone.py

# outside CI: each block's shortest bench at the crossings of the ranges
crossings: layout
	signoff sim bench/crossings.toml comparator ota1_ac ota2_ac startup_rail modulator --corner $(CROSSINGS) --samples 0 --out $(SIM_OUT)/crossings

clean:
	rm -rf build
