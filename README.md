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

RESULTS_TABLE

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
