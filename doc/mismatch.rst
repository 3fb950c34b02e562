.. The parts between markers are written by doc/mismatch_stats.tcl and
.. doc/mismatch_groups.tcl; the rest is kept as it stands.

narvik mismatch statistics
==========================

1. Spread of the mismatch figures
---------------------------------

.. statistics begin: written by doc/mismatch_stats.tcl

The table below gives the mean, sigma and worst of each mismatch figure over
300 fixed-seed samples, from ``make mismatch``, the sparam bench at tt with
the LNA core, bias, lattice core and buffer core extracted finger by finger.
The worst is the largest magnitude of a difference and the lowest chain
gain, and the 3-sigma bound lies on the same side of the mean.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean
     - sigma
     - 3-sigma bound
     - worst
   * - phase difference less 180 (deg)
     - 300
     - 0.01952
     - 0.0135
     - 0.06002
     - 0.06369
   * - gain difference (dB)
     - 300
     - 0.001009
     - 0.0005184
     - 0.002564
     - 0.002606
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 6.444
     - 0.2359
     - 5.737
     - 5.836

The table below gives the same figures from 300 samples of the same seeds
with every block on its schematic (``--schematic``), where the drawn blocks'
schematics carry no wire or plate loads.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean
     - sigma
     - 3-sigma bound
     - worst
   * - phase difference less 180 (deg)
     - 300
     - 0.06693
     - 0.04577
     - 0.2042
     - 0.2059
   * - gain difference (dB)
     - 300
     - 0.003011
     - 0.001608
     - 0.007836
     - 0.0114
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 8.074
     - 0.2475
     - 7.331
     - 7.082

An extracted block lists each finger of a multi-finger device as a device of
its own, with its own mismatch draw. The kit draws its absolute length and
width offsets once per device instance, not scaled by area, so a schematic's
multi-finger device takes one draw for all its fingers and overstates the
spread of a wide device.

.. statistics end

2. What sets the chain gain's spread
------------------------------------

The chain gain (s21_min_db, the lowest Sdd21 of either state from 2 to
8 GHz) is split here between groups of devices, each varied alone, with
``make mismatch-groups`` (outside CI). The target runs
``signoff sim signoff/narvik.toml sparam --corner tt --samples 30`` on the
extracted chain, and then ``doc/mismatch_groups.tcl``. signoff seeds each
sample with its number, so the seeds are 1 to 30, as in the first 30
samples of ``make mismatch``. Neither signoff nor any configuration is
changed. The script makes scratch copies of each sample's deck (``run.sp``
and ``cells.spice`` of ``tt_sample_N``) and runs them alone in ngspice,
GROUP_CORES at a time (three unless the make command sets it), as
known-traps signoff 13 describes.

A sample deck of signoff differs from the typical deck only in its seed and
in calling the kit's mismatch sections (``mos_tt_mismatch``,
``res_typ_mismatch``, ``cap_typ_mismatch``). In them each instance of
``sg13_lv_nmos`` and ``sg13_lv_pmos`` draws its own offsets of w and l
(sigma 4 nm and 2 nm, whatever its size) and of threshold and mobility
(3.9 mV and 0.5% for the NMOS, 2.2 mV and 0.33% for the PMOS, each over the
square root of its area in um2). Each ``rppd`` draws its own numbers of
sigmas for its sheet resistance, width and length, and each ``cap_cmim``
its own capacitance offset (1% over the square root of its area in um2).
The draws come from the sample's seed in the order of the expanded netlist.
Each of these devices takes an instance parameter ``mm_ok``, and
``mm_ok=0`` gives it no offset.

In each copy, every kit device outside the group gets ``mm_ok=0``, and a
twin of it, with the same parameters and every terminal on ground, is
written on the next line. ngspice draws no random number for a device with
``mm_ok=0``, so without the twin every later device would take other
offsets than in the signoff sim sample. With the twins the group's devices
take exactly that sample's offsets. This was checked once on sample 1,
where the expanded netlist (``listing e``) of the copy for the LNA input
devices lists the same w, l, threshold and mobility offsets as the
unchanged copy for each of the 105 input fingers that ngspice printed
before it cut the listing short, and zero offsets for the other devices. The script also checks that the unchanged copy of every
sample gives the signoff sim run's s21_min_db, and it runs one copy with no
device varying. The twins double a deck's run time.

