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
 vinp/vinn ──1k── Rin ──┐                                         ┌── R1s ──┐
                        ├─ OTA1 + C1 ── x1 ──┬── R2 ─ OTA2 + C2 ── x2 ── R2s ──┼── sump/sumn ── comparator ── bit
               Rdac ────┘                    └────────────────────────────────┤   (StrongARM, SR latch,
                ▲                                                     R0 ─────┘    falling-edge flip-flop)
                └──────────── dacp/dacn ◄── dac (vrefp/vrefn rails) ◄───────────────────────────────── bit
 ibias ── bias ── OTA currents, vcm
```

| Cell | File | Contents |
|---|---|---|
| redsig | spice/redsig.spice | top level |
| integ1 | spice/integ1.spice | OTA1, Rin and Rdac (8 res_high_po units a leg), C1 (4 MIM units a side) |
| ota1 | spice/ota1.spice | two-stage Miller OTA, NMOS input pair, resistive-sense CMFB on the tail |
| integ2 | spice/integ2.spice | OTA2, R2, C2 |
| ota2 | spice/ota2.spice | OTA1's circuit, smaller |
| summer | spice/summer.spice | R1s, R2s and R0 into the comparator input |
| comparator | spice/comparator.spice | clock buffer, StrongARM, NAND SR latch, flip-flop on the falling edge |
| dac | spice/dac.spice | two inverters on vrefp and vrefn, PMOS wells on vrefp |
| bias | spice/bias.spice | mirror tree from ibias, vcm divider from the references |

The loop synthesis is in synth/loop.py, the benches in bench/, and the design
review and design notes in doc/.

## Results

From the schematic with estimated wire loads, `make check` on this revision
(`signoff run signoff/redsig.toml`, corners tt, ss_cold and ff_hot). Worst
case over corners, both DC inputs and both temperature ends where the row has
them. Noise is an estimate from .noise, because ngspice has no periodic noise
analysis.

| Figure | Worst | Limit | Source |
|---|---|---|---|
| bit density error, Vin = +-0.5 V | 0.0025 (ff_hot) | 0.02 | schematic, whole modulator |
| bit density error at typical | 0.00005 | 0.02 | schematic, whole modulator |
| start-up to within 20 mV of vcm | 19.0 us (ss_cold) | 50 us | schematic, whole modulator |
| start-up from OTA outputs at vdd | 18.7 us (ff_hot) | 50 us | schematic, whole modulator |
| power at tt, 1.8 V, 27 C | 159 uW | 300 uW | schematic, whole modulator |
| OTA1 offset sigma, 30 samples | 0.281 mV (ss_cold) | 1.2 mV | schematic |
| OTA1 offset mean | -0.003 mV | +-0.5 mV | schematic |
| OTA1 loop unity-gain frequency | 5.74 MHz (ss_cold, 85 C) | 4 MHz | schematic |
| OTA1 phase margin | 69.3 deg (ff_hot, 85 C) | 55 deg | schematic |
| OTA1 CMFB phase margin | 63.3 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA2 phase margin | 74.9 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA2 CMFB phase margin | 58.4 deg (ff_hot, 85 C) | 45 deg | schematic |
| OTA1 input pair drain-source voltage | 596 mV (ss_cold, -20 C) | 150 mV | schematic |
| integ1 noise at the input, 23 Hz to 4 kHz | 16.1 uV (ff_hot, 85 C) | 18 uV budget | schematic, .noise estimate |
| comparator wrong decisions | 0 of 28 | 0 | schematic |
| model SNDR | not built | 78 dB | model |

The extracted OTA1 rows, the real-number model, its agreement with the
transistors and the sinc3 decimator are not built yet. signoff/pending lists
each open item with its reason, and `make check` prints it.

## Building and checking

| Command | What it does |
|---|---|
| `make` | loop synthesis, then the whole modulator at tt for Vin = +-0.5 V |
| `make test` | unit tests (pytest) |
| `make check` | unit tests, then `signoff run signoff/redsig.toml`, then the pending list and a closing count |

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy and pytest, Tcl, and `signoff`, the sign-off tool installed on
the design machines. `signoff` is not part of this repository. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every
failing item is listed in signoff/pending. `.ci/run` installs the Python
packages and calls `make check`.
