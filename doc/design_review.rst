Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases by
hand and with short calculations of the sampled loop, and ran no circuit
simulation. A second reading of the plan added the noise case R1, and a
review of the first cut, with its benches run at crossings outside the locked
corners and the kit's Magic generators tried, added R2 to R10, R9 from the
plan for the model. A third round, on the signed-off design and the plan to
draw every block, added R11 to R18, and a fourth, on the model held against
the transistors and the plan for the third-order mode, added R19 to R26. The
table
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
     - ``sndr`` row (model, every corner at -20 C and 85 C); centring sweep
       in ``tests/test_synth.py``
   * - D2
     - With about 80 dB of ideal SQNDR, a 4 MHz OTA lag at ff_hot took the
       SNDR to 77.9 dB.
     - serious
     - Both OTAs are designed for about 7 MHz at typical, the synthesis
       includes each corner's lag, and the noise budget is 18 uV.
     - ``ota1_ugf`` row; ``sndr`` row, whose model carries each corner's
       OTA lag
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
     - The modulator bench prints the rms of x1 and x2 and holds them
       against the model.
     - ``x1_rms_mv`` and ``x2_rms_mv`` from ``modulator``; ``x1_gap`` and
       ``x2_gap`` rows at every corner. No planted fault is aimed at them,
       because its copy would rerun six transistor runs (R8); the circuit
       fault that moves the model is aimed at ``sndr``.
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
     - ``word_error`` row; the logic bench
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
     - ``tests/test_synth.py``; the datasheet's table of the loop built at
       each corner, from the model's block simulations
   * - D10
     - The half-period loop delay is the clock's high time, and a 55 % duty
       cycle took the ideal SQNDR at ff_hot to 78.4 dB.
     - minor
     - The datasheet allows 48 to 52 % and gives the model's SNDR at both
       ends.
     - ``make duty``, recorded in the datasheet
   * - R1
     - A model fed only OTA1's own noise leaves out Rin and Rdac and does not
       double OTA1's noise at the modulator input. At the worst corner it
       gives 78.1 dB where the circuit gives 77.9 dB.
     - serious
     - The model injects, once at the modulator input, the noise of the whole
       first integrator (Rin, Rdac and the DAC connected) referred to the
       differential input by .noise.
     - ``noise_in_uv`` from ``ota1_ac``; the model bench's .noise of integ1
       with the DAC block connected, injected as a seeded record, and its
       ``sndr`` row
   * - R2
     - Magic's generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and
       5.73 um and MIM units of at most 30 um square. Asked for a 49 um unit
       the generator drew 30 um (1.8 pF instead of 4.87 pF), and a 1.0 um
       resistor came out 0.69 um wide.
     - serious
     - Every resistor names its width subcircuit (1.41 um for Rin and Rdac,
       0.69 um for R2, the summer, the bias divider and the nulling
       resistors, 0.35 um for the CMFB sense), and every MIM larger than
       30 um is split into units (C1 12 units of 28.35 um a side, C2 3 of
       26.2 um, OTA1's Miller capacitor 2 of 26.83 um). Time constants and
       ratios are kept, and the synthesis prints the unit counts and lengths.
     - ``tests/test_netlist_values.py`` against ``synth/loop.py``; the drawn
       core's LVS; every row rerun
   * - R3
     - At ss, 1.62 V, 85 C with res and cap low, ota2_ac printed no figure,
       because neither integrator has DC feedback in the loop-gain benches
       and the operating point rests on symmetry.
     - serious
     - 10 MOhm across each C1 and 4 MOhm across each C2 in both AC benches,
       and no loop figure when an OTA output is more than 0.5 V differential
       or 0.1 V common mode off its operating point. 1 MOhm across C2 let
       OTA2 settle in a latched state when cold, see the design notes.
     - ``tests/test_ota1_ac_input_offset.py`` (0.5 mV in series with one
       OTA1 input); ``tests/test_loop_gain_figures.py``; the crossing run
   * - R4
     - summer.spice gave no reason beside its devices, and each one-unit tail
       line of OTA1 read "four units, 8 uA".
     - minor
     - A reason beside every device.
     - read in the netlists
   * - R5
     - The loop-gain read-out, the offset read-out and the comparator error
       count had no committed known-answer tests.
     - serious
     - The read-outs are include files shared by the benches, with stub
       decks of ideal elements: a loop of known crossing and margin, the
       same loop with its sign swapped, a known offset of both signs, known
       wrong decisions early and late, and missing vectors. The tests found a
       counting fault in the comparator bench, which charged one wrong
       decision twice.
     - ``tests/test_loop_gain_figures.py``,
       ``tests/test_offset_figures.py``,
       ``tests/test_comparator_figures.py``
   * - R6
     - With integ1 listed in place of ota1, OTA1 alone in ota1_ac and in
       integ1's LVS would have no subcircuit.
     - serious
     - ota1 stays a listed cell for the bench that measures it alone, and
       integ1's schematic is integ1.spice with ota1.spice.
     - ``ota1_ac`` at every corner; ``lvs`` in ``signoff/integ1.toml``
   * - R7
     - The OTA1 compensation patch no longer applied after R2, and would
       change only the schematic once ota1_pm is simulated on the extracted
       core.
     - serious
     - The compensation slip is planted in OTA2, which stays schematic, and
       is aimed at ota2_pm.
     - ``ota2_nulling_resistor_shorted`` fault
   * - R8
     - The start-up from the rails, a mismatch row and the extracted core
       would take CI past 30 minutes.
     - serious
     - startup_rail is a 60 us deck of its own, the density mismatch row
       takes 3 samples at each input at typical, and the CPU time of one
       modulator run and the CI wall time are recorded in the design notes.
     - ``startup_rail`` and ``density_mismatch`` rows; design notes. With
       the agreement bench and the decimator in the deck, CI took 42 min
       48 s; with the agreement in the modulator bench, 35 min 19 s, over
       its 30 minutes, and ``ci-time`` in ``signoff/pending`` keeps it open
   * - R9
     - With 32 model steps a period the half-period delay is 16 steps, so
       48 % and 52 % duty cycle fall between steps and were simulated as
       46.9 % and 50 % or 53.1 %. A 30.5 ns step is also longer than a
       7 MHz amplifier's time constant, which an explicit update makes ring.
     - serious
     - The model takes 50 steps a period (24 and 26 steps are 48 % and
       52 %), and each integrator's pole and lag are updated by their exact
       exponentials for an input held over the step.
     - ``tests/test_model.py`` (one period against the exact solution at
       24, 25 and 26 steps, and the sampled loop of the synthesis);
       ``make duty``
   * - R10
     - A -6 dBFS tone record of 8192 clocks through the transistor modulator
       read 77.3 to 80.3 dB SNDR depending on the solver settings, against
       81.7 dB for the ideal sampled loop, with HD2 at -87.6 dBc.
     - serious
     - The DAC's rising and falling differential edges were measured 0.1 to
       0.14 ns apart, because bitb came one inverter after bit. The output
       flip-flop's slave now writes both nodes at once. A single 8192-clock
       record of the ideal loop itself spreads from 77.6 to 84.7 dB with the
       tone's phase, so single records are compared at equal phase and the
       remaining gap stays listed, see the design notes.
     - ``make tone`` records in the design notes; ``tone-record`` in
       ``signoff/pending``
   * - R11
     - At tt and 0 V the transistors hold the cycle 001011 with x1 and x2 rms
       of 105 and 43 mV, where the model holds 1010 with 54.5 and 12.3 mV.
     - serious
     - Started from the transistors' state, the model holds their cycle and
       follows their decisions for 40 clocks. The loop has several idle
       cycles at 0 V and its start selects one, so the model needs nothing
       more. Both idle patterns are in the datasheet.
     - bench/idle.toml and bench/idle_starts.py, run at tt;
       ``tests/test_idle_starts.py``
   * - R12
     - Every transistor tone record at ff_hot lies below the model's whole
       phase range, with HD3 near -81 dBc and an unshaped floor in bins 2
       to 7.
     - serious
     - The summing node drives current into x1 through R1s, and OTA1's low
       transconductance at ff_hot turns it into an input error. The model
       carries the share from a block simulation, the summer's resistors
       were tripled, and the sndr row reads the lowest of four phases.
     - ``sndr`` row; ``make tone CORNER=ff_hot``;
       ``bench/loop_probe.toml``; the ff_hot records after the fix (81.46
       and 81.33 dB) lie inside the model's 16-phase range of 78.01 to
       81.89 dB
   * - R13
     - The whole-circuit runs cost 61 to 90 s for 130 clocks and the
       extracted integ1 has 87 MOS instances, so the drawn blocks would put
       CI far past its aim.
     - serious
     - The bit's load is one inverter input of the kit's cells, and integ1
       is redrawn with 37 MOS instances. A 520-cycle run at tt costs 0.62 of
       the earlier one (249.5 s to 153.9 s of analysis, the three steps side
       by side), short of the half aimed at, because the comparator, OTA2
       and the bias block are still schematics.
     - ``make cost`` in a worktree of each step (design notes, Run costs)
   * - R14
     - A modulator bench that runs the model under a mismatch header has
       OTA2's virtual ground 1.09 mV off with seed 1, which the block fit
       rejects, so the density_mismatch row would fail every run.
     - serious
     - The block simulations and the model run on the nominal run only, and
       the samples run the transistors alone.
     - ``density_mismatch`` row (three samples at each input); the
       ``agreement``, ``x1_gap`` and ``x2_gap`` rows read
       ``modulator.*``
   * - R15
     - Once integ2 and the summer are drawn, the two circuit faults patch
       schematics that no bench simulates any more.
     - serious
     - Planned: each circuit fault patches the layout script as well, with
       ``build = "make layout"``.
     - planned with the drawing of integ2 and the summer
   * - R16
     - A command bench gets only the cells it lists, and the model and agree
       benches took integ2 from its schematic file.
     - serious
     - integ2 is a listed cell, every command bench lists every leaf block,
       and a deck's own include of a listed cell is dropped.
     - ``tests/test_bench_cells.py``
   * - R17
     - spice/redsig.spice holds ideal wire capacitors, which the macro's
       LVS refuses, and the planned assembly fault opens nothing.
     - serious
     - Planned: the estimates move to a bench-side copy of the top level
       with a test against spice/redsig.spice, and the assembly fault
       crosses x1p and x1n into integ2.
     - planned with the macro
   * - R18
     - With every block drawn, CI would take 30 to 35 minutes on the
       development machine.
     - serious
     - make check starts every configuration in signoff/ and the unit tests
       at once, and CI is timed at each landing. After the integ1 redraw it
       took 11 min 10 s. The macro's row at tt and the timing after the other
       blocks are drawn are planned with them.
     - ``.ci/run`` on a clean clone (design notes, CI time after the redraw)
   * - R19
     - OTA1's first-stage loads sat 32 mV beyond their saturation voltage at
       ff_hot and 85 C, with thirteen times their typical output
       conductance, so the summing node's current moved the virtual ground.
     - serious
     - Loads 50/8 (400 um2 each) and the bias diode 17.15/8 in the redrawn
       integ1; the smallest margin is now 160.5 mV on the schematic.
     - ``ota1_load_margin`` row (at least 100 mV at every corner, -20 C and
       85 C), with ``ota1_noise_in`` and ``ota1_noise_1k``;
       ``tests/test_ota1_ac_load_margin.py``
   * - R20
     - After the summer repair the model read 2.7 and 3.3 dB below the
       transistor tone records at ff_hot, and its summing-node share was the
       10 Hz value of a bench that held the summing node.
     - serious
     - The model bench drives a second integ1 with its own summer and DAC,
       from the input and from the summer's x2 ports, at 100 Hz, 1 kHz and
       4 kHz at every corner and temperature. The share is flat over the
       band; the held bench missed the DAC nodes' move through R0, 35 to
       65 % of the term. The bench's operating points now converge directly
       (nodesets and a 1e12 Ohm shunt), and a point off by 5 mV of virtual
       ground common mode is refused. The lighter summer raised the share by
       half and was not kept.
     - ``tests/test_model_parameters.py``; six ``make tone`` records at
       ff_hot, 85 C and ss_cold, -20 C and 85 C, at reltol 1e-4 and 1e-5,
       against the model's phases (design notes, Tone records on the
       redrawn integ1); ``make duty``. At 1e-5 ss_cold, -20 C lies 2.46 dB
       beyond the model, in signoff/pending as ``model-tone-records``
   * - R21
     - At ss_cold and -20 C the ota1_ac operating point failed every
       stepping method and came from an unsettled transient (virtual grounds
       25 mV above the input, the noise OTA's follower railed).
     - serious
     - Nodesets on the OTA outputs, virtual grounds, first stages and the
       held clock's buffer in ota1_ac and ota2_ac.
     - logs of both benches at every corner and both temperature ends,
       read for stepping and transient operating points (design notes,
       Operating points of the loop-gain benches)
   * - R22
     - In a fresh tree ``make test`` ran pytest before the model and the
       decimator object existed, and the tests that use them failed.
     - minor
     - ``make test`` builds the model and the decimator object first.
     - ``make test`` in a fresh clone
   * - R23
     - A chopper at OTA1's input flips the pair's gate charge at the virtual
       ground's bit-dependent voltage, about 30 to 45 uV in band.
     - serious
     - Planned: quiet chopping edges (the DAC held at its midpoint around
       each edge, or a chopper-stabilised OTA1), carried in the model.
     - planned with the third-order mode
   * - R24
     - A third-order loop synthesised at nominal peaks at an NTF gain of
       2.33 at -27 % and runs away.
     - serious
     - Planned: out-of-band gain, centring and a return-to-zero share of the
       direct path chosen together, stable over the whole spread.
     - planned with the third-order mode
   * - R25
     - The DAC's 4/0.15 NMOS switches give 6 to 13 uV of offset sigma in
       mode 1, outside the chopper.
     - serious
     - Planned: NMOS switches as large as the PMOS ones and a mismatch row
       on the DAC levels.
     - planned with the third-order mode
   * - R26
     - Mode 1 adds about 85 MOS instances and 6 to 9 whole-circuit runs,
       which would take CI to 65 to 80 minutes.
     - serious
     - Planned: an instance budget for the mode 1 blocks, recovery and
       density in one run a corner, reset switches across C2.
     - planned with the third-order mode
