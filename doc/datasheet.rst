.. ============================================================================
.. datasheet.rst    narvik 180-degree phase bit datasheet
.. ============================================================================

narvik: 180-degree lattice phase bit, 2 to 8 GHz
================================================

narvik is one 180-degree bit of the receive path of a phased-array chip on
IHP SG13G2 at 1.2 V. A differential resistive-feedback cascode LNA drives a
switched symmetric lattice, and a source-follower buffer reads the lattice
into a 100 ohm differential load. The lattice's NMOS switches make it a
low-pass lattice (series L, cross C) in state 0 and a high-pass lattice
(series C, cross L) in state 1. Swapping the arm types of a symmetric
lattice is the same as crossing its output wires, so the two states differ
by 180 degrees at every frequency while the four arms and their two gate
drivers are equal. A STANDBY pin turns the chain off when the array does
not use the element. A serial register, phase_ctrl, holds the 4-bit control
word of one element of the array.

Every figure below names the run that made it and says whether it comes
from the model, the schematic or the extracted layout. Unless a figure says
otherwise, it comes from `signoff run signoff/narvik.toml` of this release,
the run that CI makes, with the LNA's core, the bias, the lattice core and
the buffer's core simulated from their extractions and the twelve coils
from their lumped model. No part has been made or measured.

1. Features
-----------

The part's main figures are listed below, each the worst over the five
corners of section 4 with every drawn block extracted unless it says
otherwise.

* Phase difference between the states within 0.0006 degree of 180 from
  2 to 8 GHz, and within 0.064 degree over 300 mismatch samples at tt.
* Chain gain of at least 3.57 dB from 2 to 8 GHz at the slow corners at
  85 C, where the specification holds it, and 6.46 dB at tt, with under
  0.0001 dB between the states.
* Gain flatness, the highest less the lowest Sdd21 from 2 to 8 GHz, of
  3.79 dB at most, at slow_hot.
* Noise figure of 5.65 dB at most at 5 GHz at the 85 C corners, where
  the specification holds it, and 4.47 dB at tt. Toward 8 GHz it rises to
  6.87 dB at slow_hot_bcs, which misses the project's own 6.0 dB row.
* Differential input match of -9.54 dB or better from 2 to 8 GHz.
* Output phase within 0.062 degree of its final value 5 ns after a state
  edge at the slow corners, where the specification holds it.
* 37.4 mW from 1.2 V at tt, bench current included.
* LNA core, bias, lattice core and buffer core drawn in Magic, each DRC
  clean, LVS matched and free of antenna markers (section 10).
* A timed real-number SystemVerilog model that agrees with the extracted
  chain within 0.013 dB of Sdd21 at 2, 5 and 8 GHz at every corner, and
  within 0.014 dB of its standby Sdd21.
* A standby mode on the STANDBY pin, phase_ctrl's bit 3, that takes the
  supply current to 1.77 uA at most, the bench current aside, holds Sdd21
  at -34.7 dB or lower from 2 to 8 GHz in either state, and wakes within
  480 ns at the slow corners (section 8).
* Input 1 dB compression point of -13.67 dBm or higher and third-order
  intercept of -3.55 dBm or higher at 5 GHz, as available power from the
  100 ohm differential source, at the corners where they are held.
* An xschem symbol, ip/narvik.sym, for integrating the chain.

2. Block diagram
----------------

The chain and its control are drawn below. The six coils of the LNA
(input LG, feedback LF and output LO, a pair each), the four of the
lattice and the buffer's two link coils LK stay outside the drawn blocks.
phase_ctrl's bit 2 drives STATE and its bit 3 drives STANDBY, which stops
the bias and, through the follower-gate supply VFOLLOW, the buffer.

::

                 IBIAS   STANDBY
                   |       |
                [  bias   ]---VCAS,VBP-------+---------------------VBS,VFOLLOW---+
                                             |                                   |
    INP -[pad]-LG-[ lna, LF ]-LO=6pF=+--[ lattice ]--+-LK-+=2.4pF=[ buffer_core ]=6pF=[pad]- OUTP
    INN -[pad]-LG-[         ]-LO=6pF=+   4 coils     +-LK-+                        =[pad]- OUTN
                                     |   core: 8 switches, 8 Rg, 2 drivers
                            STATE ---+
                              ^
    sclk, sdi, load, rst_n -->[ phase_ctrl ]--> sdo, state[2:0], standby

3. Pins
-------

The chain's pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - INP, INN
     - input
     - RF input, 100 ohm differential, DC level 0 V (AC-coupled inside)
   * - OUTP, OUTN
     - output
     - RF output into 100 ohm differential and 80 fF of pad per pin, DC level 0 V (AC-coupled inside)
   * - STATE
     - input
     - phase state, CMOS level, 0 for state 0 and VDD for state 1
   * - STANDBY
     - input
     - CMOS level, VDD for standby and 0 for active
   * - IBIAS
     - input
     - bias current, 100 uA into the pin, which keeps flowing in standby
   * - VDD
     - supply
     - 1.2 V nominal
   * - VSS
     - ground
     - ground and substrate

phase_ctrl's pins are listed in the next table.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - sclk
     - input
     - serial clock, 100 MHz at most
   * - sdi
     - input
     - serial data, most significant bit first, taken on the rising edge of sclk
   * - load
     - input
     - high at a rising edge of sclk copies the shift register to state and holds the shift register
   * - rst_n
     - input
     - asynchronous clear of the word, active low, which leaves narvik active in state 0
   * - sdo
     - output
     - serial data to the next element, launched on the falling edge of sclk
   * - state[2:0]
     - output
     - loaded phase word, bits 2 to 0 of the word, bit 2 to narvik's STATE
   * - phase_bit
     - output
     - state[2]
   * - standby
     - output
     - bit 3 of the word, to narvik's STANDBY

4. Operating conditions
-----------------------

The part is specified at the corners below. The five locked corners are
those of the specification, and fast_hot is a corner of the project's own
inside the same ranges, where the first design lost gain and noise figure.
Resistors and capacitors are taken at the named end of the kit's spread.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - slow_hot
     - slow
     - 1.08 V
     - 85 C
     - high (wcs)
   * - slow_hot_bcs
     - slow
     - 1.08 V
     - 85 C
     - low (bcs)
   * - slow_cold
     - slow
     - 1.08 V
     - -40 C
     - high (wcs)
   * - fast_cold
     - fast
     - 1.32 V
     - -40 C
     - low (bcs)
   * - fast_hot
     - fast
     - 1.08 V
     - 85 C
     - low (bcs)

