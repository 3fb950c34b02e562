# narvik

narvik is a 180-degree phase bit for the receive path of a phased-array chip on
IHP SG13G2 at 1.2 V, for 2 to 8 GHz. A differential resistive-feedback cascode
LNA drives a switched symmetric lattice, and a source-follower buffer reads the
lattice into a 100 ohm differential load. The lattice's NMOS switches make it a
low-pass lattice (series L, cross C) in state 0 and a high-pass lattice (series
C, cross L) in state 1. Swapping the arm types of a symmetric lattice is the
same as crossing its output wires, so the two states differ by exactly 180
degrees at every frequency as long as the four arms and the two switch drivers
are equal. The chain is differential from a 100 ohm differential source and is
biased from a 100 uA bench current. A STANDBY pin turns the chain off when
the array does not use the element. A serial register, phase_ctrl, holds
each element's 4-bit word, the phase word and the standby bit, and a timed
real-number SystemVerilog model stands for the chain in the array's logic
benches. doc/datasheet.rst is the part's datasheet, and ip/narvik.sym is an
xschem symbol of the chain for integrators.

## 1. Block diagram

```
             IBIAS   STANDBY <-- phase_ctrl bit 3
               |       |
            [  bias   ]---VCAS,VBP------------+---------------------VBS,VFOLLOW-----+
                                              |                                     |
INP -[pad]-LG-[ lna, LF ]-LO=6pF=+--[ lattice ]--+-LK-+=2.4pF=[ buffer_core ]=6pF=[pad]-- OUTP
INN -[pad]-LG-[         ]-LO=6pF=+   4 coils     +-LK-+ 80 ohm to VSS each      [pad]-- OUTN
                                 |   core: 8 switches, 8 Rg,       50 ohm per side
                        STATE ---+-->[driver] x2 (inside lattice_core)
                          ^
                          phase_ctrl bit 2
```

In standby the bias stops its mirror and pulls the LNA's and the buffer's
bias nets to their rails, and the buffer's follower-gate supply VFOLLOW
falls to VSS, while the state drivers stay powered. The bench current keeps
flowing into IBIAS.

The LNA's bleed is split between the cascode drain and the cascode source, so
the input device carries more current than the drain is loaded with. Each of
the buffer's two sinks is driven through a MIM from the other side's follower
source, which cancels part of the source conductance and brings the follower's
gain closer to one. The chain is tuned on its extraction by its coils: LG
(1.2 nH) at the LNA's input, LO (2.3 nH) from the LNA's drain to the
lattice and LK (2.4 nH) from the lattice's output port to the buffer's
termination, each of which makes a ladder section with the drawn ports
beside it, and LF (2.85 nH) in series with the LNA's feedback rppd, which
weakens the feedback toward 8 GHz. The LNA's core, the bias, the lattice
core and the buffer's core are drawn and extracted, and every row of the
chain is judged on their extraction. Only the twelve coils stay lumped
models.

## 2. Results

The netlist column of the table below says what each figure comes from. It
says extracted blocks where the bench holds every drawn block (the LNA's
core, the bias, the lattice core and the buffer) extracted from its layout,
with the coils as lumped models. The stability rows hold the LNA and the
buffer alone, extracted too. The model rows compare the model with the
extracted chain (model and extracted blocks), or give the model's own figure
(model). The logic rows come from the RTL in
Icarus, and the flow rows from the routed phase_ctrl. The table is written by
`doc/datasheet_table.tcl` from the sign-off run
`signoff run signoff/narvik.toml` of this commit, which is the run that CI
makes. Each row is held at the corners that the specification or the project
names for it, and a blank cell is a corner where the row is not held. The
five locked corners come first, and fast_hot is a corner of the project's own
(section 6). The drawn blocks are mirror-symmetric, so the phase and gain
differences read near the print resolution of the measure lines, and only
the 30 mismatch samples at tt show a spread.

