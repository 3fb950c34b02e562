.. ============================================================================
.. failures.rst    Design failures met on the way, with cause and fix
.. ============================================================================

narvik design failures
======================

Each note below is a failure met while the first circuit was designed, with
its cause and the fix taken. Its figures are from schematic runs at the corner
named, most of them runs of one block in a bench of the designer's own that the
project does not keep. The figures in README.md come from the project's own
benches.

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

6. Series output coil inside the LNA's loop
-------------------------------------------

In the first cut of the LNA the feedback resistor was taken behind the output
MIM, and a 1 nH coil between the drain and that MIM restored 7 dB of gain at
8 GHz but put the coil inside the loop, where Rollett K fell to 0.19 at
12.6 GHz. The second cut takes the feedback at the drain, ahead of a 1.7 nH
output coil, so the coil tunes out the drain capacitance from outside the
loop and K stays at 1.22 or more.

7. LNA output level over corners
--------------------------------

In the first cut, with plain mirrors, the PMOS bleed near 0.4 V of drain
voltage and the 0.13 um input device both changed their current strongly with
drain voltage, and the output level, set by the difference of two mirrored
currents, drifted by more than the headroom allows. Setting VCAS one cascode
gate-source voltage above VBP held it within 0.3 V. The second cut removed the
cause, because its DC-coupled feedback lets each input device bias itself at
its own drain level and the bleed alone sets the current.

8. LNA cascode width
--------------------

With the cascode narrowed to 200 um, the drain of the input device fell to
0.12 V at slow_cold, because the VCAS diode's current density no longer
matched the cascode's. The cascode was returned to the input device's width,
and when both were widened to 300 um the VCAS replica was tuned again
(1.4 um on 7 kOhm) for a worst saturation margin of 64 mV.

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

14. LNA input device and its gate node
--------------------------------------

The review took 72 mS from a 150 to 170 um device with about 0.25 pF of gate.
In this kit a 0.13 um NMOS at 6 mA gives 47 mS at 150 um and needs about
430 um for 72 mS, and its gate-drain overlap is about 0.42 fF/um. With
AC-coupled feedback and a 400 um device, Miller on the overlap and two
bottom plates put about 0.8 pF on the gate, Rin fell to about 20 ohm from 5 to
8 GHz and Sdd11 was -3 to -7 dB at tt. The device is 300 um (63 mS at
slow_hot), the feedback is DC-coupled and the input MIM is 6 pF. With the
gate biased through the feedback resistor, VBN had no use left, and the port
was dropped from lna and bias.

15. Resistor load beside the bleed
----------------------------------

The plan's rppd load of about 400 ohm sat in parallel with a PMOS bleed whose
output resistance is only 300 to 400 ohm near its knee, so the drain saw about
200 ohm and the gain was near 10 dB at tt. The resistor load was removed, and
the DC-coupled feedback resistor now sets the drain level.

16. Plain PMOS reference
------------------------

With the bleed's reference as a plain diode, the bleed lost 15% of its current
at the slow corners, and 1 um NMOS mirrors moved 2.5% per 100 mV of drain
voltage. A replica loop now holds the PMOS reference at 100 uA with its drain
at the VBS level, so every PMOS on VBP copies it at nearly its own drain
voltage. The LNA current stays within 6.66 to 6.85 mA a side over the four
corners in the block runs.

17. Replica loop attempts
-------------------------

A resistor from the reference drain into the old VBN node latched the replica
loop in a state with no current. A resistive load on the loop's amplifier left
up to 140 mV of offset, and a 2 um PMOS load pushed its NMOS into triode, with
VBS 2.8% high at slow_hot. The loop now takes its reference from IBIAS
directly and has a 6 um by 0.5 um mirror load. The start-up bench holds the
loop to its operating point after a ramp from zero at every corner.

18. Gate pull-up for bleed headroom
-----------------------------------

A pull-up resistor on the bleed's gate gave it headroom at the slow corners
but put the cascode in triode at fast_cold, and it was dropped.

19. Shorter output coil
-----------------------

A 1.4 nH output coil made the LNA's output more resistive but worsened Sdd11
at slow_cold to -7.3 dB, so the coil stays at 1.7 nH.
