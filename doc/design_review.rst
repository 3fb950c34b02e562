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
     - row ``logic_bench``: tb/chain_tb.sv shifts every 6-bit pattern through
       two elements with sclk 1 ns late at the second, with no skew and with
       sclk 1 ns late at the first; fault ``phase_ctrl_sdo_rising``

2. Review of the first cut
--------------------------

The first cut was reviewed in turn, from runs of its own benches at the
locked corners and at crossings and from a scratch noise run, and the changed
plan was reviewed again by hand calculation. The table below keeps those
findings. Figures of the second cut are from the sign-off run of project
commit d4f1753, on the extracted lattice core with the other blocks on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - The worst corner for gain and noise was never run. At ss, 1.08 V,
       85 C with bcs passives the first cut gave -1.07 dB of chain gain and a
       noise figure of 6.59 dB.
     - serious
     - A fifth locked corner, slow_hot_bcs, holds both rows. The second cut
       (section 3) gives 2.75 dB and 5.44 dB there.
     - rows ``chain_gain`` and ``noise_figure`` at slow_hot and slow_hot_bcs
   * - R11
     - The LNA's PMOS bleed made 24% of the output noise at slow_hot and the
       buffer's sink and follower 30%, against a budget that had both far
       lower.
     - serious
     - The bleed is split between the drain and the cascode source, and the
       buffer's sinks are driven from the opposite side with half their
       current in an rppd load. The buffer's share at slow_hot_bcs fell from
       47% in the first cut to 31% in the sign-off run named in README.md.
     - the noise bench prints every group's share (``meas/noise.tcl``),
       written into README.md by ``doc/noise_table.tcl``; tests
       ``noise-shares-*``; rows ``noise_figure``
   * - R12
     - The coil model's fixed series resistance gave Q of 19 at 8 GHz,
       where the chain's gain is lowest.
     - serious
     - ``models/coil.sp`` is a two-branch ladder whose resistance rises as
       the square root of frequency, Q 12 at 5 GHz and 14.9 at 8 GHz.
     - tests ``coil-q-*``, ``coil-skin-*``; rows ``chain_gain``
   * - R13
     - At fast_hot (ff, 1.08 V, 85 C, bcs) the first cut gave -0.42 dB and
       6.22 dB, rows the specification does not bind there.
     - minor
     - fast_hot is a corner of ``signoff/narvik.toml`` with rows of the
       project's own at 0 dB and 6.0 dB. Every row that holds at every corner
       holds there too.
     - rows ``chain_gain_fast_hot`` and ``noise_figure_fast_hot``;
       ``make crossings`` for the other crossings
   * - R14
     - Model agreement on the phase difference alone cannot fail.
     - serious
     - Per-arm model parameters and a row on the model's Sdd21 magnitude.
       The model bench takes every switch and island of each arm from the
       core and fits each arm's coil to its own transfer admittance.
     - rows ``model_agreement`` and ``model_gain_agreement``
   * - R15
     - Thirty mismatch samples give no 3-sigma figure.
     - minor
     - ``make mismatch`` runs 300 fixed-seed samples at tt outside CI, and a
       row of the project's own holds the gain difference over the 30
       samples of CI.
     - ``doc/mismatch.rst``; row ``gain_difference_mismatch``
   * - R16
     - Current reuse adds the PMOS Cgs and its Miller Cgd to a gate node of
       about 0.45 pF and breaks the input match at 8 GHz.
     - serious
     - Current reuse was not used. The cascode-source bleed adds input
       current without touching the gate node, whose capacitance is as in
       the first cut.
     - row ``input_match`` at every corner
   * - R17
     - Resistor-ratio tricks and a lower-gm sink cannot reach the aims.
     - serious
     - Each way was budgeted at slow_hot_bcs before it was built (section
       3), and the ways that lost are notes 20 to 27 of
       ``doc/failures.rst``.
     - rows ``chain_gain`` and ``noise_figure``
   * - R18
     - A one-arm slip moves the model and the transistors alike, and a slip
       in ``ip/lattice_core.sp`` reaches no simulation once the core is drawn.
     - serious
     - The model's own phase difference is held to 6 degrees, and the
       model-moving fault writes one cross arm's coil in ``ip/lattice.sp`` as
       18 nH for 1.8 nH (2.5 nH before the fourth cut's link coils made the
       chain less sensitive to it).
     - fault ``coil_slip_model`` on row ``model_phase_difference`` and
       ``coil_slip_chain`` on ``phase_difference``
   * - R19
     - The coil change can break the lattice equation rows, because the
       script fixed the coil's resistance.
     - minor
     - ``meas/lattice_equations.tcl`` evaluates the coil through the ladder
       of ``models/coil.sp``, and its element values come from the element
       bench of the drawn core.
     - tests ``coil-equations-*``; rows ``lattice_equation_phase`` and
       ``lattice_equation_gain``
   * - R20
     - Dropping the core's wire loads also drops the wiring outside it.
     - minor
     - The port and island loads stand in ``ip/lattice.sp``, and only the
       loads inside the core were dropped.
     - the outer loads in ``ip/lattice.sp``
   * - R21
     - A model bench at 5 GHz alone cannot feed a gain row at 2, 5 and
       8 GHz.
     - minor
     - The model bench runs the chain at 2, 5 and 8 GHz.
     - row ``model_gain_agreement``

