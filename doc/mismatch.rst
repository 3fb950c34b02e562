.. Written by doc/mismatch_stats.tcl; do not edit.

narvik mismatch statistics
==========================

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
     - 0.02035
     - 0.01504
     - 0.06547
     - 0.08004
   * - gain difference (dB)
     - 300
     - 0.0009907
     - 0.000529
     - 0.002578
     - 0.003758
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 6.419
     - 0.2611
     - 5.635
     - 5.595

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
     - 0.07462
     - 0.04798
     - 0.2186
     - 0.2968
   * - gain difference (dB)
     - 300
     - 0.003194
     - 0.00165
     - 0.008144
     - 0.009915
   * - chain gain, lowest Sdd21 (dB)
     - 300
     - 8.072
     - 0.2468
     - 7.332
     - 7.165

An extracted block lists each finger of a multi-finger device as a device of
its own, with its own mismatch draw. The kit draws its absolute length and
width offsets once per device instance, not scaled by area, so a schematic's
multi-finger device takes one draw for all its fingers and overstates the
spread of a wide device.