Every bench drives the chain from two independent antiphase 50 ohm sources
through 80 fF pads, loads it with 50 ohm per side behind 80 fF pads, feeds
IBIAS with 100 uA and drives STATE through 100 ohm with 50 ps edges.

5. Electrical characteristics
-----------------------------

The table below gives each judged figure's least, typical (tt) and greatest
value over the five locked corners, the value at fast_hot, the limit and
the corner of the worst value. It is written by
`doc/characteristics_table.tcl` from the sign-off run and, for the two
mismatch lines, from `make mismatch`, 300 fixed-seed samples of the sparam
bench at tt with every drawn block extracted. The stability lines hold the
LNA and the buffer alone, extracted too.

.. characteristics-start

.. Written by doc/characteristics_table.tcl from build/signoff/narvik/spec/values.csv and build/signoff/narvik.sim.sparam/spec/values.csv; do not edit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - fast_hot
     - Unit
     - Limit
     - Worst corner
     - Netlist
   * - Phase difference less 180, 2 to 8 GHz
     - 0.00026
     - 0.00037
     - 0.0004
     - 0.00036
     - deg
     - at most 6
     - fast_cold
     - extracted blocks
   * - Gain difference between states, 2 to 8 GHz
     - 1.8e-05
     - 2.9e-05
     - 4.1e-05
     - 2.7e-05
     - dB
     - at most 1
     - fast_cold
     - extracted blocks
   * - Gain, lowest Sdd21 of either state, 2 to 8 GHz
     - 3.569
     -
     - 4.355
     - 4.458
     - dB
     - at least 0
     - slow_hot_bcs
     - extracted blocks
   * - Input match, highest Sdd11 of either state, 2 to 8 GHz
     - -12.23
     - -11.5
     - -9.539
     - -11.3
     - dB
     - at most -7
     - slow_hot
     - extracted blocks
   * - Phase difference less 180, 1 to 10 GHz
     - 0.00026
     - 0.00041
     - 0.00052
     - 0.00036
     - deg
     - at most 3 (stretch)
     - fast_cold
     - extracted blocks
   * - Noise figure at 5 GHz, worse state
     - 4.473
     - 4.473
     - 5.65
     - 5.475
     - dB
     - at most 6 at slow_hot, slow_hot_bcs, fast_hot and at most 4.5 (stretch) at tt
     - slow_hot_bcs
     - extracted blocks
   * - Noise figure, worst from 2 to 8 GHz, worse state
     - 6.75
     -
     - 6.873
     - 6.732
     - dB
     - at most 6
     - slow_hot_bcs
     - extracted blocks
   * - Phase settling error from 5 ns after a state edge
     - 0.03688
     -
     - 0.06221
     -
     - deg
     - at most 2
     - slow_cold
     - extracted blocks
   * - Supply power, bench current included
     -
     - 37.44
     -
     -
     - mW
     - at most 40
     - tt
     - extracted blocks
   * - Output phase step across a state edge at 5 GHz
     - 180
     - 180
     - 180
     - 180
     - deg
     - at least 174, at most 186
     - tt
     - extracted blocks
   * - LNA Rollett K, differential, 0.1 to 20 GHz
     - 1.116
     - 1.19
     - 1.266
     - 1.229
     -
     - at least 1
     - fast_cold
     - extracted blocks
   * - LNA delta, differential, 0.1 to 20 GHz
     - 0.9415
     - 0.9428
     - 0.9503
     - 0.9425
     -
     - at most 1
     - fast_cold
     - extracted blocks
   * - LNA Rollett K, common mode, 0.1 to 20 GHz
     - 1.205
     - 1.223
     - 1.327
     - 1.28
     -
     - at least 1
     - fast_cold
     - extracted blocks
   * - LNA delta, common mode, 0.1 to 20 GHz
     - 0.9368
     - 0.9378
     - 0.9461
     - 0.937
     -
     - at most 1
     - fast_cold
     - extracted blocks
   * - Buffer Rollett K, differential, 0.1 to 20 GHz
     - 2.396
     - 2.619
     - 3.16
     - 3.018
     -
     - at least 1
     - slow_cold
     - extracted blocks
   * - Buffer delta, differential, 0.1 to 20 GHz
     - 0.855
     - 0.8794
     - 0.9028
     - 0.8691
     -
     - at most 1
     - slow_cold
     - extracted blocks
   * - Buffer Rollett K, common mode, 0.1 to 20 GHz
     - 6.453
     - 6.686
     - 7.7
     - 7.393
     -
     - at least 1
     - slow_cold
     - extracted blocks
   * - Buffer delta, common mode, 0.1 to 20 GHz
     - 0.6541
     - 0.6646
     - 0.6766
     - 0.6688
     -
     - at most 1
     - fast_cold
     - extracted blocks
   * - Start-up time to within 2% of the operating point
     - 1.2
     - 1.2
     - 1.3
     - 1.2
     - us
     - at most 2
     - slow_hot
     - extracted blocks
   * - Operating-point error after start-up
     - 5.29e-06
     - 7.881e-06
     - 1.317e-05
     - 8.998e-06
     - %
     - at most 1
     - slow_cold
     - extracted blocks
   * - Bias overshoot after a 50 mV supply step
     - 3.826
     - 6.318
     - 8.322
     - 8.992
     - %
     - at most 25
     - fast_hot
     - extracted blocks
   * - Model against transistors, phase difference at 5 GHz
     - 6.683e-07
     - 4.553e-06
     - 2.264e-05
     - 8.183e-06
     - deg
     - at most 1.5
     - slow_hot_bcs
     - model and extracted blocks
   * - Model against transistors, Sdd21 at 2, 5 and 8 GHz
     - 0.007884
     - 0.01028
     - 0.01272
     - 0.01093
     - dB
     - at most 0.5
     - fast_cold
     - model and extracted blocks
   * - Model phase difference less 180, 2 to 8 GHz
     - 0.0002011
     - 0.0003304
     - 0.0004158
     - 0.0002838
     - deg
     - at most 6
     - fast_cold
     - model
   * - Model against transistors, standby Sdd21 at 2, 5 and 8 GHz
     - 0.007645
     - 0.01024
     - 0.01366
     - 0.013
     - dB
     - at most 1
     - fast_cold
     - model and extracted blocks
   * - Supply current in standby, bench current aside
     - 0.001587
     - 0.05285
     - 0.09321
     - 1.771
     - uA
     - at most 10
     - fast_hot
     - extracted blocks
   * - Sdd21 in standby, worse state, 2 to 8 GHz
     - -35.01
     - -34.78
     - -34.69
     - -34.88
     - dB
     - at most -20
     - fast_cold
     - extracted blocks
   * - Wake-up, every judged node within 1% of its active value
     - 472
     -
     - 480
     -
     - ns
     - at most 1000
     - slow_hot
     - extracted blocks
   * - Gain from the woken nodes against the active state's, 5 GHz
     -
     -
     -
     -
     - dB
     - at most 0.5
     - slow_cold
     - extracted blocks
   * - Phase from the woken nodes against the active state's, 5 GHz
     -
     -
     -
     -
     - deg
     - at most 2
     - slow_cold
     - extracted blocks
   * - Input 1 dB compression point at 5 GHz
     - -13.67
     - -12.73
     - -12.5
     -
     - dBm
     - at least -15
     - slow_cold
     - extracted blocks
   * - Input third-order intercept, 5.0 and 5.1 GHz
     - -3.549
     - -3.549
     - -3.399
     -
     - dBm
     - at least -5
     - tt
     - extracted blocks
   * - Phase difference less 180, 2 to 8 GHz, mismatch at tt, 300 samples (mean 0.01952, sigma 0.0135, mean + 3 sigma 0.06002)
     - 0.000774
     - 0.01952
     - 0.06369
     -
     - deg
     - at most 6
     - tt sample 210
     - extracted blocks
   * - Gain difference between states, 2 to 8 GHz, mismatch at tt, 300 samples (mean 0.001009, sigma 0.0005184, mean + 3 sigma 0.002564)
     - 0.000158
     - 0.001009
     - 0.002606
     -
     - dB
     - at most 1
     - tt sample 273
     - extracted blocks
   * - Gain, lowest Sdd21 of either state, 2 to 8 GHz, mismatch at tt, 300 samples (mean 6.444, sigma 0.2359, mean - 3 sigma 5.737)
     - 5.836
     - 6.444
     - 7.226
     -
     - dB
     - at least 0
     - tt sample 292
     - extracted blocks