The kit draws the number of sigmas of an ``rppd`` as one plus a unit
Gaussian, so the rppd of a mismatch deck sit one sigma high on average, and
``mm_ok=0`` leaves them at that one sigma. The copy with no device varying
therefore gives 6.4472 dB, against 6.4626 dB from the deck without the
mismatch sections. The sigmas below are not affected.

.. groups begin: written by doc/mismatch_groups.tcl

The table below gives the sigma of s21_min_db over 30 samples for each group
of devices that keeps its mismatch while every other device has none, from
copies of the 30 samples (seeds 1 to 30) of ``signoff sim
signoff/narvik.toml sparam --corner tt --samples 30`` at commit 393be83, on
the extracted chain, every drawn block extracted from its layout and the
coils as lumped models. The share is the group's variance over that of the
whole samples. The LNA current is the drain current of the input devices, as
a percentage of its value with no mismatch, and VBP is the bias block's PMOS
gate line, both from an operating point of the same deck.

.. list-table::
   :header-rows: 1

   * - devices that vary
     - devices
     - sigma of s21_min_db (dB)
     - share of the whole variance
     - sigma of the LNA current, mean of both sides (%)
     - sigma of the LNA current, P less N (%)
     - sigma of VBP (mV)
   * - bias mirror, XMN0, XMN1 and the Widlar rppd
     - 4
     - 0.2386
     - 63.8%
     - 3.094
     - 0.000
     - 6.081
   * - bias replica amplifier, XMA, XMB, XMPA, XMPB and tail rppd
     - 5
     - 0.0139
     - 0.2%
     - 0.180
     - 0.000
     - 0.354
   * - bias PMOS reference XMPD
     - 1
     - 0.1273
     - 18.1%
     - 1.661
     - 0.000
     - 3.259
   * - bias VCAS replica, XMPC, XMC and rppd
     - 3
     - 0.0083
     - 0.1%
     - 0.054
     - 0.000
     - 0.000
   * - bias VBS feed and diode, XMPS and XMBS
     - 4
     - 0.0589
     - 3.9%
     - 0.000
     - 0.000
     - 0.000
   * - LNA input devices
     - 140
     - 0.0047
     - 0.0%
     - 0.011
     - 0.013
     - 0.000
   * - LNA cascodes
     - 96
     - 0.0008
     - 0.0%
     - 0.004
     - 0.006
     - 0.000
   * - LNA drain bleeds
     - 80
     - 0.0062
     - 0.0%
     - 0.102
     - 0.251
     - 0.000
   * - LNA cascode-source bleeds
     - 60
     - 0.0044
     - 0.0%
     - 0.122
     - 0.220
     - 0.000
   * - LNA feedback rppd
     - 2
     - 0.0047
     - 0.0%
     - 0.000
     - 0.000
     - 0.000
   * - lattice core, switches, drivers and rppd
     - 306
     - 0.0005
     - 0.0%
     - 0.000
     - 0.000
     - 0.000
   * - buffer followers
     - 140
     - 0.0023
     - 0.0%
     - 0.000
     - 0.000
     - 0.000
   * - buffer cross-driven sinks
     - 90
     - 0.0101
     - 0.1%
     - 0.000
     - 0.000
     - 0.000
   * - buffer rppd
     - 8
     - 0.0086
     - 0.1%
     - 0.000
     - 0.000
     - 0.000
   * - MIMs of every block
     - 21
     - 0.0002
     - 0.0%
     - 0.000
     - 0.000
     - 0.000
   * - sum of the groups above
     - 960
     - 0.2777
     - 86.4%
     - 
     - 
     - 
   * - bias, whole block less its MIM, not in the sum
     - 17
     - 0.2960
     - 98.2%
     - 3.465
     - 0.000
     - 6.794
   * - every device, the signoff sim samples
     - 960
     - 0.2988
     - 100.0%
     - 3.506
     - 0.310
     - 6.794

Sample by sample, the sum of the groups' moves of s21_min_db from the run
with no mismatch differs from the whole sample's move by 0.0040 dB rms. Over
the whole samples a straight line in the LNA's mean input current explains
97% of the variance of s21_min_db, with 0.084 dB for each percent of
current, and a straight line in VBP explains 97% of it. The table below
lists the run with no mismatch and the first 5 whole samples.

