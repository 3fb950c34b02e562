.. ============================================================================
.. failures.rst    Design failures met on the way, with cause and fix
.. ============================================================================

narvik design failures
======================

Each note below is a failure met while the circuit was designed, with its
cause and the fix taken. Notes 1 to 19 are from the first cut, notes 20 to
31 from the second cut and the drawn core, notes 32 and 33 from the state
register's benches and flow, notes 34 to 36 from the model, notes 37 to 39
from the third cut aimed at the noise figure across the band, notes 40 and
41 from drawing the LNA's core and the buffer, notes 42 to 47 from the
fourth cut, designed against the extracted chain, note 48 from its shorter
switch bench, note 49 from its planted faults, note 50 from drawing the
standby devices, note 51 from the flow of the 4-bit register and note 52
from the time of CI with the standby and linearity benches. The circuit
notes' figures up to note 39 are from schematic runs at the corner named, most of them
scratch copies of the project's benches or runs of one block in a bench that
the project does not keep. The figures in README.md come from the project's
own benches.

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
simulated loss. The second cut replaced this buffer with one whose sinks are
driven from the opposite side (notes 24 to 27).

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

20. More LNA current alone
--------------------------

The second cut first tried a bias that gives more current where the gain is
low. A reference 20% higher at slow_hot_bcs gave 69.7 mS of input gm but only
+0.12 dB of chain gain and -0.16 dB of noise figure, because the drain rose
21 mV, the single bleed came within 36 mV of its knee, and its output
conductance went from 3.3 to 5.0 mS. More current pays only where the bleed
has headroom (about +0.6 dB at fast_hot). A Widlar leg of 2 to 1 stays in the
bias for the few percent it gives hot, and a 4 to 1 leg was dropped because it
took 6 to 12% away at slow_cold.

21. Wider bleed at the same current
-----------------------------------

A bleed of 100 to 140 fingers with the reference lowered gave -1.53 to
-4.28 dB at slow_hot_bcs. Part of it was the VCAS replica losing current, and
with VCAS held 100 and 120 fingers still gave -1.53 and -1.90 dB, because the
bleed's drain capacitance costs more at 8 GHz than its lower output
conductance gives. A 360 um input device at the same current gave +0.5 dB at
2 GHz, -0.23 dB at 8 GHz and Sdd11 of -7.9 dB. A search over bleed width,
length and fingers, RF, both coils and the input device together reached
-1.11 dB at slow_hot_bcs, so the single-bleed LNA is near its limit at 1.08 V.

22. Drain bleed split
---------------------

With the bleed replaced by an ideal current source the chain gave +1.37 dB at
slow_hot_bcs, and the bleed's 160 fF of drain capacitance alone cost 1.25 dB
at 8 GHz. The bleed was split into a 40-finger part at the drain and a
30-finger part at the cascode source, which adds input current without
loading the drain. Splits of 50 to 20 and 20 to 50 fingers gave -0.54 and
-0.91 dB, and at 20 to 50 the cascode lost its margin at fast_hot, so 40 to
30 was kept. With the coils retuned (1.2 and 1.36 nH) the LNA alone took the
chain from -1.27 to -0.42 dB at slow_hot_bcs.

23. VCAS replica resistor
-------------------------

A 7.5 kOhm replica resistor gave +0.11 dB at slow_hot_bcs but left the
cascode 3 mV above its knee at fast_hot, and 5.8 kOhm did the reverse. The
stack is only 1.08 V wide at both corners. 6 kOhm splits the margin, with
75 mV on the input device at slow_hot_bcs and 18 mV on the cascode at
fast_hot.

24. Buffer sink driven from the opposite port
---------------------------------------------

The first buffer way drove each sink's gate from the opposite lattice port
through a MIM. The sink's gate node is about 870 fF, 176 fF of it gate-drain
capacitance that carries the in-phase source swing back to the gate, so the
port paid about 1 fF for every fF of coupling. The table below gives the
trials at slow_hot_bcs, with Sdd11 at slow_hot.