.. characteristics-end

The phase and gain differences at the corners read near the print
resolution of the measure lines, because the drawn blocks are
mirror-symmetric and every corner moves the four arms alike. Only mismatch
separates them. doc/mismatch.rst holds the whole 300-sample record, beside
300 samples of the same seeds on the schematics, where the phase difference
spreads 3.4 times as far (0.21 degree worst) because a schematic's
multi-finger device takes one mismatch draw for all its fingers. Over the
extracted samples the chain gain at tt spreads with a sigma of 0.24 dB about
6.44 dB, down to 5.84 dB, while the difference between the states stays
within 0.003 dB. The schematics give a sigma of 0.25 dB, so the gain's
spread does not come from the multi-finger devices. Section 2 of
doc/mismatch.rst finds where it does come from, in 30 extracted samples of
the fourth cut, before the standby devices were added, with one group of
devices varying at a time, which was not run again. The
bias block's 17 devices give 98% of the variance, mostly through the mirror
XMN0 and XMN1 and the PMOS reference XMPD, which move VBP and with it the
current of every bleed, so both sides of the LNA move together.

The noise figure rises toward 8 GHz, where the chain's gain is lowest. The
table below gives the noise bench's figures at 5 GHz, at 8 GHz and as the
worst of the 2 to 8 GHz sweep, worse state, at the corners where the
noise rows are held. The band row, noise_figure_band, holds 6.0 dB at the
three hot corners. It is missed and stands on the pending list after the
recorded attempts of the third and fourth cuts (doc/failures.rst, notes 37
to 39 and 43 to 46).

.. list-table::
   :header-rows: 1

   * - corner
     - 5 GHz
     - 8 GHz
     - worst, 2 to 8 GHz
   * - tt
     - 4.47 dB
     - 5.65 dB
     - 5.65 dB
   * - slow_hot
     - 5.33 dB
     - 6.75 dB
     - 6.75 dB
   * - slow_hot_bcs
     - 5.65 dB
     - 6.87 dB
     - 6.87 dB
   * - fast_hot
     - 5.47 dB
     - 6.73 dB
     - 6.73 dB

At 8 GHz and slow_hot_bcs the drain bleed makes 24.7% of the output noise,
the input devices 14.1%, the feedback rppd 11.8%, the buffer's termination
9.9% and its followers 8.9%, against 17.8%, 16.6%, 16.3%, 11.2% and 10.4%
at 5 GHz. The noise bench prints every group's share at both frequencies.

The linearity bench, bench/linearity.sp with meas/linearity.tcl, runs two
transients of the whole chain in state 0 with every drawn block extracted.
In the first the 5 GHz tone steps in level every 2 ns, from -40 dBm to
-10 dBm in nine steps, and the reader takes each step's gain from its last
nanosecond. The input compression point is the level, interpolated between
steps, at which the gain has fallen 1 dB below its value at -40 dBm. In the
second two tones of -36 dBm each at 5.0 and 5.1 GHz start with a 1 ns ramp,
and the reader takes the products at 4.9 and 5.2 GHz from the window from 2
to 12 ns, which holds 50 and 51 whole periods of the tones. The intercept is
the worse of the two sides, extrapolated from that level, which lies more
than 20 dB below the compression point. Every level is the available power
from the 100 ohm differential source. The figures of the sign-off run are
given in the table below, extracted blocks, at the corners where the rows
are held, together with the intercept at slow_cold, where no row holds it.

.. list-table::
   :header-rows: 1

   * - corner
     - input 1 dB compression
     - input third-order intercept
     - third-order products at -36 dBm
   * - tt
     - -12.73 dBm
     - -3.55 dBm
     - -65.7 and -64.9 dBc
   * - slow_hot
     - -12.50 dBm
     - -3.40 dBm
     - -65.9 and -65.2 dBc
   * - slow_cold
     - -13.67 dBm
     - -4.56 dBm, not held
     - -63.8 and -62.9 dBc

