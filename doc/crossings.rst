.. ============================================================================
.. crossings.rst: block benches at the crossings of the operating ranges
.. ============================================================================

Crossings
=========

1. Results
----------

The corners of the sign-off hold slow devices cold and fast devices hot at
high supply. The crossings below were run once outside CI with
``signoff sim signoff/sram16x16.toml BENCH --corner C --at X`` on the
schematic of the commit that added this page, as ``make crossings`` runs
them. The offset figure is the nominal one (no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Crossing
     - Bench
     - Result
   * - slow devices, 1.08 V, 85 C
     - bitcell_snm, sa_offset
     - read SNM 220.4 mV; offset 0.15 mV
   * - fast devices, 1.08 V, 85 C and -40 C
     - bitcell_snm, sa_offset
     - read SNM 152.9 mV at 85 C and 198.8 mV at -40 C, 2.9 mV over the
       150 mV row at 85 C; offset 0.15 mV
   * - fast devices, 1.32 V, -40 C
     - bitcell_snm, sa_offset
     - read SNM 225.9 mV; offset 0.15 mV
   * - slow devices, 1.08 V, 85 C
     - macro_rw
     - release 7.94 ns after wake (clamp_on 7.31 ns, rst_data_n 7.39 ns,
       hold 7.42 ns, rst_core_n 7.94 ns), so the write at the first edge that
       the 7 ns rule allows was ignored and word 3 read back its old value
       (16 retention errors); no error in the checkerboard reads and writes;
       wake to the first valid read 19.89 ns. This run was on the netlists
       before the repair of ``doc/failures.rst`` 5.6.
   * - slow devices, 1.08 V, 85 C
     - a short deck of ``macro_rw``'s first wake (idle, 1 us of power-down,
       wake 7 ns ahead of an edge that writes word 3, then a read of it),
       trapezoidal rule, schematic column, code 2, run with ngspice by hand
       outside signoff, after the repair of ``doc/failures.rst`` 5.6
     - release 6.98 ns after wake (clamp_on 6.49 ns, hold 6.46 ns,
       rst_data_n 6.64 ns, rst_core_n 6.98 ns), vvp at 95% 6.13 ns after
       wake; the write at the edge 7 ns after wake was taken and read back
       (0 errors). Release is 0.73 ns past the 6.25 ns of the release row,
       which judges the corners only.

2. Not run
----------

The trim bench was not run at these crossings. The passive corners (slow
devices with fast passives and the reverse) were not run either, because
``signoff sim`` sets temperature and supply at a corner but not its resistor
and capacitor corners; the macro's only passives are the estimated wire loads
and, in the drawn column, its extracted wiring.
