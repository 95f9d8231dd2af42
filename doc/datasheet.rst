Redsig datasheet
================

Redsig is a second-order continuous-time sigma-delta modulator with a CIFF
loop, a 1-bit quantizer and an NRZ resistor DAC, followed by a sinc3
decimator. It samples at 1.024 MHz with an OSR of 128, so the signal band is
4 kHz, and the decimator delivers 16-bit words at 8 kHz. The comparator
decides at the rising clock edge and its output flip-flop moves the DAC at the
falling edge, half a period later. A direct DAC path into the summing node
compensates that delay. The first integrator (integ1) is drawn and signed off
after extraction, and the other analog blocks are schematics. The decimator
is synthesisable SystemVerilog and closes timing through the kit's OpenROAD
flow on sky130hd. Every figure below names its source (model, schematic or
extracted layout) and the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - differential input, 0.9 V common mode, +-1.0 V full scale
   * - vrefp, vrefn
     - input
     - reference, 1.4 V and 0.4 V (1.0 V differential)
   * - ibias
     - input
     - 5 uA into the pin
   * - clk
     - input
     - 1.024 MHz, 0 to vdd, 48 to 52 % duty cycle
   * - bit
     - output
     - bit stream, 1 when the loop filter output is positive, valid from
       just after the falling clock edge
   * - rst_n
     - input
     - decimator reset, active low, asserted at any time and released in
       step with clk, because the decimator has no reset synchroniser and
       the flow times the release as an input clocked by clk
   * - data[15:0]
     - output
     - decimator word, two's complement, (Vin/Vref) 32768 at full settling
   * - valid
     - output
     - one clock high each time data changes, every 128 clocks (8 kHz)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 85 C
   * - input
     - 0.9 V common mode, 1 kOhm source a leg
   * - reference
     - 1.4 V and 0.4 V through 50 Ohm, ramped with vdd
   * - bias
     - 5 uA into ibias
   * - clock
     - 1.024 MHz, 48 to 52 % duty cycle, 1 ns edges
   * - bit load
     - one gate input of the kit's standard cells (sky130_fd_sc_hd__inv_1,
       2.3 fF in the Liberty views)

The bit density follows (1 + Vin/Vref)/2, and the settled decimator word
follows (Vin/Vref) 32768.

Loop
----

The loop is taken from the NTF (z-1)^2/(z^2 - 1.225z + 0.4415) by impulse
invariance with an NRZ pulse. The figures are from ``python3 synth/loop.py``.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Zero delay
     - Half-period delay
     - Built at typical
   * - direct DAC path k0
     - 0
     - 0.3604
     - 0.3604
   * - first integrator path k1
     - 0.6667
     - 0.775
     - 0.837
   * - second integrator path k2
     - 0.2165
     - 0.2165
     - 0.2525

The integrator time constants are built at 1/1.08 of the values that the
coefficients give. res_high_po and the MIM capacitors move them from -27 %
(low corner, -20 C) to +32 % (high corner, 85 C), and the centring keeps the
ideal SQNDR of a -6 dBFS tone at 79.4 dB or more over that spread with a
4 MHz OTA lag (synthesis, sampled-loop simulation, no circuit noise). Because
k0 is a resistor ratio and does not scale, the built loop has a third pole.
Its NTF denominator and out-of-band gain at the spread's ends are:

.. list-table::
   :header-rows: 1

   * - Time constants
     - NTF denominator
     - Out-of-band gain
   * - -27 %
     - z^3 - 1.0070z^2 + 0.6345z - 0.1536
     - 1.43
   * - nominal
     - z^3 - 1.1895z^2 + 0.4685z - 0.0265
     - 1.49
   * - +32 %
     - z^3 - 1.3044z^2 + 0.3878z + 0.0615
     - 1.52

Each corner builds its own loop, because the kit moves the integrator time
constants and the OTAs add lag. The model bench measures both on the
circuit, and the table gives the loop that results, with k0 held at the
synthesis's value and the other coefficients scaled with it. The NTF
denominator leaves out the OTA lag. Noise is the integrated input noise of
integ1 from 23 Hz to 4 kHz, an estimate from .noise, and SNDR is the model's
on the test tone with and without that noise injected (``make plots``,
integ1 extracted, the other blocks schematic).

.. include:: corner_table.rst

Decimator
---------

