Design notes
============

Failures met while building the modulator, each with its cause and the fix
taken. Unless a section says otherwise, figures are from the schematic with
estimated wire loads, run with ``signoff sim`` at the corner named.

Integrators built non-inverting
-------------------------------

The first whole-circuit run at tt railed both integrators (x1 at 1.75 V rms,
bit stuck at 0 for Vin = +0.5 V). The OTA inputs were taken straight and each
C1 returned to the opposite output, which makes x1 = +(vin - vdac)/(Rin C1)
integrated, so the summer's crossed x1 path closed a positive loop. The OTA
inputs now cross inside integ1 and integ2 and each capacitor returns to the
output of its own side, so both blocks are inverting integrators as the sign
chain requires. Density at tt then came to 0.75005 and 0.25005.

Comparator memory
-----------------

With the NAND SR latch driven straight from the StrongARM outputs, 13 of 28
decisions at tt were wrong, failing at 1 mV right after a large opposite
input. The NAND inputs load the latch by an amount that depends on the stored
state. Two inverters now buffer each StrongARM output.

Comparator leakage at ff_hot
----------------------------

An lvt PMOS at l = 0.35 um leaks about 0.4 uA per micron at ff and 85 C, and
the comparator drew 5.8 uA. Every comparator PMOS is drawn at l = 0.5 um,
which brings it to 1.24 uA.

Solver tolerance on small decisions
-----------------------------------

At ngspice's default reltol of 1e-3 the solver's own error decided 0.2 mV
inputs at ff_hot (12 errors in the comparator bench). The comparator bench
runs at reltol = 1e-5 and the modulator deck at 1e-4.

Mirror drift at ss
------------------

OTA mirrors made of devices of unequal width drifted about 10 % apart at ss,
because the kit scales its corner threshold shift with device width. The
mirrors are built of repeated unit devices.

CMFB pole on the load gates
---------------------------

Steering the large first-stage PMOS loads from the CMFB put a pole near 1 MHz
on cmi. The CMFB steers part of the first-stage tail current instead.

Dead state in the offset bench
------------------------------

OTA1 in unity feedback through its own ports has a stable state with inputs
and outputs at vss, and the plain operating point lands in it. The offset
bench reads the offset 20 us after a supply ramp, and prints nothing when the
output common mode is more than 50 mV from vcm.

Second loop-gain crossing
-------------------------

Below a few kHz, x2 couples back into x1 through the summer's resistors, so
the integrator loop gain can cross unity there too. The AC benches take the
last falling crossing.

Summing-node capacitor
----------------------

A 0.5 pF capacitor on each summing node made a 26 ns pole with the summer's
50 kOhm, which cost about 0.5 dB of worst-case ideal SQNDR in the synthesis.
The capacitor was 8 um square (about 0.13 pF), and is 3.3 um square since the
summer's resistors were raised threefold (see Tone records at ff_hot), which
keeps the same time constant. The comparator bench showed the kickback
settling well before the next decision even with 0.5 pF.

Start-up from the rail
----------------------

The first start-up run with the OTA outputs set to vdd by .ic held the supply
at 0 at that instant, so the outputs fell to 0.23 V within 5 ns and the run
tested nothing. In that run the supply, references and inputs now start at
their final values, so the outputs begin at 1.79 V and the CMFB must pull
them off the rail (about 9 to 13 us at tt).

Synthesis records
-----------------

On shorter records the scaled tone bin landed on an even bin, the loop fell
into a cycle and one phase gave 75.6 dB. The tone bin is rounded to an odd
number. The centred loop's NTF has a third pole, because k0 does not scale
with the time constants, so it is fitted as third order.

Sizes the kit cannot draw
-------------------------

Magic's generators draw res_high_po only at five widths and MIM units of at
most 30 um square, and silently draw something else when asked for another
size. The first cut used 1.0 um and 0.5 um resistors and 49 um and 38 um
capacitors. Every resistor now names its width subcircuit
(sky130_fd_pr__res_high_po_1p41 and the others), which is also what Magic
extracts and what netgen compares, and every larger capacitor is an array of
units. The kit narrows a bar below 0.69 um by a further 0.0672 um per um of
shortfall, so ``synth/loop.py`` carries that term for the 0.35 um CMFB sense
resistors.

Loop-gain benches without an operating point
--------------------------------------------

Neither integrator has DC feedback in ota1_ac and ota2_ac. A bench resistor of
10 MOhm now sits across each C1 and of 4 MOhm across each C2, behind the
injection source. 1 MOhm across C2 was tried first. It feeds a third of x2's
common mode back to OTA2's input pair, and the operating point then settled
with the tail starved and both x2 outputs near 0.03 V at -20 C at every corner
and at 85 C at ss_cold. OTA2's tail sits at only 0.25 V at tt and -20 C. At
4 MOhm the loop figures agree with the bench without resistors to 0.005 %.
The benches print no loop figure when an OTA output is more than 0.5 V
differential or 0.1 V common mode from its operating point. The limit is
0.5 V because integ2 now has a DC gain of 8, and 0.5 mV of OTA1 offset puts
about 0.32 V on x2.

Comparator error count
----------------------

The comparator bench checked the held bit against the wanted previous
decision, so one wrong decision also failed the next one. It now checks
against the level that bit actually held. The known-answer stub in
``tests/cases`` showed it.

DAC edges and the tone record
-----------------------------

bitb was made from bit through one more inverter in the output flip-flop's
slave latch. In the whole modulator at tt (reltol 1e-5, 1 ns step limit,
Vin = +0.5 V) the differential DAC voltage crossed zero 1.45 ns after the
falling clock edge when rising and 1.59 ns after it when falling, and the
pulse areas put the two edges 0.1 to 0.2 ns apart. A 1 run is then longer
than a 0 run by a fixed amount, so the DAC error follows the number of
transitions, which is an even function of the input. The slave latch now
writes s1 and s1b at once from the master's complementary nodes m2 and m3,
and a weak cross-coupled pair holds them. The first try of that latch failed,
with bit stuck at 1, because opening the slave's pass gates shared the charge
of the output driver gates with the master's small inverters and flipped the
master. The master inverters that drive m2 and m3 are now four times wider.
After the fix the zero crossings lie 1.06 and 1.10 ns after the clock edge,
and the comparator bench still gives 0 errors in 28 decisions at tt, ss_cold
and ff_hot.

A single 8192-clock tone record is a poor measure of a small SNDR gap. The
ideal sampled loop with the built coefficients and the 1.08 centring reads
79.9 dB at the transistor bench's tone phase, and from 77.6 to 84.7 dB over
16 tone phases (mean 80.5 dB, sigma 2.2 dB), from
``python3 bench/ideal_tone.py``. The bit stream of a second-order loop is
chaotic, so any change of solver setting gives a different noise record, and
its SNDR moves by that much for no physical reason. HD2 is no better off,
because the shaped noise alone puts about -90 dBc into the three bins around
bin 18.

Crossings outside the locked corners
------------------------------------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with integ1 extracted from its layout and the
other blocks as schematics, by ``make crossings``
(``signoff sim bench/crossings.toml comparator ota1_ac ota2_ac startup_rail
modulator --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,sf,fs
--samples 0``, 35 minutes on 4 cores). The AC benches run at -20 C and 85 C at
every case. Every row held, so no case became a project row beyond
startup_rail and the existing corner rows. The table gives the worst figure
of each case.