The rows hold the compression point at -15 dBm at tt, slow_hot and
slow_cold and the intercept at -5 dBm at tt and slow_hot. The gain already
falls by 0.17 dB at -20 dBm at tt, so the chain compresses gradually. The
two-tone window reads a third-order product more than 40 dB above the
floor of the record and its transform at every corner, and the reader
refuses a window that does not. The bench took 297 to 323 s a corner on
one thread with every block extracted, in a whole sign-off run on 8 cores.
The model is linear.

6. Typical curves
-----------------

The curves below are drawn by the scripts named with each from the sign-off
run and the mismatch run.

.. figure:: sparam_corners.png

   Sdd21 and Sdd11 of both states at the six corners, extracted blocks
   (`doc/plot_sparam_corners.tcl`).

.. figure:: phase_mismatch.png

   Phase difference less 180 degrees with its spread over 300 mismatch
   samples at tt, extracted blocks (`doc/plot_phase_mismatch.tcl`).

.. figure:: noise_shares.png

   Shares of the output noise by source, worse state at 5 GHz, extracted
   blocks (`doc/plot_noise_shares.tcl`).

.. figure:: noise_band.png

   Noise figure of the worse state from 2 to 8 GHz at the four corners
   where a noise row is held, extracted blocks (`doc/plot_noise_band.tcl`).

The chain's gain budget at tt and slow_hot_bcs is given in the table below,
from the stage bench of the sign-off run, written by `doc/stage_table.tcl`.
Each stage is the differential voltage ratio across one block at its
boundaries in dB, state 0. The source term is the input's mismatch (twice
the pads' voltage per volt of source EMF), and with the stages it adds up to
the chain's Sdd21. The buffer's stage runs from the lattice's output port,
so it holds the link coils.

.. stage-start

.. list-table::
   :header-rows: 1

   * - stage
     - tt, 2 GHz
     - tt, 5 GHz
     - tt, 8 GHz
     - slow_hot_bcs, 2 GHz
     - slow_hot_bcs, 5 GHz
     - slow_hot_bcs, 8 GHz
   * - source mismatch
     - 1.51
     - 0.27
     - -2.43
     - 1.55
     - 0.43
     - -2.43
   * - input network, pad to the LNA core
     - 0.11
     - 2.82
     - 5.67
     - 0.18
     - 2.88
     - 5.83
   * - LNA core, input to drain
     - 11.64
     - 8.98
     - 11.38
     - 10.36
     - 7.58
     - 10.47
   * - output coil, drain to the lattice
     - -0.15
     - 1.21
     - -2.38
     - -0.19
     - 1.67
     - -2.71
   * - lattice, port to port
     - -1.34
     - -1.23
     - 0.82
     - -1.85
     - -1.62
     - 1.12
   * - buffer with its link coils, to the pad
     - -2.87
     - -4.05
     - -6.59
     - -3.96
     - -5.64
     - -8.71
   * - chain Sdd21
     - 8.91
     - 8.00
     - 6.46
     - 6.09
     - 5.31
     - 3.57

.. stage-end

.. figure:: switch.png

   5 GHz output phase across two state edges at tt and slow_cold, whole
   chain transient, extracted blocks (`doc/plot_switch.tcl`).

7. Control interface
--------------------

phase_ctrl holds a 4-bit word, which it shifts in on the rising edge of
sclk while load is low, most significant bit first. A rising edge of sclk
with load high copies the shift register to the output register and holds
the shift register, so every element of an array switches on the same edge
and a daisy chain keeps its alignment. rst_n clears the shift register, the
output register and sdo at once, which leaves narvik active in state 0. sdo
is launched from a flop on the falling edge of sclk, so the next element of
a chain, which takes sdi on the rising edge, keeps half a period of hold
margin against sclk skew between elements. An array of N elements takes 4N
sclk edges to shift and one more to load.

The bits of the word are given in the table below. Bits 2 to 0 are the
phase word, of which narvik takes the 180-degree bit. Bits 1 and 0 are held
for a 90-degree and a 45-degree bit and reach no pin of narvik.

.. list-table::
   :header-rows: 1

   * - bit
     - output
     - function
     - after rst_n
   * - 3
     - standby
     - narvik's STANDBY, 1 for standby
     - 0, active
   * - 2
     - state[2], phase_bit
     - narvik's STATE, the 180-degree bit
     - 0, state 0
   * - 1
     - state[1]
     - reserved for a 90-degree bit
     - 0
   * - 0
     - state[0]
     - reserved for a 45-degree bit
     - 0

The chain follows STATE one latency later. The model bench measures that
latency at each corner on the lattice block from its extraction (section 9),
from the STATE pin's mid-swing to the instant when the output passes through
zero gain on its way to the other sign. It lies between 0.94 and 1.17 ns
(table of section 9), and the output phase settles within 0.16 degree of its
final value 5 ns after the edge (section 5).

phase_ctrl was taken through the kit's stock OpenROAD flow at the slow and
fast Liberty corners with a 5% derate, in a run of `tclsh flow/flow.tcl`,
the flow bench's command, on 2 cores. The constraints in
`flow/constraint.sdc` give the port budgets in the table below, against a
100 MHz sclk with 0.2 ns of setup and 0.05 ns of hold uncertainty.

.. list-table::
   :header-rows: 1

   * - port
     - latest
     - earliest
     - reference
   * - sdi
     - 3.5 ns
     - -1.0 ns
     - falling edge of sclk
   * - load, rst_n
     - 4.0 ns
     - 0.3 ns
     - rising edge of sclk
   * - sdo
     - 3.0 ns
     - -1.5 ns
     - rising edge of sclk
   * - state[2:0], phase_bit, standby
     - 5.0 ns
     - 0.0 ns
     - rising edge of sclk

The routed block's figures are given in the next table.

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - 0.723 ns
     - 0.777 ns
   * - worst hold slack
     - 0.437 ns
     - 0.152 ns

The block has 32 cells with 713 um2 of standard-cell area in a 140 um by
140 um die, with no routing, antenna or kit DRC violation. The worst setup
path is the release of rst_n at the sdo flop, a half-period recovery check,
and the worst hold path runs from the output register's bit 3 back to its
own input through the load multiplexer at the fast corner. The kit's
density rules were not run on the block, since it has no fill, and the
flow's LVS step was not run.