rtl/sinc3.sv is a Hogenauer sinc3 decimator by 128. Three integrators run at
the bit rate on 22-bit registers, and three combs run once every 128 clocks,
so the bit enters as 0 or 1 and the comb output U lies between 0 and 2^21.
The word is (U + 16) >> 5 minus 32768, saturated to 32767, which rounds U to
17 bits and offsets it to two's complement. A 7-bit counter strobes valid for
one clock as each word is registered. After reset the first three words are
partial sums, and the fourth (clock 511) is the first whole one. The
decimator samples bit at the rising edge, half a period after the
comparator's flip-flop moved it. The figures below are from the same
``make check`` as the results further down.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - words compared with the bench's own sinc3 sum
     - 1408, no failure
     - ``logic`` bench, Verilator, model bit stream and five directed cases
   * - unknown output bits after reset
     - 0
     - ``logic`` bench, Icarus
   * - worst setup slack, slow and fast views, 5 % derate
     - 436.6 ns
     - ``flow`` bench, routed sky130hd netlist with its parasitics
   * - worst hold slack, slow and fast views, 5 % derate
     - 0.189 ns
     - ``flow`` bench
   * - routing, antenna and unrouted-net violations
     - 0
     - ``flow`` bench
   * - cells after synthesis
     - 1,105 (156 flip-flops), 10,300 um2
     - ``flow`` bench, Yosys statistics

The slow and fast views are the kit's ss_n40C_1v60 and ff_n40C_1v95, the
kit having none at -20 C or 85 C.

Real-number model
-----------------

model/redsig.sv carries the long records. Each integrator is a pole and a
lag in series, y' = g u - a y and x' = w (y - x), updated by its exact
exponentials over 50 steps a clock period, with the input held over each
step. The first integrator also takes b s from the summing-node voltage s,
because the summing node drives current into x1 through R1s, where OTA1's
finite transconductance turns it into a virtual-ground error, and into the
DAC nodes through R0, where the DAC's on-resistance turns it into a move of
the DAC levels; Rin and Rdac integrate both like an input. The summer adds x1, x2 and the DAC level with its three weights behind
its pole, the comparator decides at the rising edge, and the DAC moves at the
falling edge, after 25 steps (24 and 26 for 48 % and 52 % duty cycle).

At each corner and temperature the model bench simulates the blocks through
the same netlists as the whole-circuit runs, with integ1 extracted, and takes
the model's parameters from them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - integrator gains g and lags w
     - AC response of x1 from the input and from the DAC nodes, and of x2
       from x1, fitted at 25 kHz and 250 kHz
   * - first integrator's leak a and summing-node term b
     - OTA1's virtual ground and the DAC nodes against x1 and the summing
       node, on a second integ1 that its own summer and DAC load, excited at
       the input and at the summer's x2 ports, at 100 Hz, 1 kHz and 4 kHz;
       the real parts' mean over the three
   * - second integrator's leak a
     - OTA2's gain at 10 Hz
   * - summer weights and pole
     - AC response of the summer at 1 kHz and 20 MHz, loaded by the
       comparator
   * - DAC levels and OTA1 offset
     - operating points at both decisions
   * - input noise
     - .noise of integ1 with Rin, Rdac and the DAC block connected, referred
       to the differential input

The noise is injected once at the input as a seeded record shaped to the
.noise density. ngspice has no periodic noise analysis, so the injected
noise is an estimate.

Components
----------

.. list-table::
   :header-rows: 1

   * - Part
     - Value (nominal, 27 C)
     - Device
   * - Rin, Rdac
     - 250 kOhm a leg
     - res_high_po 1.41 um, 8 units of l = 134.48 um, one interleaved array
   * - C1
     - 19.5 pF a side
     - cap_mim_m3_1, 12 units of 28.35 um square, common centroid
   * - R2
     - 500 kOhm a leg
     - res_high_po 0.69 um, 8 units of l = 131.59 um, one interleaved array
   * - C2
     - 4.17 pF a side
     - cap_mim_m3_1, 3 units of 26.2 um square
   * - R1s, R2s, R0
     - 259 kOhm, 402 kOhm, 3 MOhm
     - res_high_po 0.35 um, 2, 3 and 23 units of l = 129.16, 133.85 and
       130.13 um, one interleaved row
   * - summing-node capacitors
     - 24 fF a side
     - cap_mim_m3_1, 3.3 um square
   * - vcm divider
     - 600 kOhm a side
     - res_high_po 0.69 um, 10 units of l = 126.11 um a side, interleaved
   * - bias currents
     - 2 uA into each OTA from 5 uA at ibias
     - NMOS and PMOS units of 4/4 um, the NMOS input and its 2 uA mirror
       cascoded by nfet_01v8_lvt

