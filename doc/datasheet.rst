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

Results
-------

From ``signoff run signoff/redsig.toml`` (run by ``make check``) on the
schematic with estimated wire loads, at tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low). The AC rows run at -20 C and 85 C at each corner. Noise figures are
estimates from .noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - density error, Vin = +0.5 / -0.5 V
     - 0.00005 / 0.00005
     - 0.00007 / 0.00007
     - 0.0025 / 0.0025
     - 0.02
   * - start-up, us
     - 15.7
     - 19.0
     - 13.4
     - 50
   * - power, uW
     - 159
     - 141
     - 179
     - 300 at tt
   * - x1 rms, mV (Vin = +0.5 V)
     - 94.6
     - 76.5
     - 130.9
     -
   * - x2 rms, mV (Vin = +0.5 V)
     - 183
     - 178
     - 225
     -
   * - OTA1 offset sigma, mV
     - 0.278
     - 0.281
     - 0.279
     - 1.2
   * - OTA1 loop unity-gain frequency, MHz (-20 / 85 C)
     - 8.87 / 5.95
     - 9.31 / 5.74
     - 8.93 / 6.19
     - 4
   * - OTA1 phase margin, deg
     - 82.5 / 78.1
     - 90.3 / 86.6
     - 73.3 / 69.3
     - 55
   * - integ1 input noise 23 Hz to 4 kHz, uV (-20 / 85 C)
     - 11.6 / 14.0
     - 12.0 / 14.1
     - 11.4 / 16.1
     - 18 budget
   * - OTA1 noise at 1 kHz, nV/rtHz (-20 / 85 C)
     - 65 / 76
     - 66 / 76
     - 65 / 76
     - 100
   * - comparator resolve time, ns
     - 1.58
     - 2.03
     - 1.38
     -

The model SNDR, the extracted OTA1 figures and the decimator are not built in
this revision.
