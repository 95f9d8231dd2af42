# Redsig

Redsig is a second-order continuous-time sigma-delta modulator on SKY130 for
the biopotential and body-temperature channel of a wearable monitor chip. It
turns a 4 kHz band into a 1-bit stream at 1.024 MHz (OSR 128). The loop is a
CIFF filter with a 1-bit quantizer and an NRZ resistor DAC. The comparator
decides at the rising clock edge and the DAC moves at the falling edge, so the
loop delay is exactly half a period, and a direct DAC path into the summing
node restores the specified loop with that delay. Every analog block is fully
differential around a 0.9 V common mode.

```
 ┌──────── integ1, drawn in Magic ────────┐
 vinp/vinn ──1k── Rin ──┐                 │                        ┌── R1s ──┐
                        ├─ OTA1 + C1 ── x1 ──┬── R2 ─ OTA2 + C2 ── x2 ── R2s ──┼── sump/sumn ── comparator ── bit
               Rdac ────┘                 │  └────────────────────────────────┤   (StrongARM, SR latch,
 └──────────────▲─────────────────────────┘                          R0 ─────┘    falling-edge flip-flop)
                └──────────── dacp/dacn ◄── dac (vrefp/vrefn rails) ◄───────────────────────────────── bit
 ibias ── bias ── OTA currents, vcm
```

| Cell | File | Contents |
|---|---|---|
| redsig | spice/redsig.spice | top level |
| integ1 | spice/integ1.spice, layout/integ1.tcl | OTA1, Rin and Rdac (8 res_high_po 1.41 um units a leg, in one interleaved array), C1 (12 MIM units a side, common centroid); the drawn core |
| ota1 | spice/ota1.spice | two-stage Miller OTA, NMOS input pair in a common-centroid quad, resistive-sense CMFB on the tail |
| integ2 | spice/integ2.spice | OTA2, R2, C2 |
| ota2 | spice/ota2.spice | OTA1's circuit, smaller |
| summer | spice/summer.spice | R1s, R2s and R0 into the comparator input |
| comparator | spice/comparator.spice | clock buffer, StrongARM, NAND SR latch, flip-flop on the falling edge with a differential slave |
| dac | spice/dac.spice | two inverters on vrefp and vrefn, PMOS wells on vrefp |
| bias | spice/bias.spice | mirror tree from ibias, vcm divider from the references |

The loop synthesis is in synth/loop.py, the benches in bench/, the layout
script in layout/, and the datasheet, design review and design notes in doc/.
Every resistor and capacitor uses a width and unit size that the kit's Magic
generators draw, so the schematics match what is drawn.

## Results

From `make check` on this revision in a clean clone (`signoff run
signoff/integ1.toml` and `signoff run signoff/redsig.toml`, corners tt,
ss_cold and ff_hot). integ1 is simulated as extracted from its layout
(capacitance only), and every other block as its schematic with estimated wire
loads. Worst case over corners, both DC inputs and both temperature ends where
the row has them. Noise is an estimate from .noise, because ngspice has no
periodic noise analysis.

| Figure | Worst | Limit | Source |
|---|---|---|---|
| bit density error, Vin = +-0.5 V | 0.00003 (ss_cold) | 0.02 | whole modulator, integ1 extracted |
| bit density error at typical | 0.00002 | 0.02 | whole modulator, integ1 extracted |
| bit density error, 3 mismatch samples at typical | 0.00003 | 0.02 | whole modulator, integ1 extracted |
| start-up to within 20 mV of vcm | 19.0 us (ss_cold) | 50 us | whole modulator, integ1 extracted |
| start-up from OTA outputs at vdd | 19.1 us (ff_hot) | 50 us | whole modulator, integ1 extracted |
| power at tt, 1.8 V, 27 C | 159 uW | 300 uW | whole modulator, integ1 extracted |
| OTA1 offset sigma, 30 samples | 0.272 mV (ss_cold) | 1.2 mV | integ1 extracted |
| OTA1 offset mean | -0.046 mV (ff_hot) | +-0.5 mV | integ1 extracted |
| OTA1 loop unity-gain frequency | 5.06 MHz (ss_cold, 85 C) | 4 MHz | integ1 extracted, loaded by integ2 and the summer |
| OTA1 phase margin | 63.9 deg (ff_hot, 85 C) | 55 deg | integ1 extracted |
| OTA1 CMFB phase margin | 61.7 deg (ff_hot, 85 C) | 45 deg | integ1 extracted |
| OTA2 phase margin | 76.0 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA2 CMFB phase margin | 59.6 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA1 input pair drain-source voltage | 599 mV (ss_cold, -20 C) | 150 mV | integ1 extracted |
| integ1 noise at the input, 23 Hz to 4 kHz | 14.1 uV (ss_cold, 85 C) | 18 uV budget | integ1 extracted, .noise estimate |
| comparator wrong decisions | 0 of 28 | 0 | schematic |
| integ1 area | 79,492 um2 | reported | layout |
| model SNDR | not built | 78 dB | model |

The crossings outside the locked corners, the tone records and the run times
are in doc/design_notes.rst.

The model, its agreement with the transistors and the sinc3 decimator are not
built yet. signoff/pending lists each open item with its reason, and
`make check` prints it.

## Building and checking

| Command | What it does |
|---|---|
| `make` | loop synthesis, the integ1 layout, then the whole modulator at tt for Vin = +-0.5 V |
| `make layout` | runs layout/integ1.tcl in Magic and writes build/layout/integ1.gds |
| `make test` | unit tests (pytest) |
| `make check` | the layout, unit tests, `signoff run signoff/integ1.toml` and `signoff run signoff/redsig.toml`, then the pending list and a closing count |
| `make tone` | the 8192-clock tone record at tt and the ideal loop on the same record (outside CI, hours of one core) |
| `make crossings` | each block's shortest bench at the crossings outside the locked corners (outside CI) |

The project needs ngspice, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy and pytest, Tcl, and `signoff`, the
sign-off tool installed on the design machines. `signoff` is not part of this
repository. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means every failing item is listed in signoff/pending. `.ci/run`
installs the Python packages and calls `make check`.