Three benches in Icarus check the register with the model, in the logic
bench of `signoff sim signoff/narvik.toml logic`. The state bench loads 16
words at each of 2, 5 and 8 GHz and checks 264 times that state, phase_bit
and standby hold the loaded word, that the model's output turns by
180 degrees one latency after bit 2 changes, that it stays where it is
when only bits 3, 1 and 0 change, and that the model is asleep once a word
with bit 3 set is loaded. Bits 3 and 2 together take each of their
16 steps once, so standby rises and falls with bit 2 held at either level
and bit 2 with standby held. The chain bench shifts every 8-bit frame, the
two elements' words, through two elements with sclk 1 ns late at the
second, with no skew, and with sclk 1 ns late at the first, and checks each
element's standby and state, 6144 bits in all. The reset bench checks 152
times that every output is known, that the state is 0 and that standby is
low from rst_n on. All three pass with no failure and no unknown output.
They use the model's ideal-lattice parameters, whose latency is 2.0 ns.

8. Standby mode
---------------

STANDBY high puts the chain in standby, and its falling edge wakes it. In
standby an NMOS switch pulls IBIAS to VSS, so the mirror's Widlar leg and
the replica amplifier carry nothing, and the bias drives VBP to VDD, which
turns off every PMOS bleed, and VCAS and VBS to VSS. The buffer's
follower-gate resistors return to the follower-gate supply VFOLLOW, which
the bias drives to VDD when active and to VSS in standby, so the followers,
their resistive loads and the sinks carry no current. The LNA's input
devices then sit at their drains' level near 0 V. The state drivers stay
powered, so STATE keeps working in standby and the chain wakes in the state
last set. The bench current of 100 uA keeps flowing into IBIAS in standby,
through its switch to VSS, since it comes from outside the block. The seven
standby devices are drawn in the bias block, and the follower-gate supply
joins the buffer's core on a port of its own, with neither block grown.

Two benches run the whole chain in standby with every drawn block
extracted. The supply current is the mean current from VDD over 240 ns of
a 400 ns transient in standby, in bench/standby_supply.sp, with the bench
current on a supply of its own and so kept out of it. The standby bench,
`tclsh meas/standby.tcl`, gives the rest. Its isolation is the highest
Sdd21 in standby from 2 to 8 GHz, in both states. Its wake-up time is the
time from STANDBY's falling edge until each of 20 judged nodes stays within
1% of its active value in state 1, from a node transient at a 4 ns step and
a relative tolerance of 1e-3, in which STATE rises while the chain sleeps. The judged nodes are VDD less VBP,
VCAS, VBS, the mirror's PY, TAIL, SW and IBIAS in the bias, the LNA's gates,
drains and cascode sources, and the buffer's follower gates and sources,
sink gates and VFOLLOW. Nodes that sit at 0 V when active have no 1% band,
and a tone check covers them. At slow_cold a 3 ns transient with a 5 GHz
tone starts from the judged nodes' values one wake-up time after the edge,
with .ic cards and without uic, so that every piece of an extracted net
starts at its value, and its gain and phase are compared with the same run
from the active operating point. The figures of the sign-off run
`signoff run signoff/narvik.toml` are given in the table below, extracted
blocks.

.. list-table::
   :header-rows: 1

   * - corner
     - supply current
     - isolation
     - wake-up
   * - tt
     - 0.053 uA
     - -34.78 dB
     - 416 ns
   * - slow_hot
     - 0.093 uA
     - -35.00 dB
     - 480 ns
   * - slow_hot_bcs
     - 0.093 uA
     - -35.01 dB
     - 328 ns
   * - slow_cold
     - 0.0016 uA
     - -34.94 dB
     - 472 ns
   * - fast_cold
     - 0.091 uA
     - -34.69 dB
     - 360 ns
   * - fast_hot
     - 1.77 uA
     - -34.88 dB
     - 340 ns

The rows hold the supply current at 10 uA at every corner, the isolation
at -20 dB at every corner and the wake-up at 1 us at slow_cold and
slow_hot. The current is the leakage of the stopped devices and the state
drivers, and is highest at fast_hot. The isolation is the same in both
states, since the lattice is symmetric. The slowest judged nodes are the
buffer's sink gates and follower sources, which settle through the 20 kOhm
gate resistors. The tone from the woken nodes at slow_cold reads 0.114 dB
and 0.083 degree from the active state's, against the rows' 0.5 dB and
2 degrees, in state 1, which STATE set during standby.

In the model a rising STANDBY puts the chain to sleep at once, and the LNA
and the buffer then stamp their standby admittances, taken from block runs
with STANDBY high at the same corner, while the lattice keeps following
STATE. The chain wakes one wake-up time after STANDBY falls, the time of the
standby bench's node transient at the same corner. The model's standby
Sdd21 agrees with the transistor chain's within 0.014 dB at 2, 5 and 8 GHz
in both states at every corner, against the 1 dB of the row
model_standby_agreement (model and extracted blocks).

9. Behavioural model
--------------------

`model/narvik_model.sv` is a timed real-number SystemVerilog model of the
chain. For a state and a frequency it solves the chain's nodal equations
with the 50 ohm sources and pads, the LNA's four-port admittance, each of
the four lattice arms (switch, island, coil, island, switch, with each
switch and island its own admittance in each state), the lattice port
capacitance, the buffer's four-port admittance and the loads. The coil is
evaluated by the ladder of `models/coil.sp`. After an edge of STATE the
model moves to the new state one latency later.

Its parameters are written at each corner by the model bench
(`model/model_bench.tcl`) from block runs through the corner's models and
the configured netlists. The core alone gives every switch, island and port
admittance in both states. The lattice block with its coils gives each
arm's transfer admittance, to which that arm's coil and extra island
capacitance are fitted. The LNA and the buffer, each with its own bias
cell, give their four-port admittances from 1 to 10 GHz, and the lattice
block's transient gives the latency. The same bench runs the whole chain on
transistors at 2, 5 and 8 GHz. No parameter is typed in.

The model's agreement at each corner is given in the table below, written
by `model/model_table.tcl` from the sign-off run. The first two columns
compare the model with the extracted chain, the next two are the model's
own figures, and the last three are the latencies and one fitted coil that
the model read.