.. list-table::
   :header-rows: 1

   * - Case
     - Density error
     - Start-up, us (rails)
     - Power, uW
     - OTA1 ugf, MHz
     - OTA1 pm, CMFB pm, deg
     - Pair vds, mV
     - OTA2 pm, CMFB pm, deg
     - Comparator errors
   * - ss, 1.98 V, -20 C, res and cap high
     - 0.00002
     - 19.8 (13.9)
     - 176
     - 5.31
     - 80.2, 69.7
     - 961
     - 87.6, 67.9
     - 0 of 28
   * - ff, 1.62 V, 85 C, res and cap low
     - 0.0025
     - 13.2 (18.8)
     - 144
     - 5.33
     - 63.6, 61.5
     - 741
     - 75.8, 59.5
     - 0 of 28
   * - ss, 1.62 V, 85 C, res and cap low
     - 0.00004
     - 14.1 (18.7)
     - 142
     - 5.39
     - 63.7, 62.2
     - 599
     - 76.9, 60.9
     - 0 of 28
   * - ff, 1.98 V, -20 C, res and cap high
     - 0.0025
     - 18.0 (12.5)
     - 178
     - 5.24
     - 80.1, 69.1
     - 1103
     - 86.8, 66.8
     - 0 of 28
   * - sf, 1.62 V, 27 C
     - 0.0025
     - 15.8 (8.7)
     - 140
     - 5.28
     - 73.7, 67.0
     - 510
     - 83.0, 65.9
     - 0 of 28
   * - fs, 1.62 V, 27 C
     - 0.00004
     - 15.8 (10.9)
     - 143
     - 4.77
     - 70.5, 64.0
     - 833
     - 79.8, 61.5
     - 0 of 28

A density error of 0.0025 is one bit in the 400 cycles counted. The R3 case
(ota2_ac at ss, 1.62 V, 85 C, res and cap low) prints 76.9 degrees of phase
margin there.

Drawn core
----------

netgen as installed does not drop dummy devices whose terminals all sit on
vss: it merged the quad's dummy transistors and the resistor array's dummy
bars into one extra device and failed the pin match. signoff's own LVS drops
shorted dummies, so the layout keeps real dummies and signoff's LVS is the
one that counts. In Magic, running ``drc check`` or ``gds write`` before
``extract all`` in one session made the res_high_po cells extract with no
devices, so the script extracts first. ``load`` reads an old .mag from the
working folder, so each script starts by emptying its own folder under
build/layout.

Run times
---------

One whole-modulator run of 520 cycles at tt with the extracted integ1 took
572 s of one core (``signoff sim signoff/redsig.toml modulator --corner tt
--samples 0 --at vin=0.5``, with the machine's 8 cores shared by about ten
simulations), against 141 s on the first cut's schematic and the plan's
3.5 minutes. The extracted core has 163 devices, because every finger of the
large transistors extracts as its own device, and 232 capacitors.

Tone records
------------

The tone record is ``make tone``: bench/tone.spice through
``signoff sim bench/tone.toml tone --corner tt``, a -6 dBFS tone at 1125 Hz
(bin 9 of 8192 clocks after 200 to settle), Hann window, noise from bin 2 to
bin 32, read by bench/spectrum.py, with no device noise, and the ideal loop on
the same record by bench/ideal_tone.py. The solver settings are the deck's
reltol and maxstep parameters, set with ``--at``. All records below are from
the schematic with estimated wire loads (integ1 not yet extracted), at tt.

.. list-table::
   :header-rows: 1

   * - Circuit
     - reltol, step limit
     - SNDR, dB
     - HD2, dBc
     - HD3, dBc
     - CPU time
   * - before the flip-flop fix
     - 1e-4, 20 ns
     - 78.2
     - -85.7
     - -82.0
     - 104 min
   * - after the flip-flop fix
     - 1e-4, 20 ns
     - 80.3
     - -95.3
     - -83.4
     - 95 min
   * - ideal sampled loop, same phase
     - exact
     - 79.9
     - -95.5
     - -81.8
     - seconds

With the fix HD2 fell by about 10 dB, to the level of the ideal loop, and the
transistor record reads above the ideal one at the same tone phase. Records
at reltol 1e-5 with a 5 ns step limit, before and after the fix, and at
1e-5 with 2 ns and 1e-6 with 5 ns before the fix, were started at the same
time. The last two were stopped after about 45 minutes to free cores, and the
1e-5, 5 ns pair after 143 and 127 minutes of one core without finishing, so
that the whole sign-off could be timed on an idle machine. The convergence of
the record against the solver settings is therefore not shown, and
``tone-record`` stays in signoff/pending with these figures. The 1e-4
records each took about 1.6 hours of one core on a loaded machine, against
38 minutes expected from the 520-cycle modulator run.

Before the model and the decimator, the whole of CI (``bash .ci/run`` with
an empty HOME in a clean clone, on this machine's 8 cores with nothing else
running) took 26 min 29 s of wall time and 153 minutes of CPU time, most of it
in the twelve extracted modulator runs.

Decimator in the modulator deck
-------------------------------

The modulator deck runs rtl/sinc3.sv in Icarus through d_cosim, behind
adc_bridge stages on clk and bit. Any XSPICE device makes ngspice cut trtol
from 7 to 1 for the whole circuit: on the first 130 cycles at tt the
transient took 67,568 timepoints instead of 34,940. The deck sets
``xtrtol=7``, which keeps the analog step control of the run without the
decimator (34,950 timepoints). The 520-cycle run at tt and Vin = +0.5 V then
printed the same density (0.75002), x1 rms and power as without it, x2 rms
191.3 mV against 192.1 mV, and ``word_error`` = 28 LSB (word 16356).

Icarus starts the decimator's inputs at 0 and resets only on a falling
rst_n, so a reset held low from time 0 never clears the registers and the
word stays unknown. The bench's rst_n starts high, falls when the supply
ramp ends and rises half a clock before the first clock edge.

Operating point of the model's block bench
------------------------------------------

The model bench first carried the loop-gain benches' 10 MOhm across C1 and
trimmed the input in ngspice until x1 sat near zero. Rin and Rdac differ by
the 1 kOhm source, which at the bench's dc gain of 40 put x1 near 0.1 V and,
through OTA2's gain of 8, x2 near 0.8 V, past the 0.5 V on-point check. The
trim itself failed at ss_cold and -20 C. Separate operating points at inputs
0.5 mV apart gave x1 of 96, 76, 56, 2 and 17 mV, and the 2 mV point had the
virtual grounds 5.8 mV apart, a false solution. The bench now puts 2.5 MOhm
across C1, holds each decision's input at exactly the reference, and rejects
any operating point with a virtual ground more than 1 mV off. The fit removes
the bench resistors' pole. OTA2's leak comes from its gain at 10 Hz, and
OTA1's from a second integ1 whose summing node the bench holds (see Tone
records at ff_hot).

The dac nodes follow x1 through R1s and R0 into the DAC's on-resistance
(6 % of the input at dc with the bench gain), so the input path's gain is
taken with the dac nodes' share removed, from a second excitation through the
references.