<!-- results begin: written by doc/datasheet_table.tcl -->
| row | limit | unit | tt | slow_hot | slow_hot_bcs | slow_cold | fast_cold | fast_hot | status | netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| phase_difference | at most 6 | deg | 0.00037 | 0.00026 | 0.00033 | 0.00034 | 0.0004 | 0.00036 | met | extracted blocks |
| phase_difference_mismatch | at most 6 | deg | 0.04754, worst of 30 samples |  |  |  |  |  | met | extracted blocks |
| gain_difference | at most 1 | dB | 2.9e-05 | 1.8e-05 | 2.7e-05 | 2.4e-05 | 4.1e-05 | 2.7e-05 | met | extracted blocks |
| chain_gain | at least 0 | dB |  | 4.355 | 3.569 |  |  |  | met | extracted blocks |
| input_match | at most -7 | dB | -11.5 | -9.539 | -10.73 | -9.949 | -12.23 | -11.3 | met | extracted blocks |
| noise_figure | at most 6 | dB |  | 5.332 | 5.65 |  |  |  | met | extracted blocks |
| settling | at most 2 | deg |  | 0.03688 |  | 0.06221 |  |  | met | extracted blocks |
| supply_power | at most 40 | mW | 37.44 |  |  |  |  |  | met | extracted blocks |
| function_typical | at least 174, at most 186 | deg | 180 |  |  |  |  |  | met | extracted blocks |
| function_corners | at least 174, at most 186 | deg | 180 | 180 | 180 | 180 | 180 | 180 | met | extracted blocks |
| lna_stability_k | at least 1 |  | 1.19 | 1.231 | 1.266 | 1.204 | 1.116 | 1.229 | met | extracted blocks |
| lna_stability_delta | at most 1 |  | 0.9428 | 0.9415 | 0.942 | 0.9426 | 0.9503 | 0.9425 | met | extracted blocks |
| model_agreement | at most 1.5 | deg | 4.553e-06 | 1.585e-05 | 2.264e-05 | 8.812e-06 | 6.683e-07 | 8.183e-06 | met | model and extracted blocks |
| logic_bench | at most 0 |  | 0 |  |  |  |  |  | met | RTL in Icarus, with the model |
| logic_reset | at most 0 |  | 0 |  |  |  |  |  | met | RTL in Icarus, with the model |
| flow_violations | at most 0 |  | 0 |  |  |  |  |  | met | routed phase_ctrl |
| flow_setup_slack | at least 0 | ns | 0.7232 |  |  |  |  |  | met | routed phase_ctrl |
| flow_hold_slack | at least 0 | ns | 0.1523 |  |  |  |  |  | met | routed phase_ctrl |
| phase_difference_wide | at most 3 | deg | 0.00041 | 0.00026 | 0.00036 | 0.00034 | 0.00052 | 0.00036 | met (stretch) | extracted blocks |
| noise_figure_typical | at most 4.5 | dB | 4.473 |  |  |  |  |  | met (stretch) | extracted blocks |
| input_p1db | at least -15 | dBm | -12.73 | -12.5 |  | -13.67 |  |  | met | extracted blocks |
| input_ip3 | at least -5 | dBm | -3.549 | -3.399 |  |  |  |  | met | extracted blocks |
| lna_stability_k_cm | at least 1 |  | 1.223 | 1.287 | 1.327 | 1.237 | 1.205 | 1.28 | met | extracted blocks |
| lna_stability_delta_cm | at most 1 |  | 0.9378 | 0.9374 | 0.9368 | 0.9381 | 0.9461 | 0.937 | met | extracted blocks |
| buffer_stability_k | at least 1 |  | 2.619 | 2.51 | 3.16 | 2.396 | 2.836 | 3.018 | met | extracted blocks |
| buffer_stability_delta | at most 1 |  | 0.8794 | 0.8996 | 0.877 | 0.9028 | 0.855 | 0.8691 | met | extracted blocks |
| buffer_stability_k_cm | at least 1 |  | 6.686 | 6.643 | 7.7 | 6.453 | 6.752 | 7.393 | met | extracted blocks |
| buffer_stability_delta_cm | at most 1 |  | 0.6646 | 0.6554 | 0.6587 | 0.6541 | 0.6766 | 0.6688 | met | extracted blocks |
| chain_gain_fast_hot | at least 0 | dB |  |  |  |  |  | 4.458 | met | extracted blocks |
| noise_figure_fast_hot | at most 6 | dB |  |  |  |  |  | 5.475 | met | extracted blocks |
| antenna_violations | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | met | GDS of the drawn blocks |
| noise_figure_band | at most 6 | dB |  | 6.75 | 6.873 |  |  | 6.732 | missed | extracted blocks |
| gain_flatness | at most 4 | dB | 2.443 | 3.788 | 2.518 | 3.313 | 1.515 | 2.55 | met | extracted blocks |
| gain_difference_mismatch | at most 1 | dB | 0.002033, worst of 30 samples |  |  |  |  |  | met | extracted blocks |
| chain_gain_mismatch | at least 0 | dB | 6.128, worst of 30 samples |  |  |  |  |  | met | extracted blocks |
| lattice_equation_phase | at most 0.5 | deg | 0.3272 |  |  |  |  |  | met | extracted blocks |
| lattice_equation_gain | at most 0.3 | dB | 0.1643 |  |  |  |  |  | met | extracted blocks |
| startup_time | at most 2 | us | 1.2 | 1.3 | 1.2 | 1.3 | 1.2 | 1.2 | met | extracted blocks |
| startup_point | at most 1 | % | 7.881e-06 | 5.334e-06 | 5.29e-06 | 1.317e-05 | 6.044e-06 | 8.998e-06 | met | extracted blocks |
| bias_loop_overshoot | at most 25 | % | 6.318 | 4.04 | 8.008 | 3.826 | 8.322 | 8.992 | met | extracted blocks |
| model_gain_agreement | at most 0.5 | dB | 0.01028 | 0.007884 | 0.01027 | 0.009115 | 0.01272 | 0.01093 | met | model and extracted blocks |
| model_phase_difference | at most 6 | deg | 0.0003304 | 0.0002011 | 0.0002676 | 0.0002752 | 0.0004158 | 0.0002838 | met | model |
| model_standby_agreement | at most 1 | dB | 0.01024 | 0.007645 | 0.01055 | 0.009039 | 0.01366 | 0.013 | met | model and extracted blocks |
| standby_current | at most 10 | uA | 0.05285 | 0.09318 | 0.09321 | 0.001587 | 0.09114 | 1.771 | met | extracted blocks |
| standby_isolation | at most -20 | dB | -34.78 | -35 | -35.01 | -34.94 | -34.69 | -34.88 | met | extracted blocks |
| wake_up | at most 1000 | ns |  | 480 |  | 472 |  |  | met | extracted blocks |
| wake_up_gain | at most 0.5 | dB |  |  |  | 0.1144 |  |  | met | extracted blocks |
| wake_up_phase | at most 2 | deg |  |  |  | 0.08342 |  |  | met | extracted blocks |
<!-- results end -->

