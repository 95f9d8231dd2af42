Redsig datasheet
================

Redsig is a second-order continuous-time sigma-delta modulator with a CIFF
loop, a 1-bit quantizer and an NRZ resistor DAC. It samples at 1.024 MHz with
an OSR of 128, so the signal band is 4 kHz. The comparator decides at the
rising clock edge and its output flip-flop moves the DAC at the falling edge,
half a period later. A direct DAC path into the summing node compensates that
delay. The first integrator (integ1) is drawn and signed off after extraction,
and the other blocks are schematics. The figures below say where each comes
from.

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
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions are -20 to 85 C. The bit density follows
(1 + Vin/Vref)/2.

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
     - res_high_po 0.69 um, 8 units of l = 131.59 um
   * - C2
     - 4.17 pF a side
     - cap_mim_m3_1, 3 units of 26.2 um square
   * - R1s, R2s, R0
     - 87.2 kOhm, 137 kOhm, 1 MOhm
     - res_high_po 0.69 um, R0 in 8 units

Rin stays above 208 kOhm at the low corner and -20 C, so the 1 kOhm source
moves the gain by less than 0.48 %. The x1 and x2 swings are sized to 0.54 V
and 0.9 V differential peak at the -27 % end.

Layout
------

integ1 is drawn by layout/integ1.tcl from the kit's Magic device generators:
the resistor array on the west, OTA1 in the middle and C1 on the east. OTA1's
input pair is a common-centroid quad with dummies and a guard ring, its loads
and output stage are interdigitated, and its current sources are a row of
unit devices. The 32 Rin and Rdac units share one row, interleaved so that the
four legs share a centroid, with two dummy bars at each end. C1's 24 units
form a 4 by 6 checkerboard with the top plates on the virtual ground. The
cell measures 406.6 by 195.5 um (79,492 um2, from ``signoff run
signoff/integ1.toml``).

.. image:: integ1_layout.png
   :width: 600

The picture is made by ``klayout -zz -r doc/layout_png.py -rd
gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png`` after
``make layout``.

Results
-------

From ``make check`` in a clean clone (``signoff run signoff/integ1.toml`` and
``signoff run signoff/redsig.toml``) at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).
integ1 is simulated as extracted from its layout with capacitance only, and
the other blocks as schematics with estimated wire loads. The AC rows run at
-20 C and 85 C at each corner. Noise figures are estimates from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - density error, Vin = +0.5 / -0.5 V
     - 0.00002 / 0.00002
     - 0.00003 / 0.00003
     - 0.00002 / 0.00003
     - 0.02
   * - start-up, us (from the rails)
     - 15.9 (7.0)
     - 19.0 (11.2)
     - 13.6 (19.1)
     - 50
   * - power, uW
     - 159
     - 140
     - 179
     - 300 at tt
   * - x1 rms, mV (Vin = +0.5 V)
     - 90.2
     - 72.1
     - 124.1
     -
   * - x2 rms, mV (Vin = +0.5 V)
     - 192
     - 174
     - 232
     -
   * - OTA1 offset sigma, mV (30 samples)
     - 0.268
     - 0.272
     - 0.265
     - 1.2
   * - OTA1 offset mean, mV
     - -0.046
     - -0.045
     - -0.046
     - +-0.5
   * - OTA1 loop unity-gain frequency, MHz (-20 / 85 C)
     - 7.65 / 5.29
     - 7.65 / 5.06
     - 7.81 / 5.51
     - 4
   * - OTA1 phase margin, deg
     - 76.0 / 72.0
     - 83.5 / 79.7
     - 66.7 / 63.9
     - 55
   * - OTA1 CMFB phase margin, deg
     - 66.7 / 65.6
     - 70.9 / 69.4
     - 61.9 / 61.7
     - 45
   * - OTA2 phase margin, deg
     - 87.3 / 81.8
     - 93.4 / 87.1
     - 80.2 / 76.0
     - 45
   * - integ1 input noise 23 Hz to 4 kHz, uV (-20 / 85 C)
     - 11.5 / 13.7
     - 11.9 / 14.1
     - 11.1 / 13.2
     - 18 budget
   * - OTA1 noise at 1 kHz, nV/rtHz (-20 / 85 C)
     - 65 / 76
     - 66 / 76
     - 65 / 76
     - 100

The offset rows come from 30 fixed-seed mismatch samples a corner on the
extracted integ1 alone, with OTA1 in unity feedback through integ1's ports.
The comparator
makes no wrong decision in 28 at any corner. The crossings outside these
corners are tabled in doc/design_notes.rst, and every row held there too.

The model SNDR and the decimator are not built in this revision.
