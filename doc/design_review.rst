Design review findings
======================

The plan of iguzero was read for faults before the first circuit was drawn. Each finding below
names the case that fails, how much it matters, what we changed, and the bench or test that now
covers it. Where a cover is not built yet, the row says so and the item stands in
``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt with vin = vth + 4 mV, out2 moves the wrong way for the latch input it drives, so
       every decision is inverted.
     - blocks decision, wake-up, function
     - The latch input was chosen from the direction of out2. Since the input mux change below
       (finding A1), out2 rises when vin is above vth, so out2 drives the latch's + input and the
       filtered vamp its - input.
     - ``decide`` at both levels with both polarities, ``wake`` at both polarities, ``function``
   * - 2
     - In Icarus with pd high from time 0 and no clock edge, the outputs are unknown, and with
       clk4 stopped pd never powers the macro down.
     - blocks logic_reset and pd_current
     - pd sets the synchroniser and clears the state asynchronously, and its release passes two
       flops on clk4.
     - ``logic`` (pd from time 0, pd with clk4 stopped, unknown-output count), ``pd`` with clk4
       running and stopped
   * - 3
     - At ss_cold an input step that settles between the two reset releases clips AMP1, AMP2
       stores the clipped level and the decision is random.
     - can block decision
     - The benches step their inputs at the start of reset. With the mux change of finding A1 only
       vth must be settled before res1 opens, and vin only before compare.
     - ``decide`` (steps at half-slot 0), ``decide_late``
   * - 4
     - At ss_cold a 3 kOhm feedback switch with Cin1 puts a doublet near AMP1's crossover and the
       phase margin drops to about 55 degrees.
     - can block amp1_stability
     - The first circuit showed no such doublet. Cfb1 bridges the switch, and the reset loop keeps
       its margin with a 12.7 kOhm Sfb1 at ss_cold, so the switch stays small and so does Sfb2.
     - ``amp1_loop`` and ``amp2_loop`` with the real switch and capacitors, every corner
   * - 5
     - At ss_hot, 80 uA and 25 ns of compare leave too little gain and too much unsettled
       injection, and the offset sum grows to 1.4 to 1.7 mV.
     - costs margin, loses the stretch row
     - AMP1 at 110 uA, 31.25 fF units in caps2, 75 ns of reset and 50 ns of compare, with AMP1's
       reset residue stored by AMP2.
     - ``offset``, 30 samples at four corners
   * - 6
     - With a start-up device that never conducts, the bias stays at leakage and both start-up
       rows read a pass.
     - start-up rows pass a failure
     - The reference current comes from an operating point forced by ``.nodeset``, and the
       measure fails when the final current is more than 10 % away from it.
     - ``startup`` (bias_startup, bias_ramp_startup), and the planted fault
       ``startup_never_armed``, which must fail bias_startup
   * - 7
     - A run where valid never rises prints no wrong decisions if only registered decisions are
       counted.
     - decision rows pass a dead circuit
     - Every expected decision counts as wrong when dout is wrong or valid is low at its strobe.
     - ``decide``, ``function``, and the test of the decision-timing code with a record where valid
       never rises
   * - 8
     - At ss_cold a bias that settles in 900 ns leaves out1 slewing at the end of the settle count,
       and a wrong first valid decision passes because the wake-up time waited for a correct one.
     - hides a wrong valid decision
     - bias_startup holds 500 ns with both OTAs in reset, the first decision after wake-up is a
       4 mV one, and every decision with valid high is counted.
     - ``startup``, ``wake``, ``function``
   * - 9
     - A bisection that restarts the circuit for every step needs about 45 minutes of CI for the
       offset row alone.
     - breaks the CI time aim
     - One ngspice process per sample, stopped, altered and resumed between decision cycles.
     - ``offset``; CI prints the elapsed time of each configuration
   * - 10
     - At ff_hot with low capacitors, the noise estimate missed that ``cap`` and AMP1's compare
       noise are each sampled twice.
     - minor
     - The model uses the corrected composition: the kT/C of ``cap`` and AMP1's compare-phase
       noise each sampled twice, the noise frozen on ``ampin1`` at res1 only in its part still
       unsettled at res2, Cin2's kT/C over the gain of the first stage, and AMP2's own noise at
       the latch.
     - ``noise`` at every corner; the model's tests of the sampled kT/C, of the double-sampling
       weight and of each term with known figures; the planted fault ``caps1_unit_of_caps2``

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A supervised rail that moves between res1 and res2 drives AMP1 into its rail while AMP2
       stores that level, so the decision can be wrong although vin never crossed vth.
     - false decision, architecture change
     - The mux tracks vth during reset and passes vin only in compare, so AMP1 is zeroed at the
       static threshold. out2 now rises when vin is above vth, and the latch inputs were swapped.
     - ``decide_late`` (project row decision_late_input), vin moving in half-slot 3 at every
       corner
   * - A2
     - The wake-up time was taken at the first correct decision, so a wrong first decision with
       valid high passed.
     - hides a wrong valid decision
     - The wake-up time is taken at the rise of valid, and the measurement fails when dout is
       wrong there, for both polarities.
     - ``wake``; the decision-timing tests include a record whose first valid decision is wrong