The rows named input_p1db and after are the project's own. Every
row of the specification is met on the extracted blocks. One row of the
project's own is not: noise_figure_band, the worst noise figure from 2 to
8 GHz, misses its 6.0 dB at 8 GHz at the three hot corners after the
recorded attempts of the third and fourth cuts, and stands in
`signoff/pending` with its figure. The model rows compare
`model/narvik_model.sv`, with parameters from block runs at the same corner,
against the chain on transistors, and model_phase_difference is the model's
own phase difference. The logic rows come from Icarus and the flow rows from
the routed phase_ctrl (section 5).

The stage bench of the same run gives the chain's gain budget below, the
differential voltage ratio across each block at its boundaries in dB,
state 0, at 2, 5 and 8 GHz. The source term is the input's mismatch (twice
the pads' voltage per volt of source EMF), and it and the stages add up to
the chain's Sdd21. The buffer's stage runs from the lattice's output port,
so it holds the link coils.

<!-- stage begin: written by doc/stage_table.tcl -->
| stage | tt, 2 GHz | tt, 5 GHz | tt, 8 GHz | slow_hot_bcs, 2 GHz | slow_hot_bcs, 5 GHz | slow_hot_bcs, 8 GHz |
|---|---|---|---|---|---|---|
| source mismatch | 1.51 | 0.27 | -2.43 | 1.55 | 0.43 | -2.43 |
| input network, pad to the LNA core | 0.11 | 2.82 | 5.67 | 0.18 | 2.88 | 5.83 |
| LNA core, input to drain | 11.64 | 8.98 | 11.38 | 10.36 | 7.58 | 10.47 |
| output coil, drain to the lattice | -0.15 | 1.21 | -2.38 | -0.19 | 1.67 | -2.71 |
| lattice, port to port | -1.34 | -1.23 | 0.82 | -1.85 | -1.62 | 1.12 |
| buffer with its link coils, to the pad | -2.87 | -4.05 | -6.59 | -3.96 | -5.64 | -8.71 |
| chain Sdd21 | 8.91 | 8.00 | 6.46 | 6.09 | 5.31 | 3.57 |
<!-- stage end -->

The output noise at 5 GHz, worse state, is shared between the blocks as the
table below gives, from the noise bench of the same sign-off run. Each group
holds both sides, and the other devices are the LNA's output coils, the
coupling MIMs and the biasing parts. The noise script groups each device by
its parent block and the nets that it connects, which read the same on a
schematic and on an extraction. The bench prints the same shares at 8 GHz
(edge_share_*). At 8 GHz and slow_hot_bcs the LNA makes 70% of the added
noise, with the drain bleed (24.7%), the input devices (14.1%), the
feedback rppd (11.8%) and the cascodes (9.4%) first, and the buffer 28%,
with its termination (9.9%) and followers (8.9%) first. The curve of the
noise figure from 2 to 8 GHz is in the datasheet.