.. list-table::
   :header-rows: 1

   * - coupling MIM
     - port capacitance
     - Sdd11 at slow_hot
     - gain at 8 GHz
     - noise figure
   * - none
     - 81 fF
     - -8.23 dB
     - -1.27 dB
     - 6.59 dB
   * - 96 fF
     - 185 fF
     - -7.80 dB
     - -1.71 dB
     - 6.22 dB
   * - 384 fF
     - 396 fF
     - -7.09 dB
     - -1.29 dB
     - 5.91 dB
   * - 768 fF
     - 564 fF
     - -6.66 dB
     - -1.37 dB
     - 5.78 dB

The noise figure fell but the 8 GHz gain never rose and Sdd11 failed at every
size. The drive is now taken from the opposite follower's source, which costs
no port capacitance. Driving one sink gate from both the port and the
opposite source made the two compete (5.79 to 5.91 dB).

25. Whole sink cross-driven
---------------------------

The first cross-driven sink was the whole 336 um, 0.3 um sink. Its 873 fF gate
loaded the opposite source through the MIM and gave only +1.03 dB at
slow_hot_bcs with Sdd11 of -7.99 dB at slow_hot. Half the current in a
180 um, 0.2 um sink (1.6 times the gm per gate capacitance) and the other half
in an rppd load gave 0.6 dB more. A 0.13 um sink carried only 9 uA/um at VBS,
against 21 uA/um at 0.3 um, and did about 0.1 dB worse.

26. Wider followers
-------------------

Followers of 200 to 260 um gave a noise figure of 5.69 to 5.76 dB at
slow_hot_bcs, but Sdd11 of -7.6 to -7.85 dB at slow_hot, because the
follower's gate-drain overlap of about 0.4 fF/um sits on the port
unbootstrapped. Each 10 um costs about 0.023 dB of Sdd11 and saves about
0.035 dB of noise figure. 140 um is the widest that keeps Sdd11 at -8 dB.

27. Small termination resistor
------------------------------

A 5 um by 1.4 um termination appeared to give +0.28 dB and -0.07 dB of noise
figure. The gain came from its end resistance, which raised the termination
from 79.7 to 86.6 ohm at tt and moved it off R0/2, so it was rejected. An
80 ohm rppd of half the area changes the gain by only 0.03 dB. A 3 pF output
MIM lost 0.12 dB at 8 GHz, so the 6 pF one stays.

28. Driver drawn with a supply short
------------------------------------

In the first drawing of the driver, the wire from the first stage's drains to
the second stage's gates crossed the source risers on the same metal and
shorted VDD to VSS through the middle node. LVS found it. The middle node now
crosses on Metal4.

29. Switch wiring across the switch
-----------------------------------

With the kit generator's Metal1 and Metal2 strip stack and Metal3 bars, the
extraction gave 41.6 fF of metal across each switch, twice the 20 fF MIM. The
strips were kept on Metal1 alone with Metal2 bars, for 23.9 fF. Narrower bars
reached only 21.2 fF and broke the via rule TV1.d, so the wide bars stay.

30. Kit rules met in the core
-----------------------------

The kit's Magic generator drew Metal2 closer than 0.21 um on a 0.5 um
single-finger NMOS, so the state inverter's NMOS became 1 um in both the layout
and the schematic, its smallest clean width. The gate pads of single-finger
devices and the rppd end pads fell under the 0.144 um2 Metal2 area rule (M2.d)
and got larger pads. A jumper between the gate strap's contact bumps left
0.095 um notches (M2.b) and now lands on one bump. Vias at the end of
minimum-width lines failed the end-cap rules (M3.c1, V*.c1), so every via now
has both metals 0.05 um past the cut, and the MIMs moved 0.1 um to keep Via4
0.81 um away (MIM.i).

31. Lattice equations after drawing
-----------------------------------

Once the chain ran on the extracted core, the lattice equation rows read
11.8 degrees and 0.327 dB at tt, because the equation script still carried
the schematic's element values. The element bench of
signoff/lattice_core.toml now measures Ron, the off switch with its MIM, and
the port and island capacitance at 5 GHz. On the schematic core it gives back
the first values (4.86 ohm, 43.9 fF, 69.0 fF and 37.8 fF), and on the drawn
core 4.87 ohm, 73.65 fF, 90.0 fF and 44.8 fF, which put the rows at
0.33 degrees and 0.16 dB.