3. Review of the signed-off chain
---------------------------------

The signed-off chain, with its lattice core extracted and the LNA, bias and
buffer on their schematics, was reviewed again from runs of its own benches,
a scratch noise sweep from 2 to 8 GHz and a scratch transient with a tone
stepped in level, and the extended plan was reviewed by hand calculation.
The table below keeps those findings. R25, R27, R29, R31, R32 and R34
belong to the standby mode and the linearity figures, which are now built,
and the last column names the row, test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The noise figure was held at 5 GHz only, and it rises to 6.93 dB at
       8 GHz at slow_hot_bcs, where the chain's gain is lowest.
     - serious
     - The noise bench sweeps 2 to 8 GHz and prints each group's share at 5
       and 8 GHz, and noise_figure_band holds 6.0 dB at slow_hot,
       slow_hot_bcs and fast_hot. Three ways of a third cut were budgeted
       and tried and each lost (``doc/failures.rst``, notes 37 to 39), so
       the row is unmet and pending at its best figure.
     - row ``noise_figure_band``, pending; the bench's ``edge_share_*``
       figures
   * - R23
     - Only the lattice core was drawn, while the thinnest margins belong to
       the LNA, bias and buffer.
     - serious
     - lna_core, bias and buffer are drawn with their matching, each with a
       configuration and a row of its own, and every chain row simulates
       their extraction. The LNA and the buffer spent more than their
       extraction budgets, which notes 40 and 41 record with their largest
       parasitics, and their own rows are pending.
     - ``signoff/lna_core.toml``, ``signoff/bias.toml``,
       ``signoff/buffer_core.toml``; every row of ``signoff/narvik.toml`` on the
       extracted blocks
   * - R24
     - The kit draws its absolute length and width mismatch once for a whole
       multi-finger schematic device, which overstates the spread of a wide
       device.
     - minor
     - Mismatch figures are taken with every block extracted finger by
       finger, beside a schematic run of the same samples.
     - ``make mismatch``, recorded in ``doc/mismatch.rst``; row
       ``chain_gain_mismatch``
   * - R25
     - No linearity figure was run, and a scratch transient put the input
       compression point near -12 dBm at tt.
     - minor
     - Compression and intercept rows of the project's own, on the extracted
       chain. The extracted chain reads -12.73 dBm at tt and -13.67 dBm at
       slow_cold.
     - bench ``linearity``, rows ``input_p1db`` and ``input_ip3``;
       ``tests/linearity.test``
   * - R26
     - signoff checks no antenna rules on an analog block, and the LNA's input
       MIM puts a large plate on the input device's gate.
     - minor
     - The kit's antenna deck runs on every drawn block in a command bench,
       with zero violations held by a row. No block needed a diode.
     - bench ``antenna``, row ``antenna_violations``; ``tests/antenna.test``
   * - R27
     - In standby the bench current still flows into IBIAS, so the replica
       amplifier would draw 40 to 70 uA from VDD.
     - serious
     - The mirror is stopped in standby by an NMOS that pulls IBIAS to VSS,
       and the supply current reads 1.77 uA at most, at fast_hot.
     - bench ``standby``, row ``standby_current``; fault
       ``standby_follower_supply``
   * - R28
     - Once the buffer is drawn, a patch to its netlist reaches no chain
       simulation, so the cross-drive fault would pass its row.
     - serious
     - Planted circuit slips go into files still simulated. The cross-drive
       fault is replaced by an LNA input coil written 12 nH for 1.2 nH in
       ``ip/lna.sp``.
     - fault ``lna_input_coil_slip`` on row ``chain_gain``
   * - R29
     - A wake-up band of 1% has zero width on nodes that sit at 0 V when
       active.
     - serious
     - The judged nodes are named, and 0 V nodes are left to a tone check.
     - rows ``wake_up``, ``wake_up_gain`` and ``wake_up_phase``;
       ``tests/standby.test`` (a node at 0 V refused, a slow exponential
       tail)
   * - R30
     - The band-edge aim left 0.3 dB for drawing, and about half of the 8 GHz
       noise comes from behind the LNA.
     - minor
     - The extraction budget is stated at 8 GHz and slow_hot_bcs and
       recorded one layout key at a time.
     - the extraction record in ``doc/datasheet.rst``, section 10
   * - R31
     - The drawn LNA and buffer lengthen every transient, so a linearity
       bench of two minutes a corner cannot hold.
     - minor
     - One switch run on the fully extracted chain was timed, and CI was
       recounted with the linearity bench at its three corners.
     - the times in ``doc/datasheet.rst``, section 11
   * - R32
     - STANDBY on bit 1 would take a bit of the phase word.
     - minor
     - A 4-bit word with STANDBY on bit 3.
     - ``rtl/phase_ctrl.sv``, row ``logic_bench``; fault
       ``phase_ctrl_standby_bits``
   * - R33
     - An unmirrored half that keeps its connections passes DRC and LVS.
     - minor
     - Planted layout faults are size slips, which LVS compares within 1%.
     - fault ``lna_core_size`` on LVS of ``signoff/lna_core.toml``
   * - R34
     - A tone restart from saved node values with uic leaves the other pieces
       of an extracted net at 0 V.
     - minor
     - The restart uses .ic without uic.
     - ``bench/standby_tone.sp`` run by ``meas/standby.tcl``, rows
       ``wake_up_gain`` and ``wake_up_phase``; ``tests/standby.test``
       (the .ic cards)