Rin stays above 208 kOhm at the low corner and -20 C, so the 1 kOhm source
moves the gain by less than 0.48 %. The x1 and x2 swings are sized to 0.54 V
and 0.9 V differential peak at the -27 % end.

Layout
------

integ1 is drawn by layout/integ1.tcl from the kit's Magic device generators:
the resistor array on the west, OTA1 beside and above it, and C1 on the east.
OTA1's input pair is one row A B B A of full-height fingers with end dummies
in its own tap ring, so both sides share a centroid. Its loads, second stage
and second-stage sinks are interdigitated, the sinks with end dummies, and
its current sources are a row of unit devices. Large devices are drawn with
as few fingers as their matching allows, and the block extracts as 37 MOS
instances. The 32 Rin and Rdac units share one row, interleaved so that the
four legs share a centroid, with two dummy bars at each end. C1's 24 units
form a 4 by 6 checkerboard with the top plates on the virtual ground, wired
on metal5 over the units and metal2 under them. The cell measures 290.2 by
187.1 um (54,302 um2, from ``signoff run signoff/integ1.toml``). cmo, cmi,
vcm and ib are labelled on pads inside the block, the other ports on the
edges of the arrays.

.. image:: integ1_layout.png
   :width: 600

The picture is made by ``klayout -zz -r doc/layout_png.py -rd
gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png`` after
``make layout``.

The other leaf blocks are drawn the same way, each by its own script, and
signed off on their own rows by ``signoff run signoff/blocks.toml``:

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - Area, um2
     - MOS instances
     - Drawn as
   * - integ2
     - 157.1 x 147.7
     - 23,230
     - 32
     - OTA2 as OTA1 (pair A B B A with end dummies, loads and second stage
       interdigitated, sinks split by a tap column), R2's 16 units
       interleaved with dummies, C2 in two stacks of three units
   * - summer
     - 55.9 x 153.6
     - 8,601
     - 0
     - R0, R2s and R1s in one row of bars with dummies, the two sides'
       units alternating, every chain ending at the summing node
   * - bias
     - 82.5 x 138.6
     - 11,456
     - 19
     - NMOS and PMOS units each in one row with end dummies, the vcm
       divider's units above and below vcm interleaved
   * - comparator
     - 37.2 x 57.0
     - 2,120
     - 51
     - two halves mirrored about the vss axis, so bit and bitb and every
       pair of latch nodes see equal wiring
   * - dac
     - 8.5 x 52.0
     - 442
     - 4
     - legs mirrored about vrefp, both PMOS in one well on vrefp

Every port is a labelled metal pin on the block's edge, apart from integ1's
cmo, cmi, vcm and ib. integ2, the summer, the bias block, the comparator and
the DAC, from west to east:

.. image:: blocks_layout.png
   :width: 600

The picture is made by the same script with the five GDS files, separated by
commas, as ``gds``.

Results
-------

