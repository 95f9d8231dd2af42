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
The capacitor is 8 um square (about 0.13 pF). The comparator bench showed the
kickback settling well before the next decision even with 0.5 pF.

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