4. Budgets of the second cut
----------------------------

Each way was budgeted by hand at slow_hot_bcs on the first cut's operating
point and tried in one short bench before it was built. The table below gives
the half-circuit budget of the LNA.

.. list-table::
   :header-rows: 1

   * - quantity
     - first cut
     - second cut
   * - input device gm
     - 62.5 mS at 6.74 mA
     - 69.3 mS at 7.90 mA
   * - drain bleed
     - 70 fingers, 3.3 mS output conductance
     - 40 fingers, 2.39 mS, 58 mV above its knee
   * - cascode-source bleed
     - none
     - 30 fingers, 3.6 mA
   * - feedback rppd
     - about 324 ohm at bcs
     - unchanged
   * - gate-to-drain gain by hand
     - 2.90 (2.78 simulated)
     - 3.38
   * - chain gain from the LNA way alone
     - -1.27 dB
     - -0.42 dB

The LNA way alone left the chain short, because at 8 GHz the lattice loses
2.7 dB and the buffer 7.6 dB at slow_hot_bcs. The buffer's budget at
slow_hot_bcs on the first cut was a follower of 40.0 mS with 4.3 mS of body
effect against 72.5 mS of source conductance, a gain of 0.55, and a coupling
divider of -1.8 dB because the follower's gate node is 81 fF and not the
20 fF first assumed. The noise budget for 5.5 dB left 0.33 units of added
noise factor to the follower and sink, against 1.33 in the first cut. The
second buffer raises the coupling MIM to 2.4 pF (-0.45 dB), widens the
follower to the 140 um that Sdd11 allows, and drives each sink from the
opposite source, which cancels about 26 mS of source conductance, so the
follower's loss at 8 GHz falls from 5.5 to 4.1 dB. The buffer way alone gave
+1.56 dB and 5.85 dB on the schematic. The two ways together give 2.86 dB
and 5.45 dB in a sign-off run of a copy of the project with the core's
schematic and its estimated wire loads in place of its layout (a run the
project does not keep), and 2.75 dB and 5.44 dB on the extracted core in the
sign-off run of project commit d4f1753. With every block drawn and extracted
the chain gives 0.50 dB and 5.67 dB there (doc/failures.rst, notes 40 and
41).

5. Review of the drawn chain
----------------------------

