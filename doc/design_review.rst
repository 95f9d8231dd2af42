Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand and with short calculations of the sampled loop, and ran no circuit
simulation. A second reading of the plan added the noise case R1. The table
keeps each failing case, the fix taken and the test or run that covers it.
Where the covering part is not built yet, its row in ``signoff/pending`` says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - res_high_po rises with temperature, so the time-constant spread runs
       from -27 % (res and cap low, -20 C) to +32 % (high, 85 C), wider than
       the locked corners show. At +32 % the SNDR fell to about 77.7 dB.
     - serious
     - The centring is computed over the whole spread, swings are sized at
       -27 %, and the SNDR row runs at both temperature ends of every corner.
     - ``sndr`` row (model, pending); centring sweep in
       ``tests/test_synth.py``
   * - D2
     - With about 80 dB of ideal SQNDR, a 4 MHz OTA lag at ff_hot took the
       SNDR to 77.9 dB.
     - serious
     - Both OTAs are designed for about 7 MHz at typical, the synthesis
       includes each corner's lag, and the noise budget is 18 uV.
     - ``ota1_ugf`` row; ``sndr`` row (pending)
   * - D3
     - pfet_01v8 has a threshold of 1.14 V at ss and -20 C, which leaves the
       NMOS input pair in triode at 1.62 V.
     - serious
     - Every PMOS is pfet_01v8_lvt, and at least 0.15 V stays across the
       input pair at ss_cold.
     - ``ota1_pair_vds`` project row; density and OTA rows at ss_cold
   * - D4
     - A loop with a dead second integrator settles to the same 1110 pattern
       at +0.5 V, so bit density cannot see the loop order.
     - serious
     - The modulator bench prints the rms of x1 and x2, and the agreement
       bench holds them against the model.
     - ``x1_rms_mv`` and ``x2_rms_mv`` from ``modulator``; ``x1_gap`` and
       ``x2_gap`` rows and the x2 fault (pending)
   * - D5
     - A CMFB latched at a rail settles at once and passes a start-up figure
       taken against the final value.
     - serious
     - ``startup_us`` counts until both output common modes stay within
       20 mV of vcm, and a second run starts the OTA outputs at vdd.
     - ``startup`` row; ``startup_rail`` project row
   * - D6
     - A systematic offset of 20 mV moves the density by only 0.01, and the
       sigma row cannot see it.
     - serious
     - The mean of the offset samples is held within 0.5 mV.
     - ``ota1_offset_mean`` project row
   * - D7
     - The decimator acts on the bit stream during the run but was left out
       of the whole-circuit simulation.
     - serious
     - The modulator bench runs the decimator RTL through d_cosim and prints
       the settled word.
     - ``word_error`` row (decimator not built, pending)
   * - D8
     - The reference at 1.4 V forward-biases the DAC PMOS wells while vdd
       ramps from 0.
     - minor
     - The DAC PMOS wells sit on vrefp, the benches ramp the references with
       vdd, and power is averaged over cycles 100 to 500.
     - ``startup`` and ``power`` rows
   * - D9
     - With the centring the typical corner builds a loop that is not the
       specified NTF. The plan estimated k1 = 0.891, k2 = 0.286 and an
       out-of-band gain of 1.66. The synthesis (centring 1.08) gives
       k1 = 0.837, k2 = 0.2525 and a third-order NTF with an out-of-band gain
       of 1.49, because k0 does not scale with the time constants.
     - minor
     - The synthesis tests the uncentred set against L(z) and the built set
       against its own scaled loop. The datasheet gives the NTF built at each
       corner.
     - ``tests/test_synth.py``; datasheet table (pending with the model)
   * - D10
     - The half-period loop delay is the clock's high time, and a 55 % duty
       cycle took the ideal SQNDR at ff_hot to 78.4 dB.
     - minor
     - The datasheet allows 48 to 52 % and gives the model's SNDR at both
       ends.
     - model runs at 48 % and 52 % (pending with the model)
   * - R1
     - A model fed only OTA1's own noise leaves out Rin and Rdac and does not
       double OTA1's noise at the modulator input. At the worst corner it
       gives 78.1 dB where the circuit gives 77.9 dB.
     - serious
     - The model injects, once at the modulator input, the noise of the whole
       first integrator (Rin, Rdac and the DAC connected) referred to the
       differential input by .noise.
     - ``noise_in_uv`` from ``ota1_ac``; the model (pending)
