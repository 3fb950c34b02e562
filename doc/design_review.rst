.. ============================================================================
.. design_review.rst    Review findings of the narvik plan and their cover
.. ============================================================================

narvik design review
====================

1. Findings
-----------

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification and the plan, and a second review of the plan followed.
The table below keeps each finding with its failing case, its severity, the fix
taken in the plan or the circuit, and the row, test or run of this project that
covers it. Rows are the rows of ``signoff/narvik.toml``, tests are cases of
``tests/*.test``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Input match at 8 GHz. The pad and the gate capacitance of the input
       device sit across an input resistance near 100 ohm, so Sdd11 reaches
       -3.4 to -5.5 dB against -7 dB.
     - serious
     - A series input coil LG of 1.1 nH per side forms a low-pass section with
       the pad and the gate, and the input device is 300 um so that the gate
       node stays near 0.45 pF.
     - row ``input_match`` at every corner, both states, 2 to 8 GHz
   * - R2
     - With R0 of 200 ohm differential the LNA's output resistance of R0/2
       holds its input resistance near 100 ohm, and Sdd11 at slow_hot is -5.7
       to -6.5 dB at 5 GHz.
     - serious
     - R0 is 160 ohm differential, chosen with the LNA.
     - row ``input_match``; ``meas/lattice_equations.tcl`` prints R0 with L and C
   * - R3
     - Switch junctions and the buffer's input load about 225 fF on each
       lattice port against a 50 fF arm capacitor, which drops the LNA's loop
       gain and takes Sdd11 to -5.6 dB at slow_hot.
     - serious
     - Port capacitance is part of the network, within 200 fF a port node, and
       L and the arm capacitor are chosen with it. The LNA's match is
       simulated with the real lattice as its load.
     - bench ``lattice`` with ``meas/lattice_compare.tcl`` against the
       equation script; row ``input_match`` on the whole chain
   * - R4
     - Buffer outputs DC-coupled into the 50 ohm loads draw 8 to 11 mA beyond
       the sink, so supply power reaches 49 to 56 mW at tt.
     - serious
     - Each output is coupled by a 6 pF MIM, so the sink alone sets the
       follower's current.
     - row ``supply_power`` at tt from the switch transient, with 50 ohm loads
       to VSS
   * - R5
     - A feedback MIM sized for 2 GHz leaves the LNA open loop at 0.1 GHz, and
       Rollett K there is 0.42 to 0.51.
     - serious
     - The feedback is DC-coupled from the cascode drain to the gate, so no
       MIM sits in the loop and it stays closed at 0.1 GHz. The common mode is
       simulated beside the differential mode.
     - rows ``lna_stability_k`` and ``lna_stability_delta`` at every corner;
       project rows ``lna_stability_k_cm`` and ``lna_stability_delta_cm``
   * - R6
     - The noise budget was taken at 290 K with typical gains. At slow_hot the
       same chain reaches NF of 5.9 to 6.5 dB against 6.0 dB.
     - serious
     - The input device carries 6.7 to 6.9 mA a side for 63 mS at slow_hot,
       and the budget is taken at 358 K. The noise script has a known-answer
       test with a matched resistive pad, run both in Tcl and through ngspice.
     - row ``noise_figure`` at slow_hot; tests ``noise-pad-*`` and
       ``rppd-noise-*``, the latter holding the kit's rppd to 4kTR in ngspice
   * - R7
     - One deck for both states prints every .meas twice, once on the other
       state's data, ``.meas noise`` is not an analysis, and vp() gives
       radians by default.
     - minor
     - Measures are taken in .control after each state's run, with the state
       in every name, in degrees, and .noise runs one point a state.
     - tests ``sparam-twice-1``, ``sparam-radians-1``, ``sparam-failed-1``
   * - R8
     - A switch gate of 0.33 to 0.69 pF behind 3 kOhm has a time constant of
       1.1 to 2.3 ns, not 0.8 ns.
     - minor
     - Settling is budgeted on the gate thresholds, about 1.5 Rg Cg, and Rg
       stays at 3 kOhm or more so that the off gate floats.
     - row ``settling`` at slow_cold and slow_hot
   * - R9
     - The follower loses 4.6 dB at slow_hot, not 3.8 dB, and current cannot
       buy it back within the power row.
     - minor
     - The buffer is booked at its simulated loss, and the LNA's gain, with a
       series output coil, carries the chain above 0 dB at slow_hot.
     - row ``chain_gain`` at slow_hot
   * - S1
     - Daisy-chained state registers lose a bit to clock skew. Element 1's sdo
       changes 0.4 ns after its own sclk edge, while element 2 samples 1 ns
       later, so element 2 captures the new bit instead of the old one, and
       every element behind it gets a wrong state. A slower clock does not
       help.
     - serious
     - sdo is launched from a flop on the falling edge of sclk, so the next
       element has half a period of hold margin. The rule stands in the port
       description of phase_ctrl.
     - not built yet: a two-element logic bench with sclk 1 ns late at the
       second element, listed in ``signoff/pending``