.. model-start

.. list-table::
   :header-rows: 1

   * - corner
     - Phase difference against transistors at 5 GHz (deg)
     - Sdd21 against transistors, 2, 5, 8 GHz (dB)
     - Model phase difference less 180, 2 to 8 GHz (deg)
     - Model lowest Sdd21, 2 to 8 GHz (dB)
     - Latency, STATE rising (ns)
     - Latency, STATE falling (ns)
     - Fitted coil, first cross arm (nH)
   * - tt
     - 4.6e-06
     - 0.0103
     - 0.00033
     - 6.39
     - 1.048
     - 1.039
     - 1.8028
   * - slow_hot
     - 1.6e-05
     - 0.0079
     - 0.0002
     - 4.34
     - 1.168
     - 1.157
     - 1.8028
   * - slow_hot_bcs
     - 2.3e-05
     - 0.0103
     - 0.00027
     - 3.54
     - 1.034
     - 1.035
     - 1.8033
   * - slow_cold
     - 8.8e-06
     - 0.0091
     - 0.00028
     - 5.77
     - 1.161
     - 1.146
     - 1.8027
   * - fast_cold
     - 6.7e-07
     - 0.0127
     - 0.00042
     - 7.16
     - 0.948
     - 0.940
     - 1.8029
   * - fast_hot
     - 8.2e-06
     - 0.0109
     - 0.00028
     - 4.42
     - 0.971
     - 0.968
     - 1.8030

.. model-end

A known-answer test gives the model an ideal lattice between 50 ohm
terminations (`tests/model.test`), which returns 180.000 degrees and
0.000 dB at every frequency, and the switched lattice between 80 ohm
terminations agrees with `meas/lattice_equations.tcl` within 1e-6 of Sdd21.
A slip of one cross arm's coil from 1.8 to 18 nH in ip/lattice.sp moves
the model's own phase difference to 29.87 and 30.90 degrees at tt and
slow_cold and the transistors' to 29.78 and 30.77 degrees, in scratch runs
of the sparam and model benches on a patched copy with every drawn block
extracted (doc/failures.rst, note 49). The sign-off run's two fault entries
run it at every corner (section 11).

10. Drawn blocks
----------------

Four blocks are drawn in Magic, each by a short script in layout/ with the
matching that it needs: the LNA's core (everything of the LNA but its six
coils), the bias, the lattice core (eight switches with their MIMs, gate and
island resistors, and the two gate drivers) and the buffer's core
(everything of the buffer but its two link coils). The coils stay lumped
models. Each block's own configuration in signoff/ finds it DRC clean
and LVS matched at tt, slow_hot and fast_cold, and the kit's antenna deck
finds no marker on it (bench antenna of signoff/narvik.toml). Their sizes,
from those sign-off runs, are given in the table below.

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
     - matching
   * - lna_core
     - 252.5 um by 130.8 um
     - 33024 um2
     - one half drawn once and mirrored, each input device in its own guard
       ring, equal straight feedback resistors ending on the FEEDBACK ports,
       bleed fingers of the bias reference's geometry and orientation
   * - bias
     - 37.7 um by 60.0 um
     - 2261 um2
     - replica pair side by side, reference and copies on the bleed's
       finger, the seven standby devices in the room right of the VCAS
       replica
   * - lattice_core
     - 140.4 um by 54.8 um
     - 7694 um2
     - one arm drawn once and placed four times, mirrored about both axes
   * - buffer_core
     - 238.2 um by 118.2 um
     - 28155 um2
     - one half drawn once and mirrored, the two cross-drive wires alike

The drawn blocks come to 71134 um2, the same as before the standby devices
were added. The coils are not drawn, so the chain's footprint is an
estimate. `tclsh meas/footprint.tcl` sizes each coil as an octagonal spiral
of the kit's inductor cells at their default trace width of 2 um and
spacing of 2.1 um, by the modified Wheeler formula of Simple Accurate
Expressions for Planar Spiral Inductances (section II), with the turn count
that gives the smallest outer size and no less than the cells' least inner
distance. At their own defaults the kit's inductor2 and inductor3 cells give
33.2 and 215.5 pH by it, against the cells' estimates of 33.3 and
221.5 pH. Each coil keeps a clear margin of 15 um on every side. The
estimates are given in the table below.

.. list-table::
   :header-rows: 1

   * - coils
     - value
     - turns
     - outer size
     - area with margin, each
   * - LNA input, 2
     - 1.2 nH
     - 3
     - 81.4 um
     - 12400 um2
   * - LNA feedback, 2
     - 2.85 nH
     - 5
     - 93.7 um
     - 15301 um2
   * - LNA output, 2
     - 2.3 nH
     - 5
     - 83.6 um
     - 12895 um2
   * - lattice arms, 4
     - 1.8 nH
     - 4
     - 83.3 um
     - 12847 um2
   * - buffer links, 2
     - 2.4 nH
     - 5
     - 85.4 um
     - 13326 um2

The twelve coils come to about 159000 um2 with their margins, and the
chain's footprint to about 0.23 mm2, estimated, of which the drawn blocks
are 0.071 mm2. The estimate leaves out the wires between blocks, the pads
and any ground shield, and no coil's Q, self-resonance or coupling was
computed for it. The LNA's core was redrawn in the fourth
cut with its feedback rppd shortened to 2.25 um and ended on its own port
pair, at the same size.

Each block is held alone to one row of its own, from a bench that its
drawing can move, at the limit given below. The figures are from the
blocks' sign-off runs on their extractions. The rows of the LNA's core and
the buffer's core are missed on their own benches (doc/failures.rst, notes
40, 41, 44 and 47), and stand on the pending list. The LNA's bench loads it
with R0 and the port's capacitance alone, while the chain's Sdd11, with the
lattice and buffer behind the feedback coil, holds -9.54 dB.

.. list-table::
   :header-rows: 1

   * - block
     - row
     - limit
     - tt
     - slow_hot
     - fast_cold
   * - lattice_core
     - phase difference between 80 ohm terminations (deg)
     - at most 1
     - 6e-05
     - 6e-05
     - 5e-05
   * - lna_core
     - Sdd11 with its coils into R0 and 100 fF a side (dB)
     - at most -8
     - -8.39
     - -7.55
     - -8.79
   * - bias
     - current of one bleed finger on VBP (uA)
     - 96.8 to 101.7
     - 100.48
     - 100.53
     - 97.98
   * - buffer_core
     - Sdd21 with its link coils from an R0 source with 100 fF a side into
       the pads (dB)
     - at least -3.94
     - -4.40
     - -4.91
     - -4.43