Under signoff the first agreement run stopped with no figure, because the
bench's scan for ngspice errors matched ``density_error``. The scan now
matches only lines that begin with an error.

Solver of the modulator deck
----------------------------

Trapezoidal integration cut a 60-cycle run at tt by 27 % against gear, but
the 520-cycle run at Vin = +0.5 V then gave a density of 0.74752 instead of
0.75002, with x1 and x2 rms within 1 %. The deck stays on gear with
reltol = 1e-4. The flip-flop of the kit's cells that loads bit takes about a
quarter of each run's time (64 s against 86 s for 60 cycles).

CI time
-------

With the model, the agreement bench, the decimator in the modulator deck, the
logic and flow benches and the two new faults, the whole of CI (``bash
.ci/run`` with an empty HOME in a clean clone of the commit "Model spectrum at
the worst corner, SNDR against level and the corner loop table", 8 cores and
nothing else running) took 42 min 48 s of wall time and passed. The
whole-modulator configuration took 40 min (spec checks 2413 s, faults
119 s). The unit tests (4 min 18 s) and the drawn core's sign-off (4 min
25 s) now run beside it. A second run on the commit "Reset release in the
datasheet's ports, and the unlisted XSPICE trtol trap on the pending list",
in the same way, passed with the same figures in 46 min 53 s (spec checks
2624 s, faults 157 s).

The time is set by the 21 whole-modulator transients (6 for density, start-up,
power and the word, 6 mismatch samples, 6 in the agreement bench and 3 short
start-ups from the rails). With all 8 cores busy each 520-cycle run took 13 to
15 minutes, against 9.5 minutes alone on an idle machine (66 s for the first
60 cycles), so the configuration is bound by CPU at about 300 core-minutes.
The plan's 3.5 minutes a run is missed by a factor of about 3. Attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - unit tests and the drawn core's sign-off beside the long configuration
     - kept; saves their 8.7 minutes of wall time
   * - trapezoidal integration
     - 27 % less time on 60 cycles, but the 520-cycle run at tt and +0.5 V
       read a density of 0.74752 instead of 0.75002; not kept
   * - KLU in place of the sparse solver
     - 13 % more time on 60 cycles; not kept
   * - reltol 3e-4
     - 29 % less time on 60 cycles, not kept, because reltol 1e-4 is what keeps
       small decisions right (see Solver tolerance on small decisions)
   * - decimator left out
     - 5 % of the run's time

After the agreement moved into the modulator bench (the agree bench and its
six transistor runs gone), the whole of CI on the commit "Tone records at
ff_hot after the summer fix", in the same way, passed in 35 min 19 s (spec
checks 1676 s, faults 400 s, unit tests 196 s beside them), with 15
whole-modulator transients. A second run in the same way on the commit
"README and datasheet: name the commit the CI time comes from" passed with
the same figures in 36 min 21 s (spec checks 1730 s, faults 428 s). The CI
time stays listed in signoff/pending with these figures.

Density step at ff_hot
----------------------

With the decimator in the deck, the ff_hot run at Vin = +0.5 V read a density
of 0.747521, 299 ones in 400 decisions. The agreement bench's transistor run
at the same corner and input, made before the decimator was added
(``signoff sim`` of the agree bench), read 300, with x1 and x2 rms 4.2 % and
9.4 % from the model. The 1 kOhm source lowers the input's gain by about
0.4 % against the DAC path (the model's input and DAC gains at tt are
-194,222 and 195,005 per second), so +0.5 V acts as about 0.498 V and 299.6
ones are expected in 400. Either count is then the input's own, and the
density sweep at tt (``make density``) shows the same single steps of
0.0025 at -0.6, -0.3 and +0.6 V. In the run with 299, x1 and x2 rms rose to
129.5 mV and 240.8 mV, 8 % and 13 % above the model's. Every row held. The
first 130 cycles at tt take the same number of transient steps with and
without the decimator to within 0.1 % (with ``xtrtol``).

Idle pattern at zero input
--------------------------

At tt and Vin = 0 the transistors settle into the six-clock cycle 001011,
with slips, where the model started at rest holds 1010. A loop with a
half-period delay and a direct path holds a family of limit cycles at zero
input, and the start selects one. bench/idle.spice (``signoff sim
bench/idle.toml idle --corner tt``, integ1 extracted, 520 cycles) writes the
decisions and x1 and x2 at every rising edge, and bench/idle_starts.py starts
the model, with no injected noise, from rest, from the transistors' state at
cycle 100 and from a grid of 13 by 13 states over +-0.3 V with either held
decision. With the summer as it is now (see Tone records at ff_hot):

.. list-table::
   :header-rows: 1

   * - Run
     - Cycle
     - x1 / x2 rms, mV
   * - transistors
     - 001011 with slips (0.371 of decisions repeat the one before)
     - 107.7 / 42.5
   * - model from rest
     - 1010
     - 54.6 / 17.7
   * - model from the transistors at cycle 100
     - 001011 with slips, the transistors' decisions for 40 cycles
     - 106.6 / 42.2

Over the grid the model ends in 1010, 0011, 001011 and four longer cycles
between them, set mostly by x1 and the held decision. Before the summer
change the transistors read 105.2 and 42.6 mV and the model from their state
103.8 and 42.8 mV, and five starts kept their cycle for 40,000 cycles. The
model holds the transistors' cycle, so nothing was added to it. The
agreement rows stay at +-0.5 V, where a single pattern holds.

Tone records at ff_hot
----------------------

The 8192-clock tone record (bin 9, -6 dBFS) at ff_hot read 76.35 to
77.51 dB on the transistors with integ1 extracted over four solver settings
and two phases, below the model's whole 16-phase range of 78.7 to 82.6 dB,
with HD3 near -81 dBc and bins 2 to 7 well above the model's. The causes
were looked for with 1110-cycle tone segments at ff_hot and tt with the loop's
inner nodes saved, read by scripts that are not kept, then with the benches
below.

.. list-table::
   :header-rows: 1

   * - Suspect
     - What was run
     - Finding
   * - OTA1's pair in weak inversion at the DAC steps
     - mean virtual ground over each DAC half-period against vin - vdac,
       ff_hot segment
     - linear within 1.7 % to 1.5 V (6.37 mV/V), far too little cubic term
   * - DAC edges
     - area of each DAC transition against the input, ff_hot segment
     - 3.3e-12 V s per volt, the same for both directions, below -110 dBc;
       levels steady within 35 uV
   * - OTA1 and OTA2 internal swing
     - first-stage outputs, ff_hot segment
     - within +-30 mV and +-20 mV, no stage near its rail
   * - the summing node through OTA1's output
     - ``bench/loop_probe.toml``, OTA1's virtual ground averaged over 64
       clocks against the input, before the fix
     - -130 uV/V and +148 uV/V^3 at ff_hot (the input error is twice this)

