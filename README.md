# Redsig

Redsig is a second-order continuous-time sigma-delta modulator on SKY130 for
the biopotential and body-temperature channel of a wearable monitor chip. It
turns a 4 kHz band into a 1-bit stream at 1.024 MHz (OSR 128), and a sinc3
decimator turns the stream into 16-bit words at 8 kHz. The loop is a
CIFF filter with a 1-bit quantizer and an NRZ resistor DAC. The comparator
decides at the rising clock edge and the DAC moves at the falling edge, so the
loop delay is exactly half a period, and a direct DAC path into the summing
node restores the specified loop with that delay. Every analog block is fully
differential around a 0.9 V common mode.

```
             ┌─────── integ1 ───────┐        ┌── integ2 ──┐        ┌── summer ──┐
 vinp/vinn ──┤ Rin ──┐              │   x1   │            │   x2   │            │ sump/sumn
 1k each leg │       ├─ OTA1 ── C1  ├───┬───►┤ R2 ─ OTA2  ├───────►┤ R2s        ├─────────┐
             │ Rdac ─┘              │   └───────────────────────────►┤ R1s     R0 │         │
             └───▲──────────────────┘                                └────▲───────┘         │
                 │ dacp/dacn                                              │ dacp/dacn       │
 vrefp/vrefn ──► dac ◄───────────── bit ◄── comparator ◄──────────────────┼─────────────────┘
                  └───────────────────────────────────────────────────────┘
                                  StrongARM, SR latch, flip-flop on the falling clk edge
 ibias ──► bias ──► OTA bias currents, vcm              bit ──► sinc3 ──► data[15:0], valid
```

Every analog leaf block (integ1, integ2, summer, comparator, dac, bias) is
drawn by its own Magic script under layout/ and simulated after extraction.

| Cell | File | Contents |
|---|---|---|
| redsig | spice/redsig.spice | top level |
| integ1 | spice/integ1.spice, layout/integ1.tcl | OTA1, Rin and Rdac (8 res_high_po 1.41 um units a leg, in one interleaved array), C1 (12 MIM units a side, common centroid); the drawn core |
| ota1 | spice/ota1.spice | two-stage Miller OTA, NMOS input pair in a common-centroid quad, resistive-sense CMFB on the tail |
| integ2 | spice/integ2.spice, layout/integ2.tcl | OTA2, R2 (8 res_high_po 0.69 um units a leg, interleaved), C2 (3 MIM units a side) |
| ota2 | spice/ota2.spice | OTA1's circuit, smaller |
| summer | spice/summer.spice, layout/summer.tcl | R1s, R2s and R0 (2, 3 and 23 res_high_po 0.35 um units a side, in one interleaved row) into the comparator input |
| comparator | spice/comparator.spice, layout/comparator.tcl | clock buffer, StrongARM, NAND SR latch, flip-flop on the falling edge with a differential slave |
| dac | spice/dac.spice, layout/dac.tcl | two inverters on vrefp and vrefn, PMOS wells on vrefp |
| bias | spice/bias.spice, layout/bias.tcl | cascoded mirror tree from ibias, vcm divider from the references |
| sinc3 | rtl/sinc3.sv, flow/ | Hogenauer sinc3 decimator by 128, 22-bit registers, rounded and saturated 16-bit words |
| model | model/redsig.sv | real-number model of the loop in Verilator, parameters from each corner's block simulations |

The loop synthesis is in synth/loop.py, the benches in bench/ (the modulator,
model and logic benches as Tcl scripts), the decimator's testbenches in
tb/, its OpenROAD flow in flow/, the layout scripts in layout/ (with their
shared procedures in layout/common.tcl), and the
datasheet, design review and design notes in doc/.
Every resistor and capacitor uses a width and unit size that the kit's Magic
generators draw, so the schematics match what is drawn.

## Quick start