The chain with every block but the coils drawn and extracted (project
commit 322d212) was reviewed from its netlists, its layout pictures, its
curves, a clean-clone CI run, a scratch .ac bench probing the block
boundaries at five corners, the switch bench timed with and without KLU,
and the kit's model compared finger by finger against one multi-finger
device. The plan for the gain at the band edge was then reviewed by hand.
The table below keeps those findings with the cover that the fourth cut
gave them. R40 belongs to the 3-bit cascade and R41's linearity part to
the linearity work, and both stand until that work covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R35
     - Drawing cost 2.9 dB of chain gain at 8 GHz and slow_hot_bcs against
       a budget of 0.3 dB. The schematic underestimates every RF node.
     - serious
     - The chain is designed against its extraction, and a drawn block's
       schematic is kept equal to its drawing. The fourth cut was chosen by
       runs of the extracted chain (``doc/failures.rst``, notes 42 to 45).
     - the stage bench on the extracted chain at every corner; every row
       with every layout key
   * - R36
     - The chain fell 5.9 dB from 2 to 8 GHz at slow_hot_bcs and 6.85 dB at
       slow_hot, and the lattice's output had no series element.
     - serious
     - A stage budget per block and a gain flatness row. The buffer gains
       2.4 nH link coils at the lattice's output port, and the LNA a
       feedback coil and a shorter feedback rppd.
     - row ``gain_flatness`` at every corner, met at 3.79 dB at slow_hot;
       stage bench
   * - R37
     - Layout tidying cannot carry the gain aim, and MIM plate moves are
       worth nothing.
     - serious
     - Plate moves are dropped. Each way was costed at its recorded ceiling
       before it was built, with the coils and the feedback first and the
       layout last.
     - ``doc/failures.rst``, notes 43 to 46
   * - R38
     - A flatness of 3.0 dB at slow_hot needs 5.3 dB at 8 GHz with the low
       band held, so recovering the drawing cost still misses it.
     - serious
     - The row is set at 4.0 dB with 3.0 dB as the aim. The link and
       output coils and a coil in the LNA's feedback lift 8 GHz by 2.9 dB at
       slow_hot, and the shorter feedback lowers 2 GHz. The 3.0 dB aim is
       not reached.
     - row ``gain_flatness``, met at every corner; stage bench at slow_hot
       and slow_cold
   * - R39
     - The LNA's own noise is 2.90 of F - 1 = 5.21 at 8 GHz and
       slow_hot_bcs, so the band's noise figure cannot reach 6 dB with
       more gain alone.
     - serious
     - The bleeds' noise was budgeted first. Each way of cutting it needs
       more headroom than 1.08 V leaves, a new bias output or more input
       capacitance, and none was built (note 46). The feedback coil lowers
       the LNA's noise referred to its input at 8 GHz (note 44).
     - row ``noise_figure_band``, pending at 6.87 dB; the noise bench's
       8 GHz shares
   * - R40
     - Two more lattices take the chain's gain below 0 dB at 8 GHz and
       multiply the noise behind the LNA by 3.45.
     - serious
     - The 3-bit cascade gets an amplifier between bits, planned with it.
       The fourth cut is sized for the single bit.
     - not built yet; the cascade's own plan and review
   * - R41
     - A linearity bench and a standby bench would take CI past 30 minutes
       beside a 600 s switch bench.
     - serious
     - The switch bench is shortened, and the linearity bench's step count
       is set from it.
     - the switch bench's times in ``doc/failures.rst``; the linearity
       part is not built yet and stands as ``linearity``
   * - R42
     - One pi section at 80 ohm and 16 GHz holds only 124 fF at each end,
       and the drawn lattice port alone has 155 to 165 fF.
     - minor
     - The link coil is budgeted as a section with the port's capacitance,
       whose cutoff falls near 12 GHz.
     - ``doc/failures.rst``, note 43
   * - R43
     - With a series coil at its input, the buffer's bench from a bare
       80 ohm source costs its row 0.5 to 0.6 dB.
     - minor
     - The buffer's bench carries the lattice's output port capacitance
       (100 fF a side) at its source, as the chain does, and the row keeps
       its limit.
     - row ``buffer_gain`` of ``signoff/buffer_core.toml``, pending at
       -4.91 dB (note 47)
   * - R44
     - The aim of Sdd11 at or below -8 dB at every corner was missed at
       slow_hot (-7.85 dB).
     - minor
     - The aim is one to reach. With the fourth cut's coils the chain's
       Sdd11 is -9.54 dB or below at every corner.
     - row ``input_match`` at every corner; row ``lna_input_match`` of
       ``signoff/lna_core.toml``, pending at -7.55 dB on its own load