The summing node carries the quantizer input, and R1s carries its voltage
into x1. OTA1 holds x1 with a low-frequency transconductance that is low at
ff_hot, because the first-stage load xm3 sits at the edge of saturation
there (0.383 V across it against 0.351 V of saturation voltage, 1.85 uS of
output conductance against 0.14 uS at tt, schematic operating point), so the
current moves OTA1's virtual ground and Rin and Rdac integrate it like an
input. The quantization error then reaches the input unshaped, which is the
floor in bins 2 to 7, and the cubic part is the HD3. The model bench now
measures the virtual ground's share of x1 and of the summing node on a second
integ1 whose summing node the bench holds, and the model carries both. On the
old summer, with integ1 extracted, the summing node's share at ff_hot and
85 C was 1.34e-3, and the model without injected noise read 75.14 to
79.47 dB over 16 phases of the short record (power mean 77.70 dB), with every
transistor record of the review inside that range. Its sndr row at ff_hot and
85 C fell to 77.41 dB, under the 78 dB limit.

The circuit was mended in the summer, which is still a schematic. Three
attempts were weighed with the held-summing-node share at ff_hot and 85 C and
with the model's long record:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Share of the summing node
     - Result
   * - xm3 and the vbp diode twice as wide in OTA1 (schematic)
     - 2.0e-3 to 1.27e-3
     - too little alone, and it needs integ1 redrawn; left for that redraw
   * - summer resistors doubled, estimated in the model only
     - about half
     - 78.7 dB at ff_hot and 85 C with both shares of a tone-segment fit
       halved, too close to the limit
   * - summer resistors tripled (R0 3 MOhm), 0.35 um bars
     - 4.4e-4 (integ1 extracted)
     - kept

The narrowest bars keep R0's own distributed delay near what it was
(99.9 % of a DAC step through R0 at the summing node in 218 to 423 ns from
ff_hot to ss_cold at 85 C, against the 488 ns before the decision), and the
summing-node capacitor went from 8 to 3.3 um square to keep its time
constant. With the fix, ``bench/loop_probe.toml`` at ff_hot reads
-2.8 uV/V and -11.6 uV/V^3, with 12 uV of spread left in the 64-clock means.
At tt it read -15.5 uV/V and -39.6 uV/V^3 before and 7.2 uV/V and
-32.5 uV/V^3 after, both within about 8 uV of spread.
``make duty`` now reads 77.71 dB at ff_hot, 85 C and 52 % duty cycle, under
78 dB, and signoff/pending lists it.

After the fix the tone record at ff_hot (``signoff sim bench/tone.toml`` at
ff_hot with reltol 1e-4 and a 20 ns step limit, integ1 extracted, each about
70 minutes of one core beside other runs) reads 81.46 dB (HD3 -86.0 dBc) at
phase 0 and 81.33 dB (HD3 -82.7 dBc) at 90 degrees. The model without
injected noise reads 78.01 to 81.89 dB over 16 phases of the same record
(power mean 79.39 dB), 78.77 and 78.07 dB at those two phases, so both
records lie inside its range and above the model at their phase. The
model's summing-node share is the 10 Hz value, which is larger than the
share that the loop's segments show, so the model errs low. (Measured later
across the band, the share is flat, and the held bench lacked the DAC nodes'
part; see Summing-node share across the band.)

Agreement in the modulator bench
--------------------------------

The modulator bench is now a command that runs bench/modulator.spice through
signoff's header and netlist and, on the nominal run, the block simulations
and the model at the same input. signoff leaves SIGNOFF_SEED empty on the
nominal run and numbers the mismatch samples, which run the transistors
alone. ngspice lowers the case of a path in d_cosim's sim_args, so under a
folder with capitals Icarus could not open the decimator, and the agreement
bench's error scan did not see it. The bench links the decimator's object
into its run folder and names it from there, and its scan fails on that
message. At tt and +0.5 V the first run gave density 0.750021, x1 and x2 rms
90.18 and 191.33 mV, density gap 2.1e-5, x1 gap 2.59 % and x2 gap 0.17 %,
and two mismatch samples printed no gaps (``signoff sim`` of the modulator
bench, before the summer change).

OTA1 first-stage loads
----------------------

The loads xm3a and xm3b (30/14) sat 35 mV beyond their saturation voltage at
ff_hot and 85 C (|vds| 0.387 V against vdsat 0.351 V, output conductance
1.73 uS against 0.14 uS at tt). Their drain-source voltage is the second
stage's source-gate voltage, which is lowest there, and their saturation
voltage grows with temperature. Sizes were compared on the schematic OTA1 in
the noise bench's follower at every corner and both temperature ends, with
an operating-point and .noise sweep that is not kept:

.. list-table::
   :header-rows: 1

   * - Loads (second stage)
     - Margin at ff_hot, 85 C
     - Output conductance there
     - Density at 1 kHz, 85 C
   * - 30/14 (40/1), before
     - 35.5 mV
     - 1.73 uS
     - 75.6 nV/rtHz
   * - 30/7 (40/1)
     - 122.5 mV
     - 0.66 uS
     - 76.1 nV/rtHz
   * - 60/14 (40/1)
     - 122.5 mV
     - 0.58 uS
     - 75.7 nV/rtHz
   * - 48/8 (40/1)
     - 157.2 mV
     - 0.41 uS
     - 76.0 nV/rtHz
   * - 30/14 (20/1)
     - 108.9 mV
     - 0.59 uS
     - 75.7 nV/rtHz

The loads' share of the input noise is small at every size tried, so the
density hardly moves. A narrower second stage raises the loads' drain-source
voltage but takes a fifth off its transconductance, which the phase margin
needs. The loads are now 50/8 (400 um2 each, W/L 6.25) and the bias diode
17.15/8, in the same ratio as before. ``signoff sim signoff/redsig.toml
ota1_ac --schematic`` at every corner and both ends gives a smallest margin
of 160.5 mV (ff_hot, 85 C), in-band noise of at most 14.1 uV and at most
76.8 nV/rtHz at 1 kHz (ss_cold, 85 C), and a phase margin of at least
68.7 degrees. The model at ss_cold and 85 C on the schematic read 79.27 dB
(``signoff sim signoff/redsig.toml model --corner ss_cold --at temp=85
--schematic``) before the redraw was laid out.

The margin is read on the bench's schematic OTA1 (the one held for its own
noise), because the extracted devices are renumbered and a probe of one
would void the bench. The bench prints the extracted loads' drain-source
voltage beside it as a node voltage (load_vds_mv).

Operating points of the loop-gain benches
-----------------------------------------

At ss_cold and -20 C every analysis of ota1_ac failed dynamic gmin, true gmin
and source stepping, and ngspice took the operating point from a transient.
That point had not settled: the virtual grounds sat at 0.9246 V with the
inputs at 0.9 V and no path to supply the current through Rin, integ2's
virtual ground at 1.078 V, and the noise OTA's follower railed behind its
1 F capacitor. At ff_hot and -20 C every analysis needed true gmin stepping.
Newton converged directly once it started near the answer, so both benches
now set nodesets on the OTA outputs and virtual grounds (0.9 V), the first
stages' outputs (vdd - 0.62 V), the mirror gates from the bias blocks
(0.6 V) and the held clock's buffer in the comparator (ck low, ckb at vdd).
Without the clock buffer, ff_hot at -20 C still needed gmin stepping on the
schematic. Without the mirror gates, tt at 85 C needed it on the redrawn
integ1, and gmin stepping then left the comparator's master latch at its
metastable point (m1, m2 and m3 all at 0.875 V), which only loads the OTAs
in these benches. The logs of ota1_ac and ota2_ac at tt, ss_cold and ff_hot
at -20 C and 85 C were read for stepping and transient operating points, 12
runs on the schematic (``--schematic``) and 12 with integ1 extracted: none
remains.