<!-- noise begin: written by doc/noise_table.tcl -->
| source | tt | slow_hot | slow_hot_bcs | fast_hot |
|---|---|---|---|---|
| LNA input coils | 3.7% | 3.3% | 3.0% | 3.1% |
| LNA input NMOS | 18.3% | 17.6% | 16.6% | 17.2% |
| LNA cascodes | 5.0% | 5.1% | 4.5% | 4.6% |
| LNA drain bleed | 19.8% | 19.3% | 17.8% | 18.5% |
| LNA cascode-source bleed | 8.1% | 7.5% | 7.0% | 7.5% |
| LNA feedback rppd | 18.3% | 15.7% | 16.3% | 17.0% |
| LNA feedback coils | 0.4% | 0.3% | 0.4% | 0.4% |
| lattice | 1.5% | 1.9% | 1.8% | 1.7% |
| buffer link coils | 0.7% | 0.7% | 0.7% | 0.7% |
| buffer termination | 10.3% | 10.7% | 11.2% | 11.8% |
| buffer followers | 7.3% | 9.0% | 10.4% | 9.0% |
| buffer cross-driven sinks | 4.6% | 6.2% | 7.1% | 5.9% |
| buffer resistive sinks | 1.5% | 2.0% | 2.7% | 2.0% |
| other devices | 0.5% | 0.6% | 0.6% | 0.6% |
| noise figure | 4.47 dB | 5.33 dB | 5.65 dB | 5.47 dB |
<!-- noise end -->

A 300-sample mismatch run at tt (`make mismatch`, outside CI) is recorded in
doc/mismatch.rst, with every block extracted and beside the same samples on
the schematics. Section 2 of that file splits the chain gain's spread
between groups of devices (`make mismatch-groups`, outside CI), from a run
of the fourth cut before the standby devices were added. The corner
crossings inside the specification's ranges were run once with
`make crossings`, outside CI, on the extracted blocks of the fourth cut,
before the standby devices were added, and were not run again.
Every row of the specification holds at each of them. The supply power
reaches 40.1 mW at fast_cold_wcs (1.32 V), where the specification does not
hold it, since it holds 40 mW at 1.2 V and the typical corner only. The
gain flatness, a row of the project's own, reads 4.13 dB at fast_hot_wcs
against its 4.0 dB, and stands in `signoff/pending` as crossing_flatness,
since no configuration of CI runs that crossing. The table below gives
their main figures.

| crossing | process, vdd, temperature, passives | chain gain | flatness | NF at 5 GHz | NF, 2 to 8 GHz | worst Sdd11 | settling | power |
|---|---|---|---|---|---|---|---|---|
| fast_hot | ff, 1.08 V, 85 C, bcs | 4.46 dB | 2.55 dB | 5.47 dB | 6.73 dB | -11.29 dB | 0.014 deg | 36.6 mW |
| fast_hot_wcs | ff, 1.08 V, 85 C, wcs | 4.75 dB | 4.13 dB | 5.26 dB | 6.76 dB | -9.45 dB | 0.016 deg | 33.4 mW |
| slow_cold_bcs | ss, 1.08 V, -40 C, bcs | 5.24 dB | 1.99 dB | 3.95 dB | 5.01 dB | -11.76 dB | 0.037 deg | 29.3 mW |
| fast_cold_wcs | ff, 1.32 V, -40 C, wcs | 7.66 dB | 2.84 dB | 3.63 dB | 4.85 dB | -9.85 dB | 0.046 deg | 40.1 mW |

The upper curve below is from the same sign-off run, and shows Sdd21 and
Sdd11 of both states and the phase difference of mismatch sample 1. The
lower one shows the 5 GHz output phase of the switch transient at tt and at
slow_cold in one-nanosecond windows, across a rising state edge at 5 ns and
a falling one at 20 ns, with the phase less its final value below. The
datasheet has the curves at every corner, the mismatch spread, the noise
shares and the noise figure from 2 to 8 GHz.

![S-parameters of both states](doc/sparam.png)

![Output phase across two state edges](doc/switch.png)

## 3. Set-up and use

Two commands do all the set-up on a machine with ngspice 45, Magic, the IHP
SG13G2 kit under PDK_ROOT, a Python with KLayout's klayout module
(PYTHON_EXE, or python3), tclsh with tcllib, Icarus Verilog, xschem, the
OpenROAD flow under FLOW_HOME (/opt/orfs/flow) with OpenROAD, Yosys and
KLayout, and the signoff command.

| command | what it runs |
|---|---|
| `make` | the main job: the drawn blocks into build/layout, every bench at the typical corner through `signoff sim`, then a results table in build/results_tt.md |
| `make test` | the tcltest suite (`tclsh tests/all.tcl`), then the drawn blocks and `signoff run` whole on each configuration in signoff/, then prints signoff/pending |

