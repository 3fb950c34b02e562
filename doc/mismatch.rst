.. Written by doc/mismatch_stats.tcl; do not edit.

narvik mismatch statistics
==========================

The table below gives the mean, sigma and worst of each mismatch figure over
300 fixed-seed samples, from ``make mismatch``, the sparam bench at tt with
the LNA core, bias, lattice core and buffer extracted finger by finger. The
worst is the largest magnitude of a difference and the lowest chain gain,
and the 3-sigma bound lies on the same side of the mean.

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
     - 0.008523
     - 0.005176
     - 0.02405
     - 0.02896
   * - gain difference (dB)
     - 300
     - 0.001211
     - 0.0007305
     - 0.003402
     - 0.003571
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 3.452
     - 0.2639
     - 2.66
     - 2.645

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
     - 0.04651
     - 0.03019
     - 0.1371
     - 0.1817
   * - gain difference (dB)
     - 300
     - 0.003927
     - 0.002519
     - 0.01148
     - 0.01415
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 6.448
     - 0.2073
     - 5.826
     - 5.677

An extracted block lists each finger of a multi-finger device as a device of
its own, with its own mismatch draw. The kit draws its absolute length and
width offsets once per device instance, not scaled by area, so a schematic's
multi-finger device takes one draw for all its fingers and overstates the
spread of a wide device.