Findings of the layout and model review
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The nominal threshold is only 0.04 to 0.4 mV, so a model that returns zero, or one with the
       sign of Sfb2's injection reversed, meets the 0.5 mV agreement row.
     - the agreement row cannot fail
     - The model is compared on 10 mismatch samples as well, each with its own block runs on the
       same netlist and sample as the transistor bisection, in the project row model_samples
       (|mean| + 3 sigma of the error within 0.2 mV), which a zero model misses.
     - ``model_agreement`` at every corner, ``model_samples`` at tt; the model's tests, in which a
       zero model and a reversed injection sign both fail a case with known terms
   * - C2
     - Drawing the leaves one by one would drop the wire estimates of ``cap``, ``ampin1``,
       ``out1``, ``ampin2``, ``out2`` and the switch-gate lines, and no extracted run would hold
       the coupling of those lines onto ``ampin1`` and ``ampin2``.
     - extracted figures optimistic
     - One drawn cell, ``amp_core``, places the drawn leaves and wires every net between them.
       Its flat extraction is simulated in every whole-circuit bench and in the offset search, and
       ``spice/wire_loads.spice`` keeps estimates only for the runs outside it.
     - Every whole-circuit row of ``signoff/iguzero.toml`` on the extracted ``amp_core``; DRC,
       LVS and ``amp_core_gain`` in ``signoff/amp_core.toml``
   * - C3
     - caps1 and caps2 had no substrate pin, so the bottom-plate capacitance to substrate would land
       on a node that the schematic does not have.
     - blocks the first extracted run
     - Both arrays gained an ``avss`` pin, which is their substrate-tap ring in the layout, and
       every drawn leaf has its own taps.
     - LVS of caps1, caps2 and ``amp_core`` in ``signoff/amp_core.toml``
   * - C4
     - The loop benches put an ideal 1 kOhm resistor in place of the closed threshold gate and kept
       their own wire estimates, and a stiff ``vth`` source was never tried.
     - hides margin, an ideal element stands in for a block
     - ``amp1_loop`` and ``amp2_loop`` break the loop at the amplifier's input gate inside the
       extracted ``amp_core``, with the real mux held in track, and run once with the bench's
       ``vth`` source and once with a stiff one (1 Ohm, 100 pF). Both margins are printed and the
       row holds the smaller.
     - ``amp1_stability``, ``amp2_stability`` at every corner; the loop-break tests
   * - C5
     - With Sfb1 open, compare-phase ``.noise`` of AMP1 finds ``ampin1`` at a leakage-set level and
       reports a saturated amplifier.
     - noise figure invalid
     - The compare-phase ``.noise`` holds the reset operating point with 100 MOhm across Cfb1
       (and Cfb2), checks in the same run that ``out1`` and ``out2`` stay within 5 mV of their
       reset values, and weights the density by the double-sampling transfer. A teraohm hold was
       not used, because junction leakage at 125 C would move it by volts.
     - ``noise`` at every corner; the tests of the small-signal run's checks

Findings of the whole-macro review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - The drivers and the sequencer tie ``dvss`` to the substrate and the analog cells tie
       ``avss``, so extraction joins the two grounds through the substrate while the netlists keep
       two ports, and LVS of ``core`` fails.
     - blocks every extracted whole-macro figure
     - The drivers are drawn in a deep n-well ringed by n-well on ``dvdd``, with their p-well
       tapped to ``dvss`` inside it and every ``avss`` tap outside. A trial extraction of the
       drivers beside an ``avss`` tap gave three nets (``dvdd``, ``dvss``, ``avss``), and two with
       the deep n-well erased. The sequencer's region follows when the macro is assembled.
     - LVS of ``drivers`` and ``core`` in ``signoff/amp_core.toml``; the planted fault
       ``core_drivers_on_avdd``, which must fail LVS of ``core``
   * - D3
     - Once ``core`` is drawn, the model's rig would still read ``spice/core.spice`` and the
       hierarchical probe names, which the flat extraction does not have, or draw its mismatch
       from another netlist than the bisection.
     - model rows fail or compare different netlists
     - The rig reads the netlist that the configuration simulates. It breaks both reset loops
       and the latch's + input by moving the MOS gates on ``xamp_ampin1``, ``xamp_ampin2`` and
       ``out2`` inside the flat ``core``, probes the nets by the names that the extraction keeps,
       and finds the poly resistors whose noise it checks by the nets they touch. Only gates move,
       so every device keeps its place and its mismatch draw.
     - ``model_agreement`` and ``noise`` at every corner and ``model_samples`` at tt, all on the
       extracted ``core``; the rig's tests on a flat netlist and on the extraction of the drawn
       ``core``
   * - D6
     - At ss, 1.62 V, 125 C with resistors low the constant-gm bias raises the active ``avdd``
       current to about 252 uA, over the 250 uA that the specification sets at typical.
     - datasheet maximum over 250 uA
     - The datasheet gives the typical figure and the maximum over the four corners and the
       crossings, from a named run. The bias core now runs in weak inversion, so its current
       follows about 1/R, and the maximum is 233 uA at ff_hot (229 uA at ss_hot_rc_low).
     - ``active`` at the four corners and the ``active_current`` row of the crossing run
