.. Written by doc/mismatch_stats.tcl; do not edit.

narvik mismatch statistics
==========================

The table below gives the mean, sigma and worst of each mismatch figure over
300 fixed-seed samples, from ``make mismatch``, the sparam bench at tt on
the extracted lattice core with the other blocks on the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - mean
     - sigma
     - mean + 3 sigma
     - worst
   * - phase difference less 180 (deg)
     - 300
     - 0.008663
     - 0.005473
     - 0.02508
     - 0.02627
   * - gain difference (dB)
     - 300
     - 0.001118
     - 0.0006462
     - 0.003056
     - 0.003254

The extracted core lists each switch finger as a device of its own, each
with its own mismatch draw, where the schematic has one 34-finger device
with one draw. Thirty samples at tt gave 0.1465 degree of worst phase
difference on the schematic core of the first cut, and the extracted core
gives a sixth to a quarter of that.
