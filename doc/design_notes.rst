Design notes
============

Failures met while building the first cut, each with its cause and the fix
taken. Figures are from the schematic with estimated wire loads, run with
``signoff sim`` at the corner named.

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

Run time
--------

One whole-circuit modulator run of 520 cycles at tt took 141 s on one core
(``signoff sim signoff/redsig.toml modulator --corner tt``), against the
plan's 5 minutes. The decimator is not in that run yet.