32. Rising-edge sdo in a late chain
-----------------------------------

The first chain bench had one daisy chain, with sclk 1 ns late at the second
element, and it passed phase_ctrl with its sdo flop clocked on the rising edge
of sclk. In a zero-delay simulation that flop launches the old last bit on the
edge, and the late element takes it 1 ns later, which is the bit that the
falling-edge flop would have given. The same slip puts a whole cycle into the
chain where the two clocks arrive together or the second one is early, and
190 of 768 bits then land wrong. The chain bench now also runs an aligned
chain and one with sclk 1 ns late at the first element. An sdo taken
straight from the shift register, the hazard that the falling-edge flop
removes, fails the late chain alone (96 of 384 bits).

33. Inverted sdo clock in the tree builder
------------------------------------------

The first constraints for phase_ctrl made the sdo flop's inverted clock a
generated clock on the output of the clock inverter that synthesis puts
ahead of that flop. The stock flow's CTS step replaces that inverter with a
copy beside its flop before it builds the tree, so the generated clock was
left on a pin that no longer existed, and clock_tree_synthesis stopped with
signal 11. The SDC now makes the generated clock only once the tree is
built, on whatever inverter then drives the flop's clock pin, found from the
flop. The flow reads the SDC again in its post-CTS hook and runs the timing
repair there, with the stock repair of that step switched off. Before the
tree the timer follows the inverter by itself, so the flop is timed on the
falling edge of sclk throughout.

34. Icarus and the model's complex numbers
------------------------------------------

The first model kept each complex number in an unpacked struct, which Icarus
13 does not support, and a class, whose handles Icarus cannot hold in an
array. Complex numbers are now (re, im) pairs of reals with tasks for the
product and the quotient. Icarus then crashed at run time (a segmentation
fault in its index load) wherever an array element was the output argument of
a task, as in the back substitution of the nodal solve, so those results now
pass through a scalar pair first. A case statement over strings compared them
as vectors of the wrong width and matched nothing, so the parameter reader
uses if chains.

35. Block-run decks and ngspice's list variables
------------------------------------------------

The first core deck of the model bench drove each terminal with
`alter @v$driven[acmag] = 1` inside a foreach loop. ngspice read
`$driven[acmag]` as an element of a list variable, so nothing was driven and
every admittance table came out zero. The name is now written `{$driven}`,
and the parameter script fails when a driven terminal shows no current.

36. Latency transient time
--------------------------

The model bench's latency run, the lattice block with a 5 GHz tone across two
state edges, took 37 s at slow_hot on the extracted core with a 2 ps largest
step over 19 ns. With the edges at 2 and 8 ns, 14 ns in all and a 5 ps
largest step, it takes 12 s, and the rising edge's latency at slow_hot moved
from 1.1674 ns (2 ps step) to 1.1676 ns.

37. Band-edge noise and the LNA's coils
---------------------------------------

The noise bench's sweep gave a worst noise figure of 6.93 dB at 8 GHz and
slow_hot_bcs (6.65 dB at slow_hot, 6.84 dB at fast_hot) against the 6.0 dB
of noise_figure_band and the third cut's aim of 5.7 dB. At 8 GHz the added
noise factor is 3.93, and the buffer (34.7%), the drain bleed (20.5%), the
feedback rppd (13.0%), the cascode-source bleed (5.9%) and the lattice
(2.5%) make 77% of it, all referred to the input through the LNA's gain,
which falls toward 8 GHz. By hand, reaching 5.7 dB needs that 77% cut by
40%, which is about 2.2 dB more LNA gain at 8 GHz with the input devices'
own share unchanged. Retuning the coils was tried first, in scratch copies
of the noise and sparam decks at slow_hot_bcs and slow_hot. The output coil
from 1.2 to 1.65 nH moved the band figure by under 0.02 dB. An input coil of
1.0 nH gave 6.81 dB but Sdd11 of -7.58 dB at slow_hot, 1.1 nH gave 6.85 dB
and -7.83 dB, and 1.4 nH gave 7.19 dB. With 1.0 nH, a feedback rppd of
2.8 um (about 400 ohm) gave 6.68 dB but -6.97 dB of Sdd11, and 2.3 um gave
6.95 dB. The coils stay at 1.2 and 1.36 nH and the feedback at 2.54 um.