Other targets are for designing. `make corners` runs every bench at each of
the five locked corners, `make crossings` runs them at fast_hot and at the
corner crossings of `bench/crossings.toml` (each process against the opposite
passives), `make mismatch` runs 300 fixed-seed mismatch samples of the sparam
bench at tt, on the schematics and then extracted, and writes
doc/mismatch.rst, `make mismatch-groups` runs the first 30 of those
samples again, extracted, with one group of devices varying at a time, and
writes each group's spread of the chain gain into doc/mismatch.rst,
`make layout` draws every block of layout/ into build/layout
(`make layout-BLOCK` draws one), `make layout-plot` draws
doc/layout_BLOCK.png of each with KLayout, `make logic` runs
phase_ctrl's benches in Icarus, `make flow` takes phase_ctrl through the
stock OpenROAD flow into build/flow, and `make plots` writes the curves, the
results and noise tables and the datasheet's tables from the last sign-off
run and the last `make mismatch`. `make plots` needs gnuplot (Debian's
gnuplot-nox). CI runs `.ci/run`, which installs the Debian packages it uses
and calls `make test`.

## 4. Sign-off

signoff is a tool that the project needs: its `signoff run` judges the chain
on transistors against the locked limits in `signoff/narvik.limits.toml`, an
equal copy of the specification's limits file.
Only a last line of SIGNOFF PASS is signed off.
At this commit the run of signoff/narvik.toml ends in SIGNOFF OPEN, not
signed off, because noise_figure_band, a row of the project's own, misses
its limit and stands in `signoff/pending`. Every row of the specification in
it is met. signoff/lattice_core.toml and signoff/bias.toml end in SIGNOFF
PASS. signoff/lna_core.toml and signoff/buffer_core.toml end in SIGNOFF
OPEN, because each block's own row, set at its schematic figure less its
extraction budget, is missed by the drawn block on the block's own bench and
stands in `signoff/pending` with its figure (doc/failures.rst, notes 40,
41, 44 and 47).

Eight planted faults in tests/faults/ are caught, each a patch that signoff
applies to a copy: one LNA input coil written 12 nH for 1.2 nH in ip/lna.sp
(chain_gain), one cross arm's coil written 18 nH for 1.8 nH in
ip/lattice.sp (both the model's phase row and the transistors'
phase_difference), the buffer's follower-gate supply tied to VDD in
ip/narvik.sp (standby_current), one arm of the drawn core placed unmirrored
(LVS of the core), one input device of the drawn LNA core drawn with
narrower fingers (LVS of lna_core), phase_ctrl's sdo launched on the rising
edge of sclk (logic_bench), and bits 2 and 3 of phase_ctrl's word exchanged
(logic_bench). The circuit slips sit in files that the chain still
simulates, since a slip in a drawn block's netlist reaches only its LVS.

## 5. Blocks and ports

The table lists one subcircuit a file. The leaf blocks are the cells of
`signoff/narvik.toml`, and narvik, lna, lattice and buffer, the levels
above them, are included by the decks.

| block | file | ports | contents |
|---|---|---|---|
| narvik | ip/narvik.sp | INP INN OUTP OUTN STATE STANDBY IBIAS VDD VSS | top level, the wire loads of the links between blocks; its xschem symbol is ip/narvik.sym |
| lna | ip/lna.sp | INP INN OUTP OUTN VCAS VBP VDD VSS | lna_core, 1.2 nH series input coils, 2.85 nH feedback coils, 2.3 nH series output coils and the wire loads of the links to them |
| lna_core | ip/lna_core.sp | INP INN DRAINP DRAINN FEEDBACKP FEEDBACKN COILP COILN OUTP OUTN VCAS VBP VDD VSS | 6 pF input MIM, 300 um CS NMOS and cascode, 40-finger PMOS bleed at the drain and 30-finger bleed at the cascode source, DC-coupled 2.25 um rppd feedback from FEEDBACK, which the feedback coil joins to DRAIN, 6 pF output MIM, bias decoupling; drawn in layout/lna_core.tcl |
| lattice | ip/lattice.sp | AP AN BP BN STATE VDD VSS | lattice_core, four 1.8 nH coils and the wire loads outside the core |
| lattice_core | ip/lattice_core.sp | AP AN BP BN S1A S1B S2A S2B X1A X1B X2A X2B STATE VDD VSS | eight 130 um switches with 20 fF MIMs, eight 6.2 kOhm gate rppd, eight 20 kOhm island rppd, two drivers; drawn in layout/lattice_core.tcl |
| driver | ip/driver.sp | IN OUT VDD VSS | two-inverter chain |
| bias | ip/bias.sp | IBIAS STANDBY VCAS VBP VBS VFOLLOW VDD VSS | NMOS mirror of the bench current with a Widlar leg, replica loop for the PMOS reference, VCAS replica, VBS diode, standby switches and the follower-gate supply's inverter; drawn in layout/bias.tcl |
| buffer | ip/buffer.sp | INP INN OUTP OUTN VBS VFOLLOW VDD VSS | buffer_core, 2.4 nH link coils from the lattice's output port and the wire loads of the links to them |
| buffer_core | ip/buffer_core.sp | INP INN OUTP OUTN VBS VFOLLOW VDD VSS | 80 ohm rppd to VSS per side, 2.4 pF coupling MIM, 20 kOhm follower-gate rppd from VFOLLOW, 140 um NMOS follower, 100 ohm rppd sink and 180 um NMOS sink driven through 2.4 pF from the other side's source, 6 pF output MIM; drawn in layout/buffer_core.tcl |
| coil | models/coil.sp | A B | lumped coil, Q of 12 at 5 GHz and 14.9 at 8 GHz, skin-effect ladder and oxide C |
| phase_ctrl | rtl/phase_ctrl.sv | sclk rst_n sdi load sdo state[2:0] phase_bit standby | 4-bit shift register, output register, falling-edge sdo flop |
| narvik_model | model/narvik_model.sv | state standby frequency_hz applied_state awake gain_db phase_deg | timed real-number model of the chain, active and standby, parameters from +narvik_params=FILE |