.. list-table::
   :header-rows: 1

   * - sample
     - s21_min_db (dB)
     - VBP (mV)
     - PMOS reference (uA)
     - LNA input, P (mA)
     - LNA input, N (mA)
     - follower, P (mA)
     - follower, N (mA)
   * - no mismatch
     - 6.4472
     - 440.25
     - 102.2724
     - 7.1977
     - 7.1977
     - 8.0920
     - 8.0920
   * - 1
     - 6.6274
     - 435.70
     - 104.2391
     - 7.3737
     - 7.3868
     - 8.2052
     - 8.2272
   * - 2
     - 6.4387
     - 439.11
     - 101.2313
     - 7.2116
     - 7.2328
     - 8.0822
     - 8.0604
   * - 3
     - 6.5437
     - 438.37
     - 106.4111
     - 7.2867
     - 7.2832
     - 8.1505
     - 8.1295
   * - 4
     - 6.6191
     - 436.34
     - 101.9034
     - 7.3492
     - 7.3555
     - 8.1830
     - 8.1812
   * - 5
     - 6.0210
     - 448.74
     - 98.5598
     - 6.8807
     - 6.9038
     - 7.8671
     - 7.8132

.. groups end

The bias block alone sets the chain gain's spread. In the 30 samples above
(the extracted chain of the fourth cut) its 17 devices give 0.296 dB of the
whole 0.299 dB, 98% of the variance. The mirror (XMN0, XMN1 and the Widlar
rppd) gives 0.239 dB, the PMOS reference XMPD 0.127 dB and the VBS leg
0.059 dB. Every group of the LNA stays below 0.007 dB, the lattice core at
0.0005 dB, the buffer's groups below 0.011 dB and the MIMs at 0.0002 dB.
The groups' variances add up to 0.278 dB, against 0.299 dB for the same 30
samples and 0.261 dB for the 300 samples of the fourth cut, where section 1
now gives 0.236 dB with the standby devices in the bias. Since each sample's
move is the sum of its groups' moves within 0.0040 dB, the groups act
independently and linearly, and the gap between the summed variances and
the whole is the chance correlation of independent draws over 30 samples.
The same run on project commit 322d212, before the fourth cut, gave the
same split (the bias block 98%, the mirror 64% and XMPD 18%), since the cut
left the bias unchanged.

The spread is a common-mode current spread. The LNA's input current moves
by 3.5% (sigma) on both sides together, and its P less N difference by only
0.31%. The bias groups move both sides alike, with no difference at all.
The LNA's mean current explains 97% of the variance of s21_min_db, at
0.084 dB for each percent. Sample 5 shows it, with VBP 8.5 mV above the copy
with no mismatch, the LNA current 4.2% below it and s21_min_db 0.43 dB
below it.

The current moves in two steps. The mirror sets the Widlar current from the
difference between the gate-source voltages of XMN0 (one 4 um finger) and
XMN1 (two fingers) across 0.57 kOhm, so their threshold offsets move it
directly, by 3.1% (sigma, 3.2 uA) with the mirror varying alone. The
replica loop then holds XMPD at that current, and VBP goes wherever XMPD
needs, so XMPD's own offsets move VBP (3.3 mV sigma) while the reference
current stays put. Every bleed finger of the LNA (40 at the drain and 30 at
the cascode source, each side) and the VBS and VCAS feeds copy VBP, so both
steps reach the whole chain's current at once. The VBS leg (XMPS and XMBS)
moves the buffer's sinks and followers.

The LNA's, the lattice's and the buffer's own devices add mostly P less N
differences, which leave Sdd21 almost unchanged, because Sdd21 follows the
sum of the two halves' gains and a move of one half against the other
cancels to first order. XMN0 and XMPD are single fingers and XMN1 has two,
so whether a multi-finger device takes one draw or one a finger hardly
touches the spread, which fits the sigmas of section 1 (0.21 dB on the
schematics, 0.26 dB extracted). The spread would fall with larger XMN0,
XMN1 and XMPD, whose threshold offsets shrink with the square root of their
area and whose fixed 2 nm length offset shrinks with their length, or with
a Widlar leg less sensitive to their offsets, and not with any finger count
of the LNA, the lattice or the buffer.

``make mismatch-groups`` made 511 runs in 78 minutes on 3 cores, after
about 2 minutes of drawing and of ``signoff sim``. The table can be written
again without the runs by
``tclsh doc/mismatch_groups.tcl --report build/mismatch_groups/runs 30 doc/mismatch.rst``.