From ``.ci/run`` (``make check``) in a clean clone with an empty HOME
(``signoff run signoff/integ1.toml`` and ``signoff run
signoff/redsig.toml``), on the commit "Notes, review, datasheet and pending:
OTA1's loads, the loop-gain benches' operating points, the redrawn integ1,
run costs and the duty cycle after the redraw" for the circuit's rows, and
on this commit's tree for the model's rows and the model-against-transistor
rows, which the model's new share moved (design notes, CI on the share
across the band), at tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low). integ1 is simulated as extracted from its layout with capacitance
only, and the other blocks as schematics with estimated wire loads. The AC
and model rows run at -20 C and 85 C at each corner. The model SNDR rows are
the lowest of four phases of the long record. Noise figures are estimates
from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - model SNDR, -6 dBFS at 1007.8 Hz, dB (-20 / 85 C)
     - 80.69 / 79.78
     - 79.50 / 79.28
     - 78.91 / 79.19
     - 78
     - model
   * - model SNDR without the injected noise, dB (-20 / 85 C)
     - 81.45 / 79.95
     - 79.70 / 79.38
     - 79.83 / 79.84
     - 
     - model
   * - integ1 input noise 23 Hz to 4 kHz, uV (-20 / 85 C)
     - 11.5 / 13.7
     - 11.9 / 14.1
     - 11.1 / 13.2
     - 18
     - extracted, ota1_ac .noise estimate
   * - density error, Vin = +0.5 / -0.5 V
     - 0.00002 / 0.00002
     - 0.0025 / 0.0025
     - 0.0025 / 0.00003
     - 0.02
     - transistors
   * - model against transistors, density (+0.5 / -0.5 V)
     - 0.00002 / 0.00002
     - 0.0025 / 0.0025
     - 0.0025 / 0.0025
     - 0.015
     - model and transistors
   * - model against transistors, x1 rms, %
     - 1.8 / 0.3
     - 2.9 / 2.8
     - 0.4 / 2.5
     - 20
     - model and transistors
   * - model against transistors, x2 rms, %
     - 1.6 / 3.4
     - 2.2 / 1.0
     - 0.7 / 2.5
     - 20
     - model and transistors
   * - x1 rms, mV (Vin = +0.5 V)
     - 93.0
     - 73.5
     - 125.6
     - 
     - transistors
   * - x2 rms, mV (Vin = +0.5 V)
     - 189
     - 173
     - 225
     - 
     - transistors
   * - decimator word error at cycle 512, LSB (+0.5 / -0.5 V)
     - 34 / 35
     - 27 / 28
     - 38 / 40
     - 328
     - transistors with the RTL in d_cosim
   * - start-up, us (from the rails)
     - 21.9 (7.4)
     - 17.8 (11.0)
     - 19.9 (18.4)
     - 50
     - transistors
   * - power, uW
     - 159
     - 140
     - 180
     - 300 at tt
     - transistors
   * - OTA1 offset sigma, mV (30 samples)
     - 0.340
     - 0.351
     - 0.335
     - 1.2
     - extracted
   * - OTA1 offset mean, mV
     - 0.006
     - 0.008
     - 0.005
     - +-0.5
     - extracted
   * - OTA1 loop unity-gain frequency, MHz (-20 / 85 C)
     - 7.50 / 5.27
     - 7.50 / 5.03
     - 7.67 / 5.57
     - 4
     - extracted
   * - OTA1 phase margin, deg
     - 73.1 / 69.2
     - 80.7 / 77.0
     - 63.7 / 60.5
     - 55
     - extracted
   * - OTA1 CMFB phase margin, deg
     - 67.9 / 66.6
     - 72.3 / 70.6
     - 62.8 / 62.1
     - 45
     - extracted
   * - OTA1 input pair drain-source voltage, mV
     - 851 / 940
     - 599 / 688
     - 1103 / 1191
     - 150
     - extracted
   * - OTA1 first-stage loads beyond saturation, mV
     - 481 / 259
     - 578 / 356
     - 383 / 161
     - 100
     - schematic OTA1 in the bench
   * - OTA2 phase margin, deg
     - 87.3 / 81.7
     - 93.6 / 87.1
     - 79.9 / 75.5
     - 45
     - schematic
   * - OTA1 noise at 1 kHz, nV/rtHz (-20 / 85 C)
     - 66 / 76
     - 66 / 77
     - 65 / 76
     - 100
     - schematic OTA1 alone, .noise estimate

The transistor rows run the whole modulator, integ1 extracted, with the
decimator's RTL acting on the bit through d_cosim. Three fixed-seed mismatch
samples at each input at tt keep the density error within 0.0025 (one
decision in 400, sample 1 at -0.5 V) and the word error within 73 LSB
(sample 2 at -0.5 V), read from the same run's logs. The offset rows come
from 30 fixed-seed mismatch samples a corner on the extracted integ1 alone,
with OTA1 in unity feedback through integ1's ports. The load margin is read
on the schematic OTA1 that the bench holds for its own noise, because the
extracted devices are renumbered. The comparator makes no wrong decision in
28 at any corner. The crossings outside these corners, run on the integ1
before its redraw, are tabled in doc/design_notes.rst.