Before the fourth cut, the layout keys of signoff/narvik.toml were added
one block at a time, and after each the sparam and noise benches were run
at slow_hot and slow_hot_bcs, one bench at one corner at a time, on scratch
copies of project commit 322d212 that are not kept. The table below gives the lowest Sdd21, the
worst Sdd11 and the worst noise figure from 2 to 8 GHz after each step.

.. list-table::
   :header-rows: 1

   * - blocks extracted
     - Sdd21, slow_hot
     - Sdd11, slow_hot
     - Sdd21, slow_hot_bcs
     - NF band, slow_hot
     - NF band, slow_hot_bcs
   * - lattice core
     - 3.90 dB
     - -8.05 dB
     - 2.75 dB
     - 6.65 dB
     - 6.93 dB
   * - and bias
     - 3.90 dB
     - -8.05 dB
     - 2.75 dB
     - 6.65 dB
     - 6.93 dB
   * - and lna_core
     - 2.38 dB
     - -7.97 dB
     - 1.39 dB
     - 7.55 dB
     - 7.84 dB
   * - and buffer
     - 1.44 dB
     - -7.85 dB
     - 0.50 dB
     - 7.63 dB
     - 7.93 dB

The bias cost nothing, since its nodes are held by their decoupling. The
LNA's core cost 1.52 dB of chain gain at slow_hot and 1.36 dB at
slow_hot_bcs against a budget of 0.2 dB, 0.08 dB of Sdd11 against 0.5 dB,
and 0.91 dB of the band's noise figure against 0.15 dB. The buffer cost
0.94 and 0.89 dB of chain gain against the 0.1 dB that it shares with the
bias, and 0.09 dB of the band's noise figure against 0.1 dB. The link loads
moved to the levels above unchanged. Every row of the specification still
held on the extracted blocks. After the fourth cut, each block's extraction
alone, with every other block on its schematic, costs the chain's Sdd21 at
8 GHz and slow_hot_bcs 1.17 dB for the LNA's core, 0.98 dB for the buffer's
core, 0.19 dB for the lattice core and nothing for the bias (1.81 dB with
all of them), against 1.59, 1.19, 0.08 and 0 dB (2.88 dB) before it, in
scratch copies of the sparam deck in which one block's extracted netlist
replaces its schematic (the method of doc/failures.rst, note 42).

.. figure:: layout_lna_core.png

   Drawn LNA core (`layout/plot.py`).

.. figure:: layout_bias.png

   Drawn bias (`layout/plot.py`).

.. figure:: layout_lattice_core.png

   Drawn lattice core (`layout/plot.py`).

.. figure:: layout_buffer_core.png

   Drawn buffer core (`layout/plot.py`).

11. Verification
----------------

`signoff run signoff/narvik.toml` judges 46 rows and two stretch rows at
the six corners, every locked row of the specification and the rows of the
project's own, among them the standby, linearity and model standby rows,
and every drawn block is simulated from its extraction. Every row of the
specification is met. The run ends in SIGNOFF OPEN, not signed off, because
noise_figure_band, a row of the project's own, is missed and stands on the
pending list. The blocks' own configurations end in SIGNOFF PASS for the
lattice core and the bias, and in SIGNOFF OPEN for the LNA's core and the
buffer's core, whose rows are missed on their own benches (section 10).
Eight planted faults, each a patch applied to a copy, show that the checks
catch a designer's slip. They are
listed in the table below with what caught each in the sign-off runs.

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - lna_input_coil_slip
     - one LNA input coil written 12 nH for 1.2 nH in ip/lna.sp
     - chain_gain, -2.01 dB at slow_hot_bcs
   * - lattice_coil_slip (two entries)
     - one cross arm's coil written 18 nH for 1.8 nH
     - model_phase_difference (model) and phase_difference (transistors), about 30 degrees
   * - lattice_core_arm
     - one arm of the drawn core placed unmirrored
     - LVS of signoff/lattice_core.toml
   * - lna_core_size
     - one input device of the drawn LNA core with 4.09 um fingers for 4.29 um
     - LVS of signoff/lna_core.toml
   * - phase_ctrl_sdo_rising
     - sdo launched on the rising edge of sclk
     - logic_bench, 1022 failures
   * - phase_ctrl_standby_bits
     - bits 2 and 3 of the word exchanged in phase_ctrl
     - logic_bench, 906 failures
   * - standby_follower_supply
     - the buffer's follower-gate supply tied to VDD in ip/narvik.sp
     - standby_current, 6441 to 13201 uA

The circuit slips sit in ip/lna.sp, ip/lattice.sp and ip/narvik.sp, which
the chain still simulates, because a slip in a drawn block's netlist reaches only that
block's LVS.

The switch bench, the whole chain's transient, is the longest. Its record
was shortened from 40 to 35 ns by cutting the idle time before the first
edge (doc/failures.rst, note 48), which saves 12 to 21% of its steps'
time in side-by-side runs. In a run of `.ci/run` on a clean clone of the
previous release, on 8 cores with nothing else running, it took 297 to
314 s a corner, and the whole run took 8 min 19 s of wall time, of which the
spec check of signoff/narvik.toml took 365 s and its faults 90 s.

This release adds the standby and linearity benches, the model's standby
runs and two faults. In the whole `signoff run signoff/narvik.toml` of this
release, on 8 cores with nothing else running, the spec check took 932 s
and the faults 653 s. Its benches took the times in the table below, a
corner each on one thread, with the six corners of the switch bench running
side by side with the others, which is why the switch bench took about
twice its time alone. Two earlier runs of this release took 1133 s and
862 s, and 978 s and 714 s, before the changes of doc/failures.rst, note 52.

.. list-table::
   :header-rows: 1

   * - bench
     - corners
     - time a corner
   * - switch
     - all six
     - 567 to 604 s
   * - linearity
     - tt, slow_hot, slow_cold
     - 290 to 323 s
   * - model
     - all six
     - 93 to 127 s
   * - standby
     - all six
     - 43 to 54 s, and 122 s at slow_cold with the tone