Redrawn integ1
--------------

integ1 is redrawn with as few fingers as its matching allows. The count is
that of the MOS lines in the netlist that ``signoff extract
signoff/integ1.toml integ1`` writes, which is what every bench simulates.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
     - Instances
   * - input pair xm1a1, xm1a2, xm1b1, xm1b2
     - one row A B B A of 135/1.5 fingers, one end dummy each side, own tap
       ring
     - 6
   * - second-stage sinks xm6a, xm6b
     - two 64/8 fingers a side, A B and B A halves around a tap column, end
       dummies
     - 6
   * - loads xm3a, xm3b
     - two 25/8 fingers a side, A B B A
     - 4
   * - second stage xm5a, xm5b
     - two 20/1 fingers a side, A B B A
     - 4
   * - xmt1 to xmt4, xmb, xmnb, xmct, xmpb
     - one unit finger each, side by side
     - 8
   * - CMFB devices xmtc1, xmtc2, xmcd, xmc1, xmc2, xmca, xmcb, xmcm1, xmcm2
     - one finger each, in three multi-finger cells
     - 9
   * - in all (87 before)
     -
     - 37

The full-height fingers of the pair span the whole row, so each side's
centroid coincides in both directions. xm6 is split around a tap column
because 64 um fingers in one diffusion put their middles more than 15 um from
a tap (latch-up rule LU.2). xmct sits one row above the other ib units,
about 18 um away, because the column holds three unit cells in a row.

C1's units now sit 1.2 um apart. Each column carries one metal5 track a
capacitor over the top plates and one metal2 track a capacitor under the
bottom plates, and odd columns swap the two tracks. The array went from
150.1 x 195.5 um to 124.4 x 187.1 um. Its plates' couplings changed as below
(``signoff extract``, before and after, on the earlier amplifier):

.. list-table::
   :header-rows: 1

   * - Nets
     - Before, fF
     - After, fF
   * - cfp to cfn
     - 65.7
     - 251.2
   * - outp to outn
     - 126.5
     - 203.9
   * - cfp to outn, cfn to outp
     - 51.6, 29.0
     - 16.1, 15.8
   * - total on cfp, cfn
     - 1007, 1019
     - 1147, 1146

The cell measures 290.23 x 187.1 um, 54,302 um2 (79,492 before), from
``make layout``, with DRC, LVS and extraction passing. It stays above the
50,000 um2 aimed at because its devices alone take about 49,000 um2 (C1
about 23,300, the Rin and Rdac array about 11,300 and the amplifier about
12,600), and the three columns west of C1 are 153, 139 and 134 um tall
against C1's 187 um. Getting closer would need the Miller capacitors stacked
over the transistors. cmo, cmi, vcm and ib are labelled on pads inside the
block rather than on its edge.

Failures met while drawing:

- Dummies that shared a diffusion stripe with the pair tied that stripe to a
  drain, so LVS kept them as devices. The dummies are separate diffusions
  with every terminal on the ring.
- The left dummies' metal2 tie missed one stripe and left a diffusion
  floating, which LVS read as 14 nfets against 12.
- A via on ib lay 0.3 um from a Miller capacitor's bottom plate (capm.2b_a
  in KLayout, 1.2 um) and the cms route on metal3 ran within 1.34 um of a
  sense capacitor's plate (capm.11 in Magic). The via moved into the bias
  row and the route onto the plate's metal4 strip.
- ca, cb and cmo leave and arrive in different orders, so one of them must
  change layer. cmo runs on metal2.

With integ1 extracted, ota1_ac now gives a smallest unity-gain frequency of
5.03 MHz (ss_cold, 85 C, 5.16 MHz before) and a smallest phase margin of
60.5 degrees (ff_hot, 85 C, 63.3 degrees before), from ``signoff sim
signoff/redsig.toml ota1_ac --corner tt,ss_cold,ff_hot``. The planted
layout fault (res_chain_link_missing) was regenerated against the new script
and still fails LVS (``signoff run signoff/integ1.toml --only faults``).

Run costs
---------

One 520-cycle run of the modulator deck at tt and Vin = +0.5 V, with
``rusage all`` after the transient (``make cost``, whose recipe was run by
hand in the older copies), from a git worktree of each step's commit. The
three ran at once on this machine's 8 cores with nothing else heavy running.