At ss_cold at both inputs and at ff_hot at +0.5 V the transistors read one
decision in 400 off the ideal count (299 ones at +0.5 V, 101 at -0.5 V) and
the model reads the ideal count; at ff_hot and -0.5 V the model reads one
off and the transistors the ideal count. The 1 kOhm source makes +-0.5 V act as about
+-0.498 V, for 299.6 and 100.4 ones expected, so either count is the input's
own, and which one a run reads depends on where the extra decision falls.
The largest rms gap is x2's 3.4 % at tt and -0.5 V.

The worst model SNDR is 78.91 dB at ff_hot and -20 C, where the noise takes
0.92 dB off. The lowest phase with and without the injected noise differs by
0.10 to 0.92 dB over the corners, each being the lowest of its own four
records.

.. image:: model_spectrum.png
   :width: 500

The spectrum is the model's output at ff_hot and -20 C, the worst corner,
2^17 clocks under a Hann window (``make plots``).

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure with the fault
   * - OTA2 nulling resistor shorted
     - ``ota2_pm``
     - 40.6 deg at ff_hot, -20 C
   * - direct DAC path uncrossed in the summer
     - ``sndr`` (model)
     - 69.5 to 71.4 dB at every corner
   * - a resistor chain link missing in the integ1 layout
     - LVS of integ1
     - mismatch
   * - rounding term dropped in the decimator
     - ``logic_bench``
     - 551 failing words

SNDR against input level
------------------------

From ``make levels`` (model at tt and 27 C, integ1 extracted, the lowest of
four tone phases). The loop stays stable up to -0.45 dBFS, where the SNDR
has fallen to 64 dB, and overloads at full scale.

.. image:: sndr_level.png
   :width: 500

.. list-table::
   :header-rows: 1

   * - Level, dBFS
     - -80
     - -60
     - -40
     - -20
     - -10.5
     - -6
     - -3.1
     - -1.9
     - -0.9
     - -0.45
     - 0
   * - SNDR, dB
     - 12.0
     - 24.6
     - 47.1
     - 67.1
     - 76.5
     - 80.2
     - 78.9
     - 75.6
     - 69.6
     - 63.6
     - 44.9

Clock duty cycle
----------------

From ``make duty`` (model, injected noise, -6 dBFS, the lowest of four tone
phases, integ1 extracted). The loop delay is the clock's high time, which the
model steps in 24 and 26 fiftieths of a period.

.. list-table::
   :header-rows: 1

   * - Corner
     - 48 %, -20 / 85 C
     - 52 %, -20 / 85 C
   * - tt
     - 80.59 / 79.16
     - 80.90 / 80.15
   * - ss_cold
     - 79.77 / 78.36
     - 79.54 / 78.80
   * - ff_hot
     - 80.14 / 80.85
     - 78.97 / 78.32

The worst is 78.32 dB at ff_hot, 85 C and 52 %. The lowest of four phases
moves by a few tenths of a dB between runs whose parameters differ in their
sixth digit, which is the size of the margin at ss_cold, 85 C and 48 % and at
ff_hot, 85 C and 52 %.

Density against DC input
------------------------

From ``make density`` (the modulator bench at tt and 27 C, integ1 extracted,
the decimator in the deck, the model with no injected noise). Density is the
share of ones over cycles 100 to 500.

.. list-table::
   :header-rows: 1

   * - Vin, V
     - ideal
     - transistors
     - model
     - x1 rms, transistors / model, mV
     - x2 rms, transistors / model, mV
   * - -0.9
     - 0.05
     - 0.05000
     - 0.05
     - 104.7 / 105.3
     - 577 / 569
   * - -0.6
     - 0.2
     - 0.20002
     - 0.2
     - 93.7 / 95.0
     - 242 / 240
   * - -0.3
     - 0.35
     - 0.35003
     - 0.35
     - 88.6 / 86.1
     - 110 / 116
   * - 0
     - 0.5
     - 0.50004
     - 0.5
     - 79.2 / 54.5
     - 50.8 / 21.0
   * - +0.3
     - 0.65
     - 0.65003
     - 0.65
     - 89.0 / 89.7
     - 110 / 117
   * - +0.6
     - 0.8
     - 0.80001
     - 0.8
     - 92.9 / 95.2
     - 240 / 236
   * - +0.9
     - 0.95
     - 0.95000
     - 0.95
     - 105.4 / 104.6
     - 565 / 559