On a fresh design machine (ngspice, Magic, netgen, KLayout, Verilator,
Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT` and `signoff` already installed), one command installs the rest
of what the project uses, the Tcl shell and the Python packages:

```
sudo .ci/install
make
make check
```

`make` runs the loop synthesis, builds the model, the decimator's Icarus
object and the six block layouts, and simulates the whole modulator at tt for
Vin = +-0.5 V. `make check` starts the unit tests and every sign-off
configuration in signoff/ at once, prints their logs and signoff/pending,
and closes with a count.

## Results

From `.ci/run` (`make check`) in a clean clone with an empty HOME
(`signoff run signoff/integ1.toml` and `signoff run signoff/redsig.toml`,
corners tt, ss_cold and ff_hot), on the commit "Notes, review, datasheet and
pending: OTA1's loads, the loop-gain benches' operating points, the redrawn
integ1, run costs and the duty cycle after the redraw" for the circuit's
rows, which no later change touches, and on this commit's tree for the
model's rows and the model-against-transistor rows, which the model's new
summing-node share moved (design notes, CI on the share across the band).
integ1 is simulated as extracted from its layout (capacitance only), and
every other block as its schematic with estimated wire loads. Worst case
over corners, both DC inputs and both temperature ends where the row has
them. Noise is an estimate from .noise, because ngspice has no periodic
noise analysis.

| Figure | Worst | Limit | Source |
|---|---|---|---|
| model SNDR, -6 dBFS at 1007.8 Hz, 4 kHz band, lowest of 4 phases | 78.91 dB (ff_hot, -20 C) | 78 dB | model, parameters from the block simulations, integ1 extracted |
| model SNDR, stretch row | 78.91 dB | 84 dB, stretch | model; beyond the NTF's ideal SQNDR, see the datasheet |
| model SNDR at 48 % and 52 % clock duty cycle | 78.32 dB (ff_hot, 85 C, 52 %) | 78 dB | model, `make duty` |
| bit density error, Vin = +-0.5 V | 0.0025 (ss_cold, -0.5 V) | 0.02 | whole modulator, integ1 extracted |
| bit density error at typical | 0.00002 (-0.5 V) | 0.02 | whole modulator, integ1 extracted |
| bit density error, 3 mismatch samples at typical | 0.0025 (-0.5 V, sample 1) | 0.02 | whole modulator, integ1 extracted |
| model against transistors, bit density | 0.0025 (ss_cold, -0.5 V) | 0.015 | model and whole modulator, modulator bench |
| model against transistors, x1 and x2 rms | 2.9 % (ss_cold, +0.5 V) and 3.4 % (tt, -0.5 V) | 20 % | model and whole modulator, modulator bench |
| decimator word at cycle 512 | 40 LSB (ff_hot, -0.5 V) | 328 LSB | whole modulator with the RTL in d_cosim |
| start-up to within 20 mV of vcm | 21.9 us (tt, -0.5 V) | 50 us | whole modulator, integ1 extracted |
| start-up from OTA outputs at vdd | 18.4 us (ff_hot) | 50 us | whole modulator, integ1 extracted |
| power at tt, 1.8 V, 27 C | 159 uW | 300 uW | whole modulator, integ1 extracted |
| OTA1 offset sigma, 30 samples | 0.351 mV (ss_cold) | 1.2 mV | integ1 extracted |
| OTA1 offset mean | 0.008 mV (ss_cold) | +-0.5 mV | integ1 extracted |
| OTA1 loop unity-gain frequency | 5.03 MHz (ss_cold, 85 C) | 4 MHz | integ1 extracted, loaded by integ2 and the summer |
| OTA1 phase margin | 60.5 deg (ff_hot, 85 C) | 55 deg | integ1 extracted |
| OTA1 CMFB phase margin | 62.1 deg (ff_hot, 85 C) | 45 deg | integ1 extracted |
| OTA2 phase margin | 75.5 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA2 CMFB phase margin | 58.7 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA1 input pair drain-source voltage | 599 mV (ss_cold, -20 C) | 150 mV | integ1 extracted |
| OTA1 first-stage loads beyond saturation | 160.5 mV (ff_hot, 85 C) | 100 mV | schematic OTA1 in the ota1_ac bench |
| integ1 noise at the input, 23 Hz to 4 kHz | 14.1 uV (ss_cold, 85 C) | 18 uV | integ1 extracted, .noise estimate |
| OTA1 input noise at 1 kHz | 76.8 nV/rtHz (ss_cold, 85 C) | 100 nV/rtHz | schematic OTA1 alone, .noise estimate |
| comparator wrong decisions | 0 of 28 | 0 | schematic |
| decimator words against the bench's reference | 0 failures in 1408 | 0, at least 256 | RTL, Verilator |
| decimator unknown bits after reset | 0 | 0 | RTL, Icarus |
| decimator setup and hold slack, slow and fast, 5 % derate | 436.6 ns and 0.189 ns | 0 | routed sky130hd netlist |
| decimator routing, antenna and unrouted-net violations | 0 | 0 | routed sky130hd netlist |
| integ1 area | 54,302 um2 (290.2 x 187.1 um), 37 MOS instances | reported | layout |

Four planted faults (OTA2's nulling resistor shorted, the summer's direct DAC
path uncrossed, a resistor link missing in the integ1 layout and the
decimator's rounding term dropped) are each caught by their rows. The
datasheet in doc/datasheet.rst gives every corner, the loop each corner
builds, SNDR against level and duty cycle, and the limits of what was
simulated. The crossings outside the locked corners, the tone records, the
run costs and the CI times are in doc/design_notes.rst.

The whole of `.ci/run` on that commit took 11 min 10 s of wall time in a
clean clone with an empty HOME on this machine's 8 cores (spec checks 468 s,
faults 188 s), under the 30 minutes that CI aims at. One 520-cycle
whole-modulator run costs 0.62 of what it cost before the bit's load and the
integ1 redraw, measured side by side in one sitting. signoff/pending holds
one project row, the model's power mean at ss_cold and -20 C lying 2.46 dB
below two transistor tone records (the safe side, but beyond the 1.5 dB it
is held to), and `make check` prints it.

## Building and checking

| Command | What it does |
|---|---|
| `make` | loop synthesis, the model, the decimator's Icarus object, the block layouts, then the whole modulator at tt for Vin = +-0.5 V |
| `make layout` | runs each block's script under layout/ in Magic and writes build/layout/CELL.gds |
| `make model` | builds the real-number model in Verilator |
| `make test` | builds the model and the decimator's Icarus object, then runs the unit tests (pytest) |
| `make check` | the unit tests and `signoff run` on every configuration in signoff/ (integ1.toml, blocks.toml, redsig.toml) at once, then the pending list and a closing count |
| `make duty` | the model at 48 % and 52 % clock duty cycle at every corner (outside CI) |
| `make levels` | the model's SNDR against input level at tt (outside CI) |
| `make plots` | the level sweep and the model at every corner, then the datasheet's plots and corner table (outside CI) |
| `make density` | bit density against DC input at tt, transistors and model (outside CI) |
| `make tone` | the 8192-clock tone record at tt, the ideal loop and the model on the same record (outside CI, hours of one core) |
| `make crossings` | each block's shortest bench at the crossings outside the locked corners (outside CI) |
| `make cost` | one 520-cycle modulator run at tt with ngspice's `rusage all`, for run-cost ratios (outside CI) |

The project needs ngspice, Magic, netgen, KLayout, Verilator, Icarus
Verilog, OpenROAD-flow-scripts, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and matplotlib, Tcl, and `signoff`, the sign-off
tool installed on the design machines. `signoff` is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failing item is listed in signoff/pending. `.ci/run`
runs `.ci/install` and calls `make check`.