.. list-table::
   :header-rows: 1

   * - Step (commit)
     - MOS instances in the run
     - Timepoints
     - Analysis time, s
     - Device evaluation, s
     - Ratio
   * - before ("CI time of the run on the final docs commit")
     - 204
     - 141,473
     - 249.5
     - 172.2
     - 1
   * - bit load an inverter input ("Bit load: one kit inverter input")
     - 182
     - 138,387
     - 209.6
     - 143.1
     - 0.84
   * - integ1 redrawn, loads 50/8 ("Loop-gain benches: nodesets on the bias
       block's mirror gates too")
     - 132
     - 139,428
     - 153.9
     - 103.3
     - 0.62

The cost follows the MOS count (0.65 of it after both steps), and the
timepoints hardly move. The flip-flop cost 16 % of a run here, less than the
third measured at the review with an ideal capacitor in its place. Half of
the first run's cost would need about 100 MOS instances in the run, and the
comparator (51), OTA2 (25) and the bias block (13) are still schematics.
The density, x1 and x2 rms, power and word of the three runs were 0.74752,
91.1 mV, 181.3 mV, 158.5 uW and 32 LSB before, the same with the inverter
(x2 rms 182.3 mV), and 0.75002, 93.0 mV, 188.7 mV, 159.3 uW and 34 LSB after
the redraw. The loads were changed in the schematic together with the
redraw, so no run stands between those two steps.

Clock duty cycle after the redraw
---------------------------------

``make duty`` on the redrawn integ1 (model, injected noise, the lowest of
four tone phases, dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - 48 %, -20 / 85 C
     - 52 %, -20 / 85 C
   * - tt
     - 80.28 / 79.76
     - 81.23 / 79.65
   * - ss_cold
     - 79.68 / 77.97
     - 78.87 / 78.85
   * - ff_hot
     - 80.22 / 80.69
     - 78.15 / 78.56

ff_hot at 85 C and 52 %, 77.71 dB before, now reads 78.56 dB, because the
loads' headroom halved OTA1's leak there (the model bench's leak1 and
sum_leak1 went from 620 and 216 to 293 and 102 per second). ss_cold at 85 C
and 48 % fell from 78.50 to 77.97 dB, 0.03 dB under 78 dB, where the leaks
hardly moved (137 and 44 before, 132 and 42 now) and the model's four phases
spread by about half a dB. ``duty-cycle`` stays
in signoff/pending with that figure.

CI time after the redraw
------------------------

The whole of CI (``bash .ci/run`` with an empty HOME in a clean clone of the
commit "Notes, review, datasheet and pending: OTA1's loads, the loop-gain
benches' operating points, the redrawn integ1, run costs and the duty cycle
after the redraw", with the shared folder beside it) passed in 11 min 10 s
of wall time on this machine's 8 cores: 256 counted, none failed, both
configurations SIGNOFF PASS. The whole-modulator configuration's spec checks
took 468 s and its faults 188 s, and the unit tests (103 s) and the drawn
core's configuration ran beside it, all started at once by ``make check``.
The earlier 35 and 36 minutes were measured in other sittings on a slower
machine, where one 520-cycle run took about twice as long as the 249.5 s it
took here on the commit before this work, so the two wall times are not a
ratio. The run-cost ratio of 0.62 (Run costs) is the like-for-like figure.
``ci-time`` has left signoff/pending.

``make test`` in a fresh clone with an empty HOME built the model and the
decimator's object first and passed its 254 tests.

Summing-node share across the band
----------------------------------

The model bench's second integ1 (bench/model_blocks.spice) no longer has its
summing node held. The summer drives it, as in the loop, with the DAC's own
devices on the DAC nodes, its own bias and references, and a comparator as
the summer's load. Two excitations at 100 Hz, 1 kHz and 4 kHz, one at the
input and one at the summer's x2 ports, move x1 and the summing node in
different proportions, so bench/model_parameters.py solves at each frequency
for both terms of the first integrator's rate error,
(|gain_in| + |gain_dac|) vg + gain_dac dac = -(leak1 x1 + sum_leak1 sum),
and averages their real parts over the three frequencies.

The summing node reaches the input by two paths. R1s carries its current
into x1, where OTA1's finite transconductance turns it into a virtual-ground
error, and R0 carries its current into the DAC nodes, which the DAC's
on-resistance and the references' 50 Ohm move by about 1.5e-4 of the
summing node's voltage (ff_hot, 85 C, in an AC deck of the same circuit that
is not kept), and Rdac takes that move in like an input. The bench that held
the summing node had ideal DAC levels and saw only the first path. Per second, from the model bench with integ1 extracted
(``signoff sim signoff/redsig.toml model --corner tt,ss_cold,ff_hot --at
temp=-20,27,85``) and from the same bench on the commit before this work:

.. list-table::
   :header-rows: 1

   * - Corner
     - leak1, held / in band
     - sum_leak1, held at 10 Hz
     - sum_leak1, virtual ground alone in band
     - sum_leak1 with the DAC nodes (share)
   * - tt, -20 C
     - 151.2 / 150.6
     - 47.6
     - 47.5
     - 73.4 (1.85e-4)
   * - tt, 27 C
     - 160.4 / 159.5
     - 52.0
     - 51.8
     - 79.1 (2.03e-4)
   * - tt, 85 C
     - 175.6 / 174.9
     - 58.3
     - 58.2
     - 86.6 (2.30e-4)
   * - ss_cold, -20 C
     - 122.2 / 120.7
     - 36.7
     - 36.3
     - 59.6 (1.89e-4)
   * - ss_cold, 27 C
     - 127.3 / 126.1
     - 39.4
     - 39.1
     - 63.5 (2.06e-4)
   * - ss_cold, 85 C
     - 131.8 / 131.0
     - 41.9
     - 41.7
     - 66.7 (2.23e-4)
   * - ff_hot, -20 C
     - 207.0 / 206.7
     - 68.7
     - 68.6
     - 101.3 (1.95e-4)
   * - ff_hot, 27 C
     - 227.4 / 226.7
     - 77.4
     - 77.2
     - 112.4 (2.21e-4)
   * - ff_hot, 85 C
     - 293.2 / 292.6
     - 102.0
     - 101.9
     - 138.8 (2.82e-4)

The share is the summing-node term over |gain_in| + |gain_dac|. The third
column is the new bench's solution with the DAC nodes' move left out. Over
the band the real part of sum_leak1 stays within 0.01 % and that of leak1
within 0.5 %, so one real figure a corner carries both; the imaginary part of
the x1 term is OTA1's lag, which the integrator fit already carries. The
virtual ground's part equals the 10 Hz value within 1.1 %, so R20's reading
that the 10 Hz share is larger than the share in the running loop does not
hold. What the model lacked was the DAC nodes' part, 36 to 64 % more, most
at ss_cold, where OTA1's virtual-ground part is smallest. The model's
summing-node term is now larger at every corner.

Summer size on the redrawn integ1
---------------------------------

A lighter summer, every resistor at two thirds (R0 2 MOhm in 8 units of
l = 250.63 um, R1s 172.9 kOhm, R2s 268.3 kOhm, the summing-node capacitors
4 um square), was measured in the same bench at ff_hot and 85 C on the
extracted integ1 (``signoff sim signoff/redsig.toml model --corner ff_hot``
in a copy of the tree with spice/summer.spice so scaled, not kept): leak1
343.2 and sum_leak1 207.9 per second, against 292.6 and 138.8 for today's
summer, both paths growing as the resistors shrink. Its share is half as
large again, so today's summer stays (R0 3 MOhm, R1s 259 kOhm, R2s
402 kOhm), with the reason beside its devices. The summing-node capacitors'
comments give the time constant that the model's block simulation measures,
1/summer_pole: 6.7 ns at tt, 27 C, 5.2 to 5.4 ns at ff_hot and 8.2 to
8.6 ns at ss_cold.

Operating points of the model's block bench
-------------------------------------------

The model's block bench (bench/model_blocks.spice) failed to converge
directly at most corners. On the commit before this work the logs at
-20 C and 27 C at every corner, and at tt and 85 C, held 68 stepping
messages each, and 4 to 17 of each run's operating points (one for every
analysis) came from ngspice's transient fallback. With nodesets alone, as in
ota1_ac, the low decision at tt and 27 C still failed every stepping method
and came
from an unsettled transient: x1 at -1.78 mV where the high decision gives
+21.08 mV, and the virtual grounds' common modes 11 mV (first) and 38 mV
(second, against x1's) off, where a settled point stays within 0.4 mV. That
put the model's offset at -0.95 mV at tt, 27 C, and at 1.06 mV (ff_hot,
-20 C) and 1.18 mV (ss_cold, 27 C) on the commit before; settled points give
at most 1.3 uV. Each part of the bench converged on its own with true gmin
stepping, and the whole did not.

The bench now sets nodesets on the OTA outputs and virtual grounds, OTA1's
and OTA2's first stages, the bias mirror gates and the comparators' held
clock buffers, and a 1e12 Ohm shunt on every node (``.option rshunt``),
which moved x1 by 0.03 % against the stepped solution of the main loop
alone. Every log at tt, ss_cold and ff_hot at -20 C, 27 C and 85 C now shows
a direct convergence. model_parameters.py rejects an operating point whose
first virtual ground's common mode is 5 mV or more from vcm, or whose second
is as far from x1's. A nodeset inside integ1 names the schematic's
hierarchy (xi1.xota.d1a), while the extracted cell is flat (xota_d1a), and a
command bench's deck is not rewritten by signoff as a plain deck is; the Tcl
that writes the deck gives such a nodeset the flat name when the listed
cell's netlist has it (bench/model_common.tcl, tests/test_flat_nodesets.py).