Over 400 decisions the density moves in steps of 0.0025. The 1 kOhm source
lowers the input's gain by about 0.4 % against the DAC path, so each input
acts slightly smaller than its value (+0.5 V as 0.498 V, with 299.6 ones
expected in 400), and a run reads one count either side depending on where
the rare extra decision falls. At 0 V the two settle into different idle
patterns, see below: the model, started at rest, holds 1010 there. The
table is from the redrawn integ1 and the model with its share across the
band. The agreement rows are held at +-0.5 V only, where the gaps are those
of the results table.

Idle pattern at 0 V
-------------------

At zero input the loop has several limit cycles, and its start selects one.
From power-up at tt, 1.8 V and 27 C the whole modulator (integ1 extracted
before its redraw, the other blocks as schematics, bench/idle.toml) settles within about 25
clocks into the six-clock cycle 001011, which slips now and then. Started at
rest, the model holds 1010. Started from the transistors' x1, x2 and decision
at clock 100 (bench/idle_starts.py, tt block parameters, no injected noise),
it enters 001011 too and follows the transistors' decisions for 40 clocks.

.. list-table::
   :header-rows: 1

   * - Run, clocks 100 to 500
     - Pattern
     - x1 rms, mV
     - x2 rms, mV
   * - transistors
     - 001011 with slips
     - 107.7
     - 42.5
   * - model from rest
     - 1010
     - 54.6
     - 17.7
   * - model from the transistors at clock 100
     - 001011 with slips
     - 106.6
     - 42.2

On the redrawn integ1 the density sweep's run at 0 V reads x1 and x2 rms of
79.2 and 50.8 mV, so the transistors settle into another of the cycles
there. The idle bench was not rerun, nor bench/idle_starts.py with the
model's share across the band; the model's rows above are from the model
before it. Both patterns have a density of exactly
one half. Pure, they put their lines
at fs/2 and at fs/6 (170.7 kHz) and its harmonics, outside the 4 kHz band.
What the slips put in band was not measured.

Model against the transistor tone record
----------------------------------------

``make tone CORNER=... TONE_AT="--at phase=0,90 ..."`` runs the whole
modulator on a -6 dBFS tone at bin 9 of 8192 clocks after 200 to settle
(Hann window, noise from bin 2 to bin 32, reltol 1e-4, 20 ns step limit,
no device noise) with the redrawn integ1 extracted and the other blocks as
schematics, and the model without injected noise on the same record at 16
evenly spaced tone phases from the record's own. bench/tone_summary.py
gives each corner's power mean of its two records and of the model's 32
phase records. One short record moves with the tone's phase and the loop's
starting state by about as much as the model's range, so a record is judged
against that range, and a corner by the power means.

.. list-table::
   :header-rows: 1

   * - Corner, tone phase
     - Transistors, dB (HD2 / HD3, dBc)
     - Model at the same phase, dB
     - Model over 16 phases, dB (power mean)
   * - ff_hot, 85 C, 0
     - 80.47 (-92.8 / -83.3)
     - 78.50
     - 78.25 to 83.13 (79.46)
   * - ff_hot, 85 C, 90 degrees
     - 77.57 (-93.9 / -79.4), below the range
     - 79.21
     - 78.25 to 83.13 (79.76)
   * - ss_cold, -20 C, 0
     - 78.55 (-91.8 / -81.8)
     - 80.69
     - 75.43 to 83.00 (79.10)
   * - ss_cold, -20 C, 90 degrees
     - 77.46 (-91.7 / -80.6)
     - 79.33
     - 75.43 to 83.00 (79.32)
   * - ss_cold, 85 C, 0
     - 77.09 (-88.7 / -88.5), below the range
     - 79.91
     - 77.18 to 83.24 (79.23)
   * - ss_cold, 85 C, 90 degrees
     - 76.81 (-84.4 / -82.2), below the range
     - 79.38
     - 77.18 to 82.85 (79.43)
   * - ff_hot, 85 C, 0, reltol 1e-5
     - 78.81 (-92.8 / -83.1)
     - 78.50
     - 78.25 to 83.13 (79.46)
   * - ff_hot, 85 C, 90 degrees, reltol 1e-5
     - 79.05 (-96.1 / -80.8)
     - 79.21
     - 78.25 to 83.13 (79.76)
   * - ss_cold, -20 C, 0, reltol 1e-5
     - 83.54 (-94.1 / -85.9), above the range
     - 80.69
     - 75.43 to 83.00 (79.10)
   * - ss_cold, -20 C, 90 degrees, reltol 1e-5
     - 80.36 (-90.6 / -85.7)
     - 79.33
     - 75.43 to 83.00 (79.32)
   * - ss_cold, 85 C, 0, reltol 1e-5
     - 79.33 (-85.8 / -88.5)
     - 79.91
     - 77.18 to 83.24 (79.23)
   * - ss_cold, 85 C, 90 degrees, reltol 1e-5
     - 82.15 (-90.4 / -89.2)
     - 79.38
     - 77.18 to 82.85 (79.43)