signoff starts the benches in the order of their first rows and runs the
faults two or three at a time, so the longest single chain is the model
bench of the coil slip fault at its six corners. After that run the
standby supply current moved to a short deck of its own, which the planted
follower-supply fault now runs alone, and the standby node transient took
a relative tolerance of 1e-3 (doc/failures.rst, note 52). Both leave the
figures of the corners run as they were, 1.771443 uA at fast_hot and a
wake-up of 472 ns at slow_cold, in single-corner `signoff sim` runs. The clean-clone time of
`.ci/run` for this release adds the tests and the blocks' own
configurations to that run.

12. Comparison with published work
----------------------------------

The table below sets narvik beside the two published designs behind it.
The first is the passive lattice of Design of Wideband 180° Digital Phase
Shifter in CMOS Process (section 4, simulated with its coils from 3D EM
runs), and the second the measured vector-sum shifter of Integrated S-band
6-bit Vector-Sum Phase Shifter with Decreased Phase Error (its Table 1,
after calibration). narvik's figures are simulated, with every drawn block
extracted, worst over the five corners. Its lattice alone is given too, from the
lattice bench between 80 ohm terminations at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - narvik chain
     - narvik lattice alone
     - wideband 180-degree lattice
     - S-band 6-bit vector-sum
   * - kind
     - one 180-degree bit with LNA and buffer
     - one 180-degree bit, passive
     - one 180-degree bit, passive
     - six bits, active
   * - technology
     - IHP SG13G2 (0.13 um), 1.2 V
     - IHP SG13G2 (0.13 um)
     - 0.18 um CMOS
     - 0.18 um CMOS, 1.8 V
   * - band
     - 2 to 8 GHz
     - 2 to 8 GHz
     - 0 to 10 GHz
     - 2.8 to 3.2 GHz
   * - phase error
     - 0.0006 degree at the corners, 0.064 degree over 300 mismatch samples
     - 6e-05 degree
     - under 1 degree
     - 1.5 degrees absolute, 1 degree RMS
   * - gain
     - 3.57 dB at least
     - -0.92 to -1.52 dB
     - -0.9 dB at low frequency, -2.45 dB at 10 GHz
     - 1.7 dB at least
   * - gain between states
     - under 0.0001 dB
     - under 0.0001 dB
     - not given
     - 0.4 dB
   * - input match
     - -9.54 dB or better
     - -13.6 dB or better
     - under -10 dB to 7.5 GHz, -5 dB at 10 GHz
     - not given
   * - noise figure
     - 5.65 dB at most at 5 GHz, 6.87 dB at 8 GHz
     - not run
     - not given
     - not given
   * - 1 dB compression
     - -13.67 dBm at the input at least
     - not run
     - not given
     - 4 dBm
   * - power
     - 37.4 mW at tt, 1.77 uA in standby at most
     - none
     - none
     - 99 mW
   * - area
     - 71134 um2 of drawn blocks, about 0.23 mm2 with coils, estimated
     - 7694 um2 of core, coils not drawn
     - not given
     - 5.3 mm2 with ESD ring
   * - state
     - simulated
     - simulated
     - simulated
     - measured

narvik's lattice between 80 ohm terminations loses 0.92 dB at 2 GHz and
1.52 dB at 8 GHz, close to the 0.9 to 2.45 dB of the 0.18 um lattice over
its wider band, and its phase error is set by the symmetry of the drawn core
rather than by element values. The vector-sum design reaches its phase error
by calibrating each state after manufacture, which a lattice bit does not
need. narvik adds an LNA and a buffer, so its chain has gain where both
published circuits have loss or small gain, at the cost of 37.4 mW. The
comparison is of simulations with simulations and with a measurement, and
narvik has not been made.

The vector-sum paper's Table 1 also gives the 1 dB compression points of
the parts that it compares, without saying whether at the input or the
output. They are 31 dBm for a switched GaAs shifter, 2 dBm for a switched
0.18 um CMOS shifter, -14 dBm for a vector-sum shifter in 0.25 um SiGe,
1.8 dBm for one in 0.18 um CMOS and 4 dBm for the paper's own, and none for
the second switched GaAs part. narvik's input compression point of
-13.67 dBm at its worst corner lies with the SiGe vector-sum design's,
since its LNA comes first, while the passive and GaAs parts have no active
stage to compress.

13. What was not run
--------------------

The following were not run, and nothing in this datasheet stands for them.

* No part was made or measured.
* The coils are lumped models (Q of 12 at 5 GHz, skin-effect ladder), not
  drawn or simulated with an EM solver, and Magic extracts no inductance.
  The fourth cut leans on twelve of them, so the chain's gain at 8 GHz and
  its flatness are only as good as that model, and no coil's area,
  self-resonance or coupling to its neighbours was checked.
* The chain's footprint with its coils is an estimate from the modified
  Wheeler formula on the kit's inductor geometry (section 10), since no
  coil is drawn.
* The feedback coil's value is bounded by the LNA's Rollett K from 0.1 to
  20 GHz on its own bench. No stability analysis of the whole chain, nor of
  the LNA with the lattice and buffer as its load, was run.
* The compression and intercept points were run at 5 GHz only, in state 0
  only, and at the corners where their rows are held, and the model is
  linear.
* The noise figure comes from .noise, and no device makes noise in the
  transients.
* The standby tone check ran at slow_cold only. The wake-up from standby
  was run with a clean STANDBY edge, not with a supply that ramps, and no
  transient of STANDBY toggling faster than the wake-up time was run on the
  transistors.
* The antenna deck ran on each drawn block alone, not on a chain drawn
  whole, and no block was checked for density.
* Mismatch was run at tt alone, 30 samples in CI and 300 by `make mismatch`.
* The model's latency is taken from the lattice block between 80 ohm
  terminations, not from the whole chain.
* phase_ctrl was not simulated at gate level, its layout was not checked
  against its netlist (the flow's LVS step fails as installed), and the
  kit's density rules were not run on it.
* The corner crossings of README section 2 were run by `make crossings`
  outside CI, on the fourth cut before the standby devices were added, and
  not again on this release. The split of the gain's spread by device group
  (`make mismatch-groups`) was not run again either.