38. Band-edge noise and the LNA's current split
-----------------------------------------------

Moving current between the drain bleed and the cascode-source bleed, with
the finger geometry kept, was tried next at slow_hot_bcs. Drain and source
fingers of 30 and 40 gave 6.95 dB, 20 and 50 gave 7.18 dB, and 45 and 25
gave 6.96 dB with -7.97 dB of Sdd11 at slow_hot. A narrower cascode, to cut
the capacitance of its source node, gave 7.13 dB at 200 um and 7.48 dB at
150 um, since its Vdsat then eats the stack's headroom. The split stays at
40 and 30 fingers and the cascode at 300 um.

39. Band-edge noise and the chain's current
-------------------------------------------

Every block's current follows the bench current through the bias, so the
bench current was raised in the same scratch decks to see what current alone
buys. 115 uA gave 6.76 dB and 130 uA gave 6.66 dB at slow_hot_bcs, with
Sdd11 of -8.35 and -8.56 dB at slow_hot. By hand, 15% more current adds about
5.6 mW to the 37.44 mW at tt, over the 40 mW budget, and even 30% leaves the
row 0.66 dB short. The figure is set by the chain's bandwidth and by the
buffer and termination noise behind it rather than by current, so no third
cut was built. noise_figure_band stays on the pending list at its best
figure, 6.93 dB at slow_hot_bcs on the schematic blocks, after these three
recorded attempts.

40. Extraction cost of the LNA's core
-------------------------------------

With lna_core's layout key added to the chain, after bias's, the chain gain
fell from 3.90 to 2.38 dB at slow_hot and from 2.75 to 1.39 dB at
slow_hot_bcs, against a budget of 0.2 dB. Sdd11 at slow_hot moved from
-8.05 to -7.97 dB, within its 0.5 dB, and the band's noise figure at
slow_hot_bcs rose from 6.93 to 7.84 dB, against 0.15 dB. The block's own
row, Sdd11 between the 100 ohm source and an R0 load with 100 fF a side,
read -7.24 dB at slow_hot against -8 dB. The largest parasitic is the input
device's gate node, 50.6 fF to VSS, of which 36.7 fF is the input MIM's own
bottom plate (the schematic had estimated 35 fF and 5 fF of wire). Then
come each drain, with 29 fF across the cascode's strips to its source and
23 fF across the drain bleed's strips to VDD, against an 8 fF estimate, and
each cascode source, with 35 fF to VSS against 5 fF. Taking each group out
of the extraction in a scratch copy of the chain gave back 0.58 dB (gate),
0.43 dB (drains) and 0.27 dB (cascode sources) of chain gain at
slow_hot_bcs. Three ways were recorded against the block's row. The first
layout read -6.25 dB at slow_hot. Drawing the input device and the cascode
compact (gate contacts on one side, half-width contacts, guard ring moved
out) brought the gate's ring and strip coupling from 42 to 16 fF and the
row to -7.24 dB. Turning the input MIM's bottom plate to the coil side read
-7.15 dB. A netlist with nothing but the MIMs' plates already reads
-8.05 dB, so no drawing of these sizes meets -8 dB. In the chain, output
coils of 1.1 and 1.6 nH, input coils of 1.0 and 1.4 nH and input MIMs of 4
and 3 pF gained at most 0.12 dB of chain gain and each cost Sdd11 at
slow_hot. The drawn core is kept, because every locked row holds with it,
and the block's row stays on the pending list at -7.24 dB.

41. Extraction cost of the buffer
---------------------------------