ngspice writes its stepping notes to stderr, which the bench's log shares
with the printed figures, and one note landed inside a printed value
(``share_x2_1k_x1 = -1.634078Note: Starting dynamic gmin stepping``). The
parameter reader refused the figure and the run failed, as it should; with
direct convergence the notes are gone.

Other terms against temperature
-------------------------------

- The DAC's moment. In a copy of the comparator bench with the DAC nodes
  saved (not kept), the differential DAC output crosses zero 0.78 to
  0.90 ns after the falling clock edge at ff_hot, 0.99 to 1.13 ns at tt and
  1.31 to 1.48 ns at ss_cold, from -20 C to 85 C, with rising and falling
  crossings within 0.05 ns of each other. The model moves the DAC at the
  falling edge. The delay is under a tenth of the model's 19.5 ns step, which
  ``make duty`` moves by a whole step, and temperature moves it by 0.15 ns
  at most, so it is left out.
- The OTAs' gain and bandwidth are measured at each corner and temperature
  by the block simulation and carried as leak1, lag1, leak2 and lag2; the
  table above and the corner table in the datasheet give them.

Clock duty cycle with the share across the band
-----------------------------------------------

``make duty`` with the model's new share and settled operating points
(model, injected noise, the lowest of four tone phases, dB):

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

Every figure is at least 78 dB, the lowest 78.32 dB at ff_hot, 85 C and
52 %, and ``duty-cycle`` has left signoff/pending. ss_cold at 85 C and 48 %,
77.97 dB after the redraw, reads 78.36 dB, although sum_leak1 there rose from
42 to 67 per second. One long record's lowest phase moves by several tenths
of a dB when a parameter moves in its sixth digit (78.36 and 79.09 dB at
ss_cold, 85 C and 50 % from two runs during this work whose operating points
differed only so far), which is the size of the margin at two of the twelve
points (0.36 and 0.32 dB).

Tone records on the redrawn integ1
----------------------------------

Six transistor records, each the recipe of ``make tone`` (``signoff sim
bench/tone.toml tone --corner ff_hot --samples 0 --at phase=0,90`` and
``... --corner ss_cold --samples 0 --at phase=0,90 --at temp=-20,85``, run
by hand into build/sim/tone_ff_hot and build/sim/tone_ss_cold, then
``python3 bench/tone_summary.py`` on their run folders), reltol 1e-4 and a
20 ns step limit, integ1 extracted, the six side by side on this machine's
8 cores, about 55 minutes each. The model beside each is the final one of
this work (the share with the DAC nodes, settled operating points). The
datasheet's tone tables give the figures; in short:

.. list-table::
   :header-rows: 1

   * - Corner
     - Records, 0 / 90 degrees, dB
     - Model's range, dB
     - Power means, records / model, dB
   * - ff_hot, 85 C
     - 80.47 / 77.57
     - 78.25 to 83.13
     - 78.78 / 79.61
   * - ss_cold, -20 C
     - 78.55 / 77.46
     - 75.43 to 83.00
     - 77.97 / 79.21
   * - ss_cold, 85 C
     - 77.09 / 76.81
     - 77.18 to 83.24
     - 76.95 / 79.33

Three records lie inside the model's range and three below it, by 0.68 dB
(ff_hot, 90 degrees), 0.08 and 0.37 dB (ss_cold, 85 C). The power means lie
within 1.5 dB at ff_hot (0.83 dB) and at ss_cold, -20 C (1.24 dB), and not
at ss_cold, 85 C, where the model reads 2.38 dB above the records. The two
ff_hot records differ by 2.9 dB, as much as the model's own spread, and
both sit below the records of the review on integ1 before its redraw
(81.46 and 81.33 dB). At ss_cold, 85 C the harmonics lie 5.4 dB or more
under the noise and distortion (HD2 -84.4 and -88.7 dBc, HD3 -82.2 and
-88.5 dBc, against 76.8 and 77.1 dB), so the difference there is a floor in
the band, not distortion. In the modulator bench the model's x1 and x2 rms
lie within 3.4 % of the transistors' at every corner. One cause that could
put a floor in the record is the solver: on an 8192-clock record at tt (kit
notes) reltol 1e-4 read 77.3 dB where 1e-5 read 79.7 dB. The records at
reltol 1e-5 below test it.

The same six records at reltol 1e-5 (``--at reltol=1e-5``, into
build/sim/tone_ff_hot_1e5, tone_ss_cold_1e5 and tone_ss_cold_cold_1e5, side
by side, 100 to 104 minutes each):

.. list-table::
   :header-rows: 1

   * - Corner
     - Records, 0 / 90 degrees, dB
     - Inside the model's range
     - Power means, records / model, dB
   * - ff_hot, 85 C
     - 78.81 / 79.05
     - both
     - 78.93 / 79.61
   * - ss_cold, -20 C
     - 83.54 / 80.36
     - 90 degrees; 0 lies 0.54 dB above
     - 81.67 / 79.21
   * - ss_cold, 85 C
     - 79.33 / 82.15
     - both
     - 80.52 / 79.33

The records moved by -1.7 to +5.3 dB. At 1e-4 their noise in bins 19 to 32
(2.4 to 4 kHz, where the shaped noise lies) was 1.7 to 3.2 dB above the
model's at the same phase while bins 2 to 6 were not; at 1e-5 that part fell
by 1.5 to 5.6 dB. So the 1e-4 records' deficit was mostly the solver's. At
1e-5 the power means lie within 1.5 dB at ff_hot (the model 0.68 dB above)
and at ss_cold, 85 C (the model 1.19 dB below), and not at ss_cold, -20 C,
where the model reads 2.46 dB below, the safe side. The cause there was not
found: its phase-0 record moved by 5.0 dB between the two solver settings,
more than the difference, and 1e-6 (some hours a record) was not run, so
the records are not converged in the solver, and two records of 8192 clocks
against a model range of 7.6 dB at that corner leave the power mean
uncertain by about as much. signoff/pending keeps the corner as
``model-tone-records``. Where the model reads above the records, at ff_hot,
85 C, the sndr row's margin there shrinks from 1.19 to 0.51 dB.

CI on the share across the band
-------------------------------