Four blocks are drawn, each by a short Magic script in layout/ that uses the
kit's device generators and the drawing procedures of layout/draw.tcl.
`make layout` runs them, and layout/extblock.py then adds the EXTBlock layer
that Magic leaves out of its GDS. Each block passes the kit's DRC and its
antenna deck with no marker and matches its schematic, and every bench of
the chain simulates its extraction. The table below gives each block's
size, from its sign-off run, and the matching that it is drawn with. The
six coils of the LNA, the four of the lattice and the buffer's two link
coils are not drawn.

| block | size | area | matching |
|---|---|---|---|
| lna_core | 252.5 um by 130.8 um | 33024 um2 | one half drawn once and mirrored about the axis, each input device in its own guard ring, the feedback rppd pair straight and equal and ending on the FEEDBACK ports beside the DRAIN ports, the bleed fingers of the bias reference's geometry (3.6 by 0.18 um) and orientation |
| bias | 37.7 um by 60.0 um | 2261 um2 | the replica amplifier's pair side by side, the PMOS reference and its copies on the bleed's finger, the standby devices right of the VCAS replica |
| lattice_core | 140.4 um by 54.8 um | 7694 um2 | one arm drawn once and placed four times, mirrored about both axes, the drivers on the axis |
| buffer_core | 238.2 um by 118.2 um | 28155 um2 | one half drawn once and mirrored, the two cross-drive wires with the same metals, length and vias |

The drawn blocks come to 71134 um2, and with the twelve coils estimated
from the kit's inductor geometry by `make footprint` the chain comes to
about 0.23 mm2 (datasheet, section 10). Each has a configuration of kind analog
in signoff/ at tt, slow_hot and fast_cold, with one row of its own from a
bench that its drawing can move: the lattice bench's phase difference for
lattice_core (at most 1 degree), the LNA's Sdd11 with its coils into an R0
load with the lattice's port capacitance for lna_core (at most -8 dB), the
buffer's Sdd21 with its link coils from an R0 source with the lattice's
port capacitance into the pads for buffer_core (at least -3.94 dB), and the
current that VBP sets in one bleed finger for bias. The
lattice core's configuration adds an element bench that measures Ron and
the core's capacitances at 5 GHz for meas/lattice_equations.tcl. In the
lattice core the eight gate resistors are drawn alike, but the wires from
the two drivers to them are not of equal length (the series wires run at
34 um from the axis and the cross wires at 37 um, on other layers), and the
state input enters from the left edge only. Those wires carry only the gate
edges behind 6.2 kOhm. `make layout-plot` draws the pictures in doc/, of
which the lattice core's is below.

![Drawn lattice core](doc/layout_lattice_core.png)

phase_ctrl shifts a 4-bit word in on the rising edge of sclk while load is
low, most significant bit first. Bit 3 drives STANDBY, bit 2 drives STATE,
and bits 1 and 0 are kept for a 90-degree and a 45-degree bit. A rising
edge with load high copies the word to the output register and holds the
shift register, and rst_n clears both, which leaves narvik active in
state 0. Its sdo is launched
from a flop on the falling edge of sclk, so that the next element of a daisy
chain, which samples sdi on the rising edge, keeps half a period of hold
margin against clock skew between elements. `flow/flow.tcl` takes it through
the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5%
derate, with the constraints of `flow/constraint.sdc` (100 MHz sclk, budgets
for the array's control bus, and the sdo flop's inverted clock made once the
clock tree is built), and then runs the kit's KLayout DRC on the GDS and a
slack check at each corner. Section 7 of doc/datasheet.rst gives the budgets
and the results.