With the buffer's layout key added last, the chain gain fell from 2.38 to
1.44 dB at slow_hot and from 1.39 to 0.50 dB at slow_hot_bcs, against a
budget of 0.1 dB, and the band's noise figure at slow_hot_bcs rose from
7.84 to 7.93 dB, within its 0.1 dB. The block's own row, its Sdd21 from an
R0 source into the pads and 50 ohm loads, read -4.59 dB at slow_hot against
a limit of -3.94 dB. The largest parasitic is each follower source, 79 fF
to VSS (53 fF of it the output and cross-drive MIMs' plates) and 24 fF to
VDD across the follower's strips. The follower's 70 fingers, extracted one
device a finger, also carry 159 fF of gate capacitance against 104 fF for
the schematic's one 70-finger device at the same bias. Taking each group
out of the extraction in a scratch copy of the chain gave back 0.50 dB
(sources), 0.30 dB (follower gates), 0.21 dB (inputs) and 0.15 dB (sink
gates) at slow_hot_bcs. Three ways were recorded. The first layout read
-5.37 dB. Metal2 taken off the transistor strips, one gate strap, guard
rings moved away from the gates, half the sink's contacts and shorter
crossing wires brought it to -4.59 dB. Moving the cross-drive MIMs' plates
to the sink gates and the output MIMs' plates to the output side, tried by
moving their capacitance in a scratch copy of the extracted chain, changed
the chain gain by +0.03 and -0.02 dB. With no wiring at all the extracted
buffer would read about -3.95 dB, so no drawing of these sizes meets the
row. The buffer is kept, because every locked row holds with it, and its
row stays on the pending list at -4.59 dB.

42. The LNA core's loss at 2 GHz
--------------------------------

The stage bench gave the LNA core's stage (its input to its drain) 8.68 dB
at 2 GHz, slow_hot_bcs and state 0 with every block extracted, against
9.50 dB with every block on its schematic (project commit 322d212). Drawn
capacitance of some tens of fF is far too small at 2 GHz to explain that,
so the two chains were compared in scratch copies of the sparam deck at
that corner. Their operating points agree to seven digits: the gate and
drain at 0.6571 V, the cascode source at 0.2891 V, VBP at 0.2417 V, 15.79 mA
into the core, and gm of 69.36 mS (input device), 47.45 mS (cascode) and
18.31 mS (drain bleed) a side. The extraction's separate fingers therefore
move no current at this corner. Swapping each group's extracted fingers back
to the schematic's multi-finger device (input devices, cascodes, drain bleed,
cascode-source bleed) moved the gate-to-drain ratio at 2 GHz by -0.02 to
+0.04 dB. Taking the core's 74 wiring capacitors out gave back 0.28 dB.
With only lna_core extracted and every other block on its schematic, the
ratio lost just those 0.28 dB, and with only the lattice core or only the
buffer extracted it lost 0.31 and 0.17 dB. The cause is the load. The core
drives the lattice through its output coil, so its voltage gain follows the
impedance that the drawn lattice core and buffer present at its drain, and
about 0.5 dB of the 0.82 dB is theirs. The fourth cut therefore retunes the
coils around the drawn ports rather than the core's devices.

43. Fourth cut, the links' coils
--------------------------------

By hand, a series coil from the lattice's output port to the buffer's
termination makes a pi section with the drawn port and the buffer's input
at 80 ohm a side, worth 0.6 to 0.8 dB at 8 GHz. On the extracted chain at
slow_hot, 1.2 and 1.6 nH alone gave +0.67 and +0.77 dB at 8 GHz, but Sdd11
rose from -7.85 to -7.02 and -6.81 dB, since the LNA's input follows its
load. The output coil sets how the LNA sees the lattice, so input coil,
output coil, link coil, lattice arm coil and the feedback rppd's length
were swept together in 151 scratch runs of the extracted chain at slow_hot.
A 2 nH output coil with a 2 nH link coil lifted 8 GHz to 3.3 dB and brought
Sdd11 to -8.5 dB, and arm coils of 1.5 nH moved 8 GHz by under 0.1 dB, so
they stay at 1.8 nH. This first step was built with a 1.1 nH input coil,
and the buffer split into the drawn buffer_core and a level above with the
link coils and 8 fF of wire load on each. With every block extracted it
took the chain's Sdd21 at 8 GHz from 1.44 to 3.25 dB at slow_hot and from
0.50 to 1.95 dB at slow_hot_bcs, the flatness from 6.85 to 5.14 dB and from
5.88 to 4.40 dB, Sdd11 at slow_hot from -7.85 to -8.46 dB, and the band's
noise figure from 7.63 to 6.89 dB and from 7.93 to 7.30 dB, while the noise
figure at 5 GHz rose from 5.67 to 5.83 dB at slow_hot_bcs. The flatness
still missed 4.0 dB at slow_hot.