The whole of CI (``bash .ci/run`` with an empty HOME in a clean clone of the
commit "README and datasheet: which CI run each results row comes from",
with the shared folder beside it) passed in 11 min 45 s of wall time on this
machine's 8 cores: 265 counted, none failed, integ1 and redsig SIGNOFF PASS
(redsig's spec checks 543 s, its faults 146 s). The circuit's rows read as on
the commit before this work. The model's rows read 80.69 / 79.78 dB at tt,
79.50 / 79.29 dB at ss_cold and 78.91 / 79.19 dB at ff_hot (-20 / 85 C), the
worst 78.91 dB at ff_hot and -20 C; the agreement rows 0.00253 (density,
ss_cold, -0.5 V), 2.91 % (x1, ss_cold, +0.5 V) and 3.40 % (x2, tt, -0.5 V),
against 6.93 % and 7.39 % before; the planted summer fault 69.48 to
71.40 dB. signoff/pending holds ``model-tone-records``.

After that run one commit moved the SNDR power mean into bench/spectrum.py
(``power_mean``), which phase_summary and tone_summary.py now share. The
whole of CI on that commit ("Power mean of SNDR records in one place: ...")
in a fresh clone, in the same way, passed in 11 min 6 s: 265 counted, none
failed, integ1 and redsig SIGNOFF PASS, with the same model rows (worst
78.908 dB, ff_hot, -20 C).

Drawn leaf blocks
-----------------

integ2, the summer, the bias block, the comparator and the DAC are drawn by
their own scripts under layout/, which share the drawing procedures in
layout/common.tcl (the resistor bar array and its nested series links
included). Figures from ``signoff run signoff/blocks.toml`` on the final
layouts (capacitance only):

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - MOS extracted / schematic
     - Wiring, fF
     - Matching
   * - integ2
     - 157.1 x 147.7
     - 32 / 25
     - 1113
     - pair A B B A with end dummies in a tap ring, loads and second stage
       interdigitated, sinks split by a tap column, R2's 16 units interleaved
       with two dummies a side, C2 in two stacks of three
   * - summer
     - 55.9 x 153.6
     - 0 / 0
     - 83
     - R0, R2s and R1s in one row of 56 bars with two dummies a side, p and
       n units of each chain alternating, chain ends side by side at the
       summing node
   * - bias
     - 82.5 x 138.6
     - 19 / 15
     - 233
     - NMOS and PMOS units in one row each with end dummies, divider units
       above and below vcm interleaved
   * - comparator
     - 37.2 x 57.0
     - 51 / 51
     - 283
     - two halves mirrored about the vss axis, mirrored nets on tracks of
       the same index
   * - dac
     - 8.5 x 52.0
     - 4 / 4
     - 41
     - legs mirrored about vrefp, both PMOS in one well on vrefp

Three schematics changed so that they could be drawn. R1s, R2s and R0 were
split into 2, 3 and 23 units of 129 to 134 um (synth/loop.py's UNITS), and
the bias divider into 10 units a side of 126.11 um, with their totals kept,
so that no block is 400 um tall. The estimated wire capacitors inside the
drawn blocks were removed.

Bias mirror at ff_hot
---------------------

The bias block's new row failed on the schematic: ib1 and ib2 came 4.41 %
high at tt, 1.49 % at ss_cold and 6.97 % at ff_hot, against at most 5 %.
The 2 uA NMOS mirror's drain sits at vdd minus the PMOS diode's vsg (1.47 V
at ff_hot, 85 C) while its diode sits at 0.57 V, and the PMOS outputs sit at
vdd minus the OTA's bias diode, so both mirrors gain; at ff_hot the NMOS
mirror gave 4.6 % and the PMOS 2.3 %. Units of l = 8 gave 4.89 % and l = 16
4.86 %, so longer devices were no cure. Fix: a cascode diode (nfet_01v8_lvt,
5 uA) on the input units and a cascode of the same density on the mirror,
so the units' drains sit together. The row now reads 0.40 to 2.34 % over the
corners at -20 and 85 C. The ibias pin rises to 1.32 V at ss_cold, -20 C
(0.57 V before), which leaves 0.30 V for the current source that feeds it.

The first CI run with the cascoded bias block (on "integ2, summer, bias,
comparator and DAC drawn in Magic ...") failed: the model's block bench found
no operating point by gmin or source stepping at tt and ff_hot at -20 C and
at ss_cold, and the transient fallback left the integrators off their point,
so the model and modulator benches stopped at ss_cold (-20 C and +0.5 V) and
the summer fault could not be judged. The loop-gain benches took the same
fallback at ff_hot, -20 C and ss_cold, 85 C. The nodesets put the bias
block's mirror gates near an NMOS diode's vgs but left the ibias pin, now two
gates up, at zero. Fix: nodesets on the ibias pin (1.25 V), the cascodes'
sources and the PMOS diode in every bench that holds a bias block; every
operating point of ota1_ac and ota2_ac at those points now converges
directly, with the same figures. The second CI run still failed at tt,
-20 C, where the model's block bench found no direct point, with or without
those nodesets, while without the 1e12 Ohm shunt tt at 27 C failed instead.
Fix: ngspice's transient fallback (optran) runs for 3 ms instead of 10 us,
60 times the slowest bench time constant; at tt, -20 C its point lies within
0.05 mV of the direct one found without the shunt (x1 23.750 against
23.751 mV), and the block bench's check of the virtual grounds still
guards every point.

Summing-node wiring
-------------------

The first drawn summer linked consecutive units of each chain by metal2
tracks across the array. Its extraction put 4 to 7.6 fF on every inner node
and 11 to 12 fF on sump and sumn, and the summing-node time constant rose
from 6.7 ns (schematic, tt) to 10.6 to 11.2 ns at tt and 13.0 to 13.8 ns at
ss_cold, against at most 12 ns. Fix: the units of a chain sit side by side
with nested metal1 links, and all chain ends meet at the summing node; inner
nodes carry at most 2 fF and sump and sumn 6.5 and 6.2 fF. The row reads
6.4 to 10.1 ns with the comparator extracted as its load.

Comparator offset after drawing
-------------------------------

The first drawn comparator decided every -0.2 mV input of the comparator
bench high at tt and ff_hot at -20 C (4 errors in 28), and right at the
other four points. The tail's metal3 tracks stopped at their own links, so
the latp link crossed both and the latn link neither (0.469 against 0.315
fF). Fix: the tail tracks run one pitch past the latn link (0.454 against
0.470 fF), and the bench reads 0 errors and 28 decisions at every corner at
-20 and 85 C. A small offset is left: at tt and -20 C the decision flips
between -0.2 and -0.1 mV, from the tail's gate stub, which only one half
has (xn to ck 1.22 fF against 1.12 fF for xp). The loop's integrators
suppress an offset of that size at the comparator, so it was left.

Run costs with every block drawn
--------------------------------

One 520-cycle run of the modulator deck at tt and Vin = +0.5 V with
``rusage all`` after the transient (``make cost`` here, its recipe by hand in
the two older worktrees), the three at once on this machine's 8 cores:

.. list-table::
   :header-rows: 1

   * - Drawn
     - MOS instances in the run
     - Timepoints
     - Analysis time, s
     - Device evaluation, s
     - Ratio
   * - first integ1 ("CI time of the run on the final docs commit")
     - 204
     - 141,473
     - 286.1
     - 197.0
     - 1
   * - redrawn integ1 alone ("Loop-gain benches: nodesets on the bias
       block's mirror gates too")
     - 132
     - 139,428
     - 168.6
     - 112.5
     - 0.59
   * - every leaf block
     - 145
     - 142,289
     - 207.4
     - 132.7
     - 0.73

Drawing the other blocks added 13 MOS instances (7 in OTA2, its pair's two
dummies and split fingers, and 6 in the bias block, its two cascodes and four
dummies) and their wiring capacitors, and cost 1.23 times the run with integ1 alone drawn. The plan's
aim of about half the first run's cost is not reached; ``run-cost`` stands
in signoff/pending with these figures. Density, x1 and x2 rms, power and
word read 0.75005, 91.3 mV, 193.8 mV, 157.8 uW and 33 LSB with every block
drawn, against 0.75002, 93.0 mV, 188.7 mV, 159.3 uW and 34 LSB.

