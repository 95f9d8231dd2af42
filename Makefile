CONFIG := signoff/redsig.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHECK := build/check
PYTHON ?= python3
SIM_OUT := build/sim
COSIM := build/cosim/sinc3.vvp
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,sf,fs

.PHONY: all synth model cosim modulator layout test check signoff tone duty levels plots density crossings cost clean

all: synth model cosim layout modulator

synth:
	$(PYTHON) synth/loop.py

# real-number model, one binary for every model run
model: build/model/redsig_model

build/model/redsig_model: model/redsig.sv
	mkdir -p build/model
	verilator --binary --timing -O3 --top-module redsig_model -Mdir build/model/obj_dir -o redsig_model model/redsig.sv
	cp build/model/obj_dir/redsig_model $@

modulator: layout model cosim
	signoff sim $(CONFIG) modulator --corner tt --samples 0 --at vin=0.5,-0.5 --out $(SIM_OUT)/modulator

# each script works in build/layout/CELL and writes build/layout/CELL.gds;
# stdin is closed so that a script error ends the run instead of waiting at a
# prompt, and the old gds is removed so that such a run leaves none
DRAWN := integ1 integ2 summer bias comparator dac
layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; exit 1; }; \
	done

cosim: $(COSIM)

# ivlng needs a timescale, which the rtl leaves to the simulator
$(COSIM): rtl/sinc3.sv
	mkdir -p build/cosim
	echo '+timescale+1ns/1ps' > build/cosim/timescale.f
	iverilog -g2012 -s sinc3 -c build/cosim/timescale.f -o $@ rtl/sinc3.sv

test: model cosim
	mkdir -p build
	$(PYTHON) -m pytest -q tests --junitxml=build/pytest.xml

signoff: layout model cosim
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the unit tests and every configuration in signoff/ start at once, and their
# logs are printed when the last one ends
check: layout model cosim
	rm -rf $(CHECK)
	mkdir -p $(CHECK)
	( $(PYTHON) -m pytest -q tests --junitxml=$(CHECK)/pytest.xml > $(CHECK)/pytest.log 2>&1; echo $$? > $(CHECK)/pytest.rc ) & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(CHECK)/$$name.log 2>&1; echo $$? > $(CHECK)/$$name.rc ) & \
	done; \
	wait
	cat $(CHECK)/pytest.log $(CONFIGS:signoff/%.toml=$(CHECK)/%.log)
	cat signoff/pending
	tclsh tests/tally.tcl $(CHECK)/pytest.xml $(CHECK)/pytest.rc $(CONFIGS:signoff/%.toml=$(CHECK)/%.rc)

# outside CI: the 8192-clock tone record of the transistors at one corner, an
# hour or more of one core, beside the model at 16 phases of the same record;
# give two phases (TONE_AT="--at phase=0,90") for the corner's power mean
CORNER ?= tt
TONE_AT ?=
tone: layout model
	signoff sim bench/tone.toml tone --corner $(CORNER) --samples 0 $(TONE_AT) --out $(SIM_OUT)/tone_$(CORNER)
	$(PYTHON) bench/tone_summary.py $(SIM_OUT)/tone_$(CORNER)/spec/tone/*/
	$(PYTHON) bench/ideal_tone.py

# outside CI: the model at both ends of the allowed clock duty cycle
duty: layout model
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --at temp=-20,85 --at high_steps=24,26 --out $(SIM_OUT)/duty

# outside CI: model SNDR against input level at typical, up to the largest stable input
LEVELS := 0.0001,0.001,0.01,0.03,0.1,0.3,0.5,0.6,0.7,0.75,0.8,0.85,0.9,0.95,1.0
levels: layout model
	-signoff sim $(CONFIG) model --corner tt --samples 0 --at temp=27 --at amplitude=$(LEVELS) --out $(SIM_OUT)/levels

# the datasheet's plots and corner table, from the level sweep and the model
# at every corner and both ends of the temperature range
plots: levels
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --at temp=-20,85 --out $(SIM_OUT)/corners
	$(PYTHON) doc/plots.py --levels $(SIM_OUT)/levels --corners $(SIM_OUT)/corners --out doc

# outside CI: bit density against dc input at typical, transistors and model
# side by side through the modulator bench
DC_INPUTS := -0.9,-0.6,-0.3,0,0.3,0.6,0.9
density: layout model cosim
	-signoff sim $(CONFIG) modulator --corner tt --samples 0 --at vin=$(DC_INPUTS) --out $(SIM_OUT)/density

# outside CI: each block's shortest bench at the crossings of the ranges
crossings: layout cosim
	signoff sim bench/crossings.toml comparator ota1_ac ota2_ac startup_rail modulator_deck --corner $(CROSSINGS) --samples 0 --out $(SIM_OUT)/crossings

# outside CI: the CPU time of one 520-cycle modulator run at tt, from
# ngspice's rusage after the transient
cost: layout cosim
	mkdir -p build/cost
	sed 's/^tran 2n \$$&tstop 0 20n$$/&\nrusage all/' bench/modulator.spice > build/cost/modulator.spice
	grep -q '^rusage all' build/cost/modulator.spice
	rm -rf $(SIM_OUT)/cost
	signoff sim bench/cost.toml cost --corner tt --samples 0 --at vin=0.5 --out $(SIM_OUT)/cost
	grep -hE 'Transient timepoints|Total analysis time|Transient load time' $(SIM_OUT)/cost/spec/cost/*/run.log

clean:
	rm -rf build