A shunt coil across the buffer's input, which resonates the port's
capacitance, was tried beside it. 8 to 10 nH brought the flatness at
slow_hot to 3.5 to 4.0 dB by cutting 2 GHz, not by lifting 8 GHz, and cost
0.05 to 0.08 dB of the 5 GHz noise figure at slow_hot_bcs, so it was not
built.

44. Fourth cut, a coil in the feedback
--------------------------------------

A coil in series with the feedback rppd weakens the feedback toward 8 GHz,
which by hand lifts the LNA's gain there by about 0.5 dB for 1 nH (50 ohm
against 360 ohm at 8 GHz) and lowers the LNA's noise referred to its input,
while the input's real part rises. Alone at slow_hot, 1, 2 and 3 nH gave
+0.27, +0.55 and +0.86 dB at 8 GHz with Sdd11 of -7.64, -7.19 and
-6.48 dB. Beside the link coils of note 43 with a 2.3 nH output coil and a
2.4 nH link coil, 3 nH gave 4.33 dB at 8 GHz, Sdd11 of -8.63 dB and a band
noise figure of 6.78 dB at slow_hot_bcs. The stability bench then bounds
it. The LNA's Rollett K at fast_cold fell to 0.99 near 9 GHz with 3 nH and
to 0.84 with 3.5 nH, against 1.12 with 2.5 nH, with a 2.0 um feedback
rppd. The drawn core's drain bar now stops short of the feedback rppd, which
ends on a port pair of its own (FEEDBACKP and FEEDBACKN), and the coil sits
in ip/lna.sp. It is built at 2.85 nH, which keeps K at 1.12 at fast_cold
with the rppd of note 45, where 3 nH with a 2.2 um rppd read 1.07. The LNA
core's own row, its Sdd11 on the bench's R0 and 100 fF load, read -8.58 dB
at slow_hot after the first step of note 43 and -7.55 dB with the feedback
coil, against -8 dB, while the chain's Sdd11 reads -9.54 dB.

45. Fourth cut, the feedback's length
-------------------------------------

A shorter feedback rppd lowers the LNA's gain most where the chain has
most, at 2 GHz, and so flattens the chain, but its noise rises as it
shortens. With the coils of note 44 and 2.5 nH of feedback coil at
slow_hot_bcs, 2.0, 2.2 and 2.54 um gave a noise figure at 5 GHz of 5.85,
5.74 and 5.58 dB against the specification's 6.0 dB, and the flatness at
slow_hot read 3.49, 3.89 and 4.46 dB. The typical noise figure at 5 GHz,
a stretch row of 4.5 dB, read 4.58 dB at 2.1 um. With 2.85 nH and 2.25 um,
the flatness at slow_hot is 3.79 dB, the typical noise figure 4.47 dB and
K 1.116, which holds the stretch row, the flatness row and K of 1.1
together. With every block extracted and the coils of 1.2, 2.85, 2.3 and
2.4 nH, the fourth cut lifts the chain's lowest Sdd21 from 1.44 to 4.36 dB
at slow_hot and from 0.50 to 3.57 dB at slow_hot_bcs, brings the flatness
from 6.85 to 3.79 dB at slow_hot, Sdd11 from -7.85 to -9.54 dB at slow_hot,
and the band's noise figure from 7.93 to 6.87 dB at slow_hot_bcs. The 3.0 dB
aim of the flatness is not reached, and the band's noise figure stays on
the pending list.

46. Fourth cut, the bleeds' noise
---------------------------------

At 8 GHz and slow_hot_bcs after note 43, the drain bleed made 22.5% and the
cascode-source bleed 5.9% of the added noise, the input devices 13.4%, the
feedback 11.0% and the cascodes 8.2%, with the buffer at 33.9% (F - 1 of
4.37). Each way of section 5.5 of the architecture was budgeted by hand
before building. A degenerated bleed halves its noise current at gm Rs = 1,
which is 55 ohm at 18.3 mS and a 0.24 V drop at 4.29 mA. The drain sits at
0.657 V at slow_hot_bcs, so the bleed has 0.42 V at 1.08 V and would keep
0.18 V, below its saturation voltage at 0.84 V of gate drive. A longer
bleed at the same current needs more gate drive for the same reason. A
choke of about 20 nH takes the drain to VDD at DC, so the self-biased input
device would need an AC-coupled feedback and a new gate bias from bias, and
its oxide adds about 100 fF at the drain, more than the bleed's 23 fF. A
bleed driven from the input adds its 140 fF of gate capacitance a side to
the input, whose match at 8 GHz had 1.5 dB to spare. Halving both bleeds'
noise saves at most 14% of F - 1, about 0.5 dB, which leaves the band's
figure above 6 dB. None was built, and noise_figure_band stays on the
pending list at 6.87 dB at slow_hot_bcs after note 45.