model/narvik_model.sv solves the chain's nodal equations for a state and a
frequency: the sources and pads, the LNA's four-port admittance, each lattice
arm as switch, island, coil, island and switch with its own elements, the
port capacitance, the buffer's four-port admittance and the loads. The coil
is the ladder of models/coil.sp. It moves to a new state one latency after
the edge. `model/model_bench.tcl` writes its parameters at each corner from
block runs of the core, the lattice block, the LNA and the buffer with their
bias, and a lattice transient for the latency, fitting each arm's coil to
its own transfer admittance, and compares the model with the whole chain on
transistors at 2, 5 and 8 GHz.

## 6. Operating conditions

The locked limits hold five corners, and signoff/narvik.toml adds fast_hot,
where the first cut lost its gain and noise rows. Every bench feeds every
supply from the corner's vdd.

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| slow_hot_bcs | ss | 1.08 V | 85 C | bcs |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |
| fast_hot | ff | 1.08 V | 85 C | bcs |

## 7. Benches

Every bench but the four commands is a plain ngspice deck in bench/, and a
Tcl script in meas/ reads its measure lines and prints the figures. Each expected measure must appear
exactly once, and a failed, missing, repeated or unparsed measure fails the
script.

| bench | analysis | figures |
|---|---|---|
| sparam | .ac of both states, 1 to 10 GHz in 100 MHz steps, two independent antiphase 50 ohm sources, 80 fF pads, 50 ohm loads | phase_err_deg, gain_diff_db, s21_min_db, s11_max_db, phase_err_wide_deg |
| noise | .noise of each state from 2 to 8 GHz in 250 MHz steps, and one-point runs at 5 and 8 GHz with every device's density, noiseless source and load resistors | nf_db (5 GHz), nf_edge_db (8 GHz), nf_band_db (worst of the sweep), and share_*_pct and edge_share_*_pct for each group of devices at 5 and 8 GHz |
| switch | .tran of the whole chain over 35 ns with a 2 ps largest step, 5 GHz tone, state edges of 50 ps through 100 ohm at 5 and 20 ns, the tone's phase in 1 ns windows every 0.5 ns from 1 ns | flip_deg, settle_err_deg, power_mw |
| stability | .ac of the LNA and of the buffer with their bias, 0.1 to 20 GHz, differential and common mode | k_min, delta_max, k_cm_min, delta_cm_max, and the same with buffer_ for the buffer |
| lattice | .ac of the lattice between 80 ohm terminations, against meas/lattice_equations.tcl | lattice_s21_diff_db, lattice_phase_diff_deg, phase_err_deg |
| elements | .ac of lattice_core alone at 5 GHz, every terminal held and one driven at a time (signoff/lattice_core.toml) | ron_ohm, cacross_off_ff, cport_ff, cisland_off_ff, cisland_on_ff |
| lna_match | .ac of the LNA with its coils and bias, 100 ohm source with pads, 80 ohm and 100 fF a side as its load (signoff/lna_core.toml) | s11_max_db, s21_min_db |
| gain | .ac of the buffer with its link coils and bias from 80 ohm a side, with the lattice's 100 fF output port at the source, into the pads and 50 ohm loads (signoff/buffer_core.toml) | buffer_s21_min_db |
| current | operating point of the bias, one bleed finger on VBP and one sink finger on VBS held at the chain's levels (signoff/bias.toml) | bleed_ua, sink_ua |
| startup | .tran from zero, supply and bench current ramped over 1 us, then a 50 mV supply step | startup_settle_us, startup_error_pct, step_overshoot_pct |
| stage | .ac of both states, 2 to 8 GHz in 100 MHz steps, the sparam bench's sources, pads and loads, the differential voltage at each block's boundaries | gain_flatness_db, s21_min_db and s21_max_db of the worse state, gain_flatness_s0_db and gain_flatness_s1_db, and at 2, 5 and 8 GHz stage_STAGE_sN_fMHZ_db for the input network, LNA core, output coil, lattice, buffer and source, and s21_sN_fMHZ_db |
| model | command `model/model_bench.tcl`: the decks of bench/model/ at the corner (core and lattice admittances, LNA and buffer four-ports active and in standby, lattice transient, chain at 2, 5 and 8 GHz active and in standby), the standby bench's node transient for the wake-up time, the model's parameters, the model in Icarus | dphi_err_deg, gain_err_db, phase_err_deg, s21_min_db, standby_gain_err_db, wake_ns, latency_rise_ns, latency_fall_ns, and the fitted coils |
| standby_supply | .tran of the whole chain in standby over 400 ns, STATE rising at 50 ns, the bench current on a supply of its own | standby_current_ua |
| standby | command `meas/standby.tcl`: bench/standby.sp (the active operating point, a 1.6 us transient from standby with STATE rising at 50 ns and STANDBY falling at 400 ns, .ac of both states in standby), and at slow_cold bench/standby_tone.sp twice, from the active point and from .ic cards of the woken nodes | standby_isolation_db, wake_up_ns and one wake_NODE_ns a judged node, wake_tone_gain_err_db, wake_tone_phase_err_deg |
| linearity | .tran of the whole chain in state 0, a 5 GHz tone stepped in level every 2 ns from -40 to -6 dBm, then two tones of -36 dBm at 5.0 and 5.1 GHz read over 2 to 12 ns; at tt, slow_hot and slow_cold | p1db_dbm, iip3_dbm, im3_low_dbc, im3_high_dbc, and each step's level and gain drop |
| logic | command `tb/logic.tcl`, no corners: phase_ctrl with the model (tb/state_tb.sv), three two-element daisy chains (tb/chain_tb.sv) and a reset test (tb/reset_tb.sv) in Icarus | failures, unknown_outputs |
| flow | command `flow/flow.tcl`, no corners: phase_ctrl through the stock OpenROAD flow, the kit's KLayout DRC and a slack check at the slow and fast corners | violations, setup_slack_ns, hold_slack_ns |
| antenna | command `meas/antenna.tcl`, no corners: the kit's KLayout antenna deck on each drawn block | antenna_violations, and one count a block |

