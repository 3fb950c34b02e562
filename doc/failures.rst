.. ============================================================================
.. failures.rst    Design failures met on the way, with cause and fix
.. ============================================================================

narvik design failures
======================

Each note below is a failure met while the first circuit was designed, with
its cause and the fix taken. Figures are from schematic runs at the corner
named.

1. Bottom-plate estimate
------------------------

The first estimate of a MIM's bottom plate was 10% of its value. It made the
LNA's 10 pF feedback MIM put about 1 pF inside the feedback loop, so Sdd11
rose to about -1 dB, and it made the buffer's 5 pF output MIM droop the gain
by 1.2 dB from 2 to 8 GHz. The kit's Magic extraction rules give Metal5 to
substrate as 7.1 aF/um2 of area and 27.5 aF/um of perimeter, which is 0.5 to
2% of a MIM's value. Every bottom plate is now estimated by that rule.

2. Buffer loss
--------------

The plan booked the follower at -4.0 dB at tt and -4.6 dB at slow_hot. The
first cut gave -7.9 to -9.1 dB at tt. The follower's gm of about 43 mS at
8 mA works against some 71 mS of source conductance (load, body effect and
sink), and the coupling MIM with the follower's gate forms a divider that the
plan did not count. With the corrected bottom plates the coupling MIM was
doubled to 384 fF and the follower widened to 100 um, which gives -6.4 dB at
tt and -7.0 to -7.3 dB at slow_hot. The chain budget carries the buffer at its
simulated loss.

3. Buffer sink knee
-------------------

A sink of the same length as a 5 um by 0.5 um VBS diode at 200 uA has the
diode's current density, so its knee was 0.30 V at tt and 0.35 V at slow_hot,
whatever its width. At slow_hot the follower leaves the sink only 0.24 V, so
the sink sat in triode and cost about 2.4 dB. The VBS diode is now 8 um by
0.3 um in two fingers, and the sink is 42 times it at 0.3 um, with a knee of
0.24 V at slow_hot.

4. Buffer sink ratio
--------------------

A 40 to 1 sink gave 7.44 mA at tt instead of 8 mA, because it runs at a lower
drain voltage than its diode and a short device has little output resistance.
The ratio was raised until the sink carried 8 mA at tt.

5. Coupling MIM plates
----------------------

The first draft of the buffer tied the kit's bottom-plate pin to the follower
gate while its bottom-plate load sat on the port. The plates were swapped so
that the bottom plate faces the port, as its load says.

6. Series output coil in the LNA
--------------------------------

A 1 nH coil between the LNA's drain and its output MIM restored 7 dB of gain
at 8 GHz, but Rollett K fell to 0.19 at 12.6 GHz. The coil was removed.

7. LNA output level over corners
--------------------------------

With plain mirrors, the PMOS bleed near 0.4 V of drain voltage and the 0.13 um
input device both changed their current strongly with drain voltage, and the
output level drifted by more than the headroom allows. The bias now sets VCAS
one cascode gate-source voltage above VBP, which holds the input devices and
the bias sink at nearly the same drain voltage.

8. LNA cascode width
--------------------

With the cascode narrowed to 200 um, the drain of the input device fell to
0.12 V at slow_cold, because the VCAS diode's current density no longer
matched the cascode's. The cascode was returned to the input device's width.

9. Loop counter named after a node
----------------------------------

In the first sparam and lattice decks the state loop counter was a vector
called state. In an analysis plot that name is the voltage of node STATE, so
the counter became a 91-point vector and the loop ended after the first state
or never ended. The counters now have names that no node has, or are shell
variables of a foreach loop.

10. Lattice sizing with island capacitance
------------------------------------------

The plan's sizes (L 2.0 nH, a 50 fF MIM, a 150 um switch) gave a lattice S11
of -15.4 dB at tt and -14.2 dB at slow_hot. Each coil terminal carries about
54 fF to VSS (the switch's source junction, the bottom plate, wiring, the coil
oxide and the island resistor), which sits in the off arm and reaches the
port through the on arm. L of 1.8 nH, a 20 fF MIM and a 130 um switch were
chosen from a sweep of 42 runs, for -15.7 dB at slow_hot.

11. One arm's bottom plate left unequal
---------------------------------------

After an edit one of the eight switch MIMs kept a bottom plate of 5 fF where
the other seven had 2 fF. The lattice bench showed 0.167 degrees of phase
error and 0.0015 dB of gain difference, and the value was put right. The
bench sees a one-arm asymmetry of a few femtofarads.

12. Off arm as the ideal capacitor
----------------------------------

The switched-arm form of the equation script models an off arm as L in series
with C, which resonates. Used for the ideal lattice of a known-answer test, the
resonance fell on the test frequency and the script divided by zero. The
script has a separate ideal kind, with Za = jwL and Zb = 1/(jwC), for those
tests.

13. The plan's lattice match claim
----------------------------------

The plan gave a lattice S11 below -15 dB from 2 to 8 GHz with L near 2.0 nH,
an arm capacitor of 35 to 40 fF, Ron of 5 ohm and up to 200 fF per port node.
The equation script finds it holds only from about 60 to 190 fF per node. At
200 fF the worst S11 is -15.2, -14.9 and -14.6 dB for arm capacitors of 35,
37.5 and 40 fF, and with no port capacitance it is -13.0 to -14.8 dB. The
script prints this table with the verdict on each line.