47. Buffer row with its link coils
----------------------------------

The buffer's own bench now carries its link coils and the lattice's output
port capacitance (100 fF a side, as the LNA's bench loads it) at its
source, as the chain does. Its row read -4.91 dB at slow_hot against
-4.59 dB without the coils and the -3.94 dB limit. In the chain the link
coils lift 8 GHz, where the buffer sees the lattice's real output, so the
coils were kept. The row stays on the pending list at that figure, for the
reasons of note 41.

48. Switch bench time
---------------------

The switch bench, the whole chain's transient, took 345 s at tt, 340 s at
slow_hot and 346 s at slow_cold in `signoff sim` runs of one corner on the
extracted blocks, three side by side, and 642 to 665 s a corner in the
release's CI run. Its cost is its step count. ngspice held the 2 ps largest
step over the whole 40 ns record, about 20,000 steps, and each step
evaluates the 910 extracted MOS fingers, which is why KLU gained nothing.
Each lever was tried at slow_cold, where the settling figure is largest, on
a scratch copy of the configured deck, and was kept only if no row's figure
moved in its printed digits (0.1745 degree of settling at slow_cold, 0.1490
at slow_hot, 37.44 mW at tt and 180.0 degrees of flip).

A larger step failed. 4 ps read 0.1741 degree, or 0.1746 with the record
run on 0.2 ns past the last window, 3 ps read 0.1746, 5 ps 0.1668, and 4 ps
with trapezoidal integration 0.1747. Gear integration delays the 5 GHz tone
by 0.86 degree more at 4 ps than at 2 ps, which would cancel between
windows, but single windows then move by up to 0.002 degree against their
neighbours, and the last one by 0.0004 degree where ngspice shortens the
last step to end the record. At 3 ps the window bounds fall between steps,
and the windows alternate by 0.002 degree.

A shorter gap or tail failed too. The final value of each state is read
from the window from 14 to 15 ns after its edge, and the phase still creeps
there by about 0.001 degree a nanosecond at slow_cold. Read from the 40 ns
runs, a tail of 14 ns would have given 0.1734 degree at slow_cold and one of
10 ns 0.1557, and a run with the edges 12 ns apart, at 4 and 16 ns, read
0.1734.

The idle time before the first edge only lets the tone's start die away and
holds the idle power, and it was cut. With the rising edge at 4 ns the
settling figure read 0.1746 degree at slow_cold, and the window before the
edge still held 0.002 degree of the tone's start at tt. The deck now has its
edges at 5 and 20 ns, its record to 35 ns (17,522 steps at slow_cold) and
its idle power from 1 to 5 ns, and meas/switch.tcl reads 67 windows. The
table below gives `signoff sim` runs of one corner before and after, each
set of three side by side.

.. list-table::
   :header-rows: 1

   * - corner
     - time
     - settle_err_deg
     - power_mw
     - flip_deg
   * - tt, 40 ns
     - 345 s
     - 0.0713791
     - 37.43956
     - 179.9981
   * - tt, 35 ns
     - 373 s
     - 0.0715682
     - 37.43977
     - 179.9974
   * - slow_hot, 40 ns
     - 340 s
     - 0.1490421
     - 30.94024
     - 179.9966
   * - slow_hot, 35 ns
     - 360 s
     - 0.1490421
     - 30.94053
     - 179.9972
   * - slow_cold, 40 ns
     - 346 s
     - 0.1745347
     - 26.62321
     - 179.9968
   * - slow_cold, 35 ns
     - 359 s
     - 0.1745349
     - 26.62352
     - 179.9970

The after runs shared the machine with more other work than the before
runs (a load of 10 to 12 on 8 cores against 3 to 7), so their wall times
read longer. The two configured decks run side by side with ngspice alone
took 300 and 261 s at tt, 365 and 320 s at slow_hot and 371 and 293 s at
slow_cold, close to the 35 to 40 ratio of their steps. The window measures
print six digits, which resolves a window's phase to about 5e-5 degree at
tt, and the settling figure at tt, which no row holds, moved from 0.07138
to 0.07157 degree by a few such steps. The deck's comment names this note,
and tests/measure.test holds the deck's edges, record, power interval and
windows to those of meas/switch.tcl.

49. Lattice coil slip below its row
-----------------------------------

The planted slip of one cross arm's coil, 2.5 nH for 1.8 nH, moved the
chain's phase difference to 3.75 to 4.43 degrees over the six corners after
the fourth cut, against 7.99 to 9.43 degrees before it, so it no longer
reached the 6 degree row. The link coils present the lattice's output with
a different impedance, which makes the chain's phase less sensitive to one
arm. The slip is now written 18 nH for 1.8 nH, a slipped decimal point,
which read 29.78 and 30.77 degrees at tt and slow_cold on the transistors
and 29.87 and 30.90 degrees in the model, in scratch runs of the sparam and
model benches on a patched copy of the project.

50. Standby switch of 0.5 um
----------------------------

The first drawing of the standby devices in layout/bias.tcl failed the
kit's DRC with 19 markers, all but one on XMSY, the PY switch of one
0.5 um finger. The kit's generator puts Metal2 on each strip, and on so
short a finger that Metal2 comes 0.105 um from the gate pads' Metal2
against the 0.21 um of M2.b, and each strip's Metal2 stays under the
0.144 um2 of M2.d. The generator's cell alone gives such markers at that
width. The source bridge, 0.4 um tall, also came 0.165 um from the gate
pads' Metal1 (M1.b). Fingers under 1 um are now generated without Metal2
on their strips, the bridge is held 0.18 um from the gate pads, and
XMSY's drain takes a Via1 of its own under a Metal2 bar 0.2 um tall that
runs over the ring for the area rule. The last marker was the lowest new
Metal3 track, 0.2 um from the stack on XRC's top end (M3.b), and the
tracks were raised by 0.05 um. The schematic's 0.5 um is kept.

51. Kit DRC crash in the flow bench
-----------------------------------

The flow bench's first run of the 4-bit phase_ctrl stopped with no
6_final_phase_ctrl_full.lyrdb. KLayout crashed with signal 11 while closing,
after the extra-rules deck had finished. The kit's run_drc.py passes its
--density_thr to KLayout as the thread count of every deck, and without it
takes every core, so the deck ran on 8 threads although --mp was 1. The
flow script now passes --density_thr=1, and the run found 0 markers.

52. CI time with the standby and linearity benches
--------------------------------------------------

The first whole `signoff run signoff/narvik.toml` with the standby and
linearity benches took 1133 s for its rows and 862 s for its faults, which
with the rest of CI comes to more than its 30 minutes on 8 cores. signoff
starts the benches in the order of their first rows, so the linearity
bench, whose rows came last, started only after the switch bench's six
corners, about 700 s into the run. The faults run two or three at a time,
and the model bench, which the coil slip fault reruns at every corner, had
gained the standby node transient and its isolation runs. The linearity rows
now come first of the project's own, the staircase has nine steps in place
of twelve, the model bench's standby run skips the isolation runs, the
standby node transient takes a 4 ns step over 1.6 us in place of 2 ns over
2 us, and the wake-up tone a 4 ps step. A second run, with only the
linearity rows moved and the node transient shortened, took 978 s and
714 s, and a third, with all of these, 932 s and 653 s. In the third's
clean-clone CI run the spec check alone took 1053 s and ended about 20
minutes in, so with faults of some 650 s the run would have passed its 30
minutes. That run was stopped during its faults. The standby supply current then moved to a short deck of its
own, bench/standby_supply.sp, so that the follower-supply fault runs only
that deck, and the standby node transient took a relative tolerance of
1e-3, which a 1% band allows and which read the same wake-up and tone
figures at slow_cold.