A stage's ratio in the stage bench is the differential voltage at its output
boundary over that at its input boundary: the input pads, the LNA core's
input (inp_a, inn_a of lna), its drains, the lattice's input port, its output
port and the output pads. The source term, twice the input pads' voltage per
volt of EMF, is the input's mismatch, and with the five stages it adds up to
Sdd21, which the script checks at every frequency.

The noise figure is F = 1 + Sin / (4 k 290 K x 100 ohm), where Sin is the
input-referred noise density across the 100 ohm differential source. The
supply power is the mean of the supply's power from 1 to 5 ns of the switch
transient, before the first state edge, bench current included. A group's
share of the noise is the sum of the squares of its devices' output noise
densities over the square of the total, and the script fails if the devices
do not add up to the total.

The switch bench is the longest, because its cost is its number of time
steps and each step evaluates every extracted finger of the chain. Its
settling figure is read from 5 ns after each edge against the final value
of the window from 14 to 15 ns after it, where the phase still creeps, so
the gap between the edges and the record after the second stay 15 ns and
the largest step stays 2 ps. Only the idle time before the first edge was
cut, from 10 to 5 ns, which took the record from 40 to 35 ns
(doc/failures.rst, note 48). The table below gives both decks at tt,
slow_hot and slow_cold on the extracted blocks of the chain before its
fourth cut. The times are of the two decks run side by side with ngspice
alone, and the figures are from `signoff sim` runs of one corner.

| corner | time, 40 ns | time, 35 ns | settle_err_deg, 40 ns | settle_err_deg, 35 ns | power_mw, 40 ns | power_mw, 35 ns | flip_deg, 40 ns | flip_deg, 35 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 300 s | 261 s | 0.07138 | 0.07157 | 37.44 | 37.44 | 180.0 | 180.0 |
| slow_hot | 365 s | 320 s | 0.1490 | 0.1490 | 30.94 | 30.94 | 180.0 | 180.0 |
| slow_cold | 371 s | 293 s | 0.1745 | 0.1745 | 26.62 | 26.62 | 180.0 | 180.0 |

The settling figure at tt, which no row holds, moved by 0.0002 degree, a
few steps of the resolution that the window measures' six printed digits
give the phase.

## 8. Folders

ip/ holds the subcircuits, models/ the coil, bench/ the decks, the model
bench's decks in bench/model/ and the crossing configuration, meas/ the
scripts that turn a bench's output into figures, the antenna bench and the
lattice equation script, model/ the real-number model with the scripts that
make its parameters, run it and tabulate it, rtl/ phase_ctrl, tb/ the
Icarus benches and their runner, flow/ the OpenROAD flow script, its
constraints and its slack check, tests/ the tcltest suite with its cases in
tests/cases/ and its planted faults in tests/faults/, layout/ the Magic
scripts of the drawn blocks with their shared drawing procedures, the
EXTBlock step and the picture step, signoff/ the configurations, the copy of
the locked limits and the pending list, and doc/ the datasheet, the design
review, the failure notes, the mismatch record, the curves, the layout
pictures and the scripts that write the datasheet's tables and curves.
Generated files go to build/.