.. list-table::
   :header-rows: 1

   * - Corner, reltol
     - Records' power mean, dB
     - Model's power mean, dB
     - Model above the records, dB
     - Model sndr row there, dB
     - Margin if the records stand, dB
   * - ff_hot, 85 C, 1e-4
     - 78.78
     - 79.61
     - 0.83
     - 79.19
     - 0.36
   * - ff_hot, 85 C, 1e-5
     - 78.93
     - 79.61
     - 0.68
     - 79.19
     - 0.51
   * - ss_cold, -20 C, 1e-4
     - 77.97
     - 79.21
     - 1.24
     - 79.50
     - 0.26
   * - ss_cold, -20 C, 1e-5
     - 81.67
     - 79.21
     - -2.46
     - 79.50
     - over 1.50, the model below
   * - ss_cold, 85 C, 1e-4
     - 76.95
     - 79.33
     - 2.38
     - 79.28
     - -1.10
   * - ss_cold, 85 C, 1e-5
     - 80.52
     - 79.33
     - -1.19
     - 79.28
     - over 1.28, the model below

At reltol 1e-4 the model reads above the records at all three corners, by
2.38 dB at ss_cold and 85 C. Tightened to 1e-5 (each record about 100
minutes of one core), the same records move by -1.7 to +5.3 dB, most of it
in bins 19 to 32 (2.4 to 4 kHz), where the shaped noise lies: five of the six
lie inside the model's range and one 0.54 dB above it. The model then reads
0.68 dB above the records at ff_hot, which takes that corner's sndr margin
from 1.19 to 0.51 dB, and 1.19 and 2.46 dB below them at ss_cold, 85 C and
-20 C, the safe side. The solver moves a record by as much as the model
and the transistors differ, and 1e-6 was not run, so these records do not
hold the model to 1.5 dB; ``signoff/pending`` keeps ss_cold, -20 C, the one
corner outside it at 1e-5.

Stretch row
-----------

The 84 dB stretch row lies beyond this NTF's ideal SQNDR at -6 dBFS.
``python3 synth/loop.py`` simulates the ideal sampled loop on 2^17 clocks at
8 tone phases. With the built time constants and no OTA lag it gives
81.1 dB (``sqndr_rc_nom_nolag_db``), and over every scaling of the integrator
gains from 0.70 to 1.80 it gives at most 83.4 dB with a 7 MHz OTA lag and
83.2 dB with 4 MHz (``highest_sqndr_fu7_db``, ``highest_sqndr_fu4_db``), so
no tuning of this loop reaches 84 dB before any circuit noise. The model's
best corner reads 80.69 dB (tt, -20 C).

Limits of what was simulated
----------------------------

- Device noise is not simulated in any transient. The model injects integ1's
  input noise from .noise, and leaves out the noise of OTA2, the summer, the
  comparator and the reference, which the loop shapes.
- The model's blocks are linear. Slew, the comparator's offset and
  metastability, clock jitter and the DAC's edge asymmetry are not in it.
  The first integrator's leak and summing-node term are real figures, the
  mean over 100 Hz, 1 kHz and 4 kHz, where they stay within 0.5 %; their
  course above the band is not followed.
- The SNDR rows come from the model alone. The transistor spectra are
  8192-clock records at ff_hot, 85 C and at ss_cold, -20 C and 85 C, with
  the redrawn integ1 extracted, two tone phases each, at reltol 1e-4 and
  1e-5 (above), which differ from each other by up to 5.3 dB.
- integ1 is extracted with capacitance only. The other blocks are schematics
  with estimated wire loads, and no layout exists for them.
- The decimator is timed and routed on sky130hd as a separate block. Its
  connection to the modulator, and the modulator's bit through it in
  silicon, are not laid out.
- Mismatch is sampled at tt only, three samples at each input for the whole
  modulator and 30 for OTA1's offset.
