.. ============================================================================
.. crossings.rst: block benches at the crossings of the operating ranges
.. ============================================================================

Crossings
=========

1. Crossings in CI
------------------

The corners of the sign-off hold slow devices cold and fast devices hot at
high supply. Three crossings of the ranges now run in CI as points of the
project's own rows, on the extracted column:

* slow devices, 1.08 V, 85 C: ``trim`` and ``macro_wake`` at ss_cold with
  ``at = {temp = [-40, 85]}`` (rows split, trim, read_access,
  trim_headroom, the trim_table rows, release, wake_ends, wake_reads);
* fast devices, 1.08 V, 85 C and -40 C: ``trim`` at ff_hot with
  ``at = {vdd = 1.08, temp = [-40, 85]}`` (rows trim_table_low_supply and
  trim_table_split_low_supply), the points of the trim procedure for fast
  devices;
* fast devices, 1.32 V, -40 C: ``trim`` and ``macro_wake`` at ff_hot with
  ``at = {temp = [-40, 85]}``.

Their figures are in the README (sections 2 and 4), from the CI run named
there.

2. Crossings outside CI
-----------------------

``make crossings`` runs bitcell_snm, sa_offset and macro_wake at the three
crossings above with ``signoff sim ... --samples 0``. bitcell_snm and
sa_offset were last run there on the netlists of commit 080f711: read SNM
220.4 mV at slow devices, 1.08 V, 85 C, 152.9 mV at fast devices, 1.08 V,
85 C (2.9 mV over the 150 mV row), 198.8 mV at fast devices, 1.08 V, -40 C
and 225.9 mV at fast devices, 1.32 V, -40 C; nominal offset 1.09 mV and
1.41 mV. The bitcell has not changed since; the column's precharge routing
has (``doc/failures.rst`` 6.5), and the offset was not run again at the
crossings.

``macro_wake`` at the other supply end, run with ``signoff sim
signoff/sram16x16.toml macro_wake --corner C --at vdd=V --at temp=T``
outside CI (extracted column, netlists of 15ef5de), gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Point
     - release
     - wake
     - read errors
   * - fast devices, 1.08 V, 85 C
     - 3.90 ns
     - 18.07 ns
     - 0
   * - typical devices, 1.08 V, 85 C
     - 4.59 ns
     - 18.57 ns
     - 0

The passive corners were last run on the trim deck of 080f711, with the
header's three passive libraries swapped by hand, because ``signoff sim``
sets temperature and supply at a corner but not its resistor and capacitor
corners: slow devices with best-case passives gave 133.6 mV at code 3 (of
that day's taps), fast devices with worst-case passives 142.5 mV. Since
then the drawn wiring follows the capacitor corner with the estimates
(``doc/failures.rst`` 6.1), so the slow corner with worst-case passives is
the one that CI judges.

3. Wake across the clock phase
------------------------------

``make -j4 wake-sweep`` runs ``macro_wake`` at slow devices, 1.08 V, 85 C
(``signoff sim ... macro_wake --corner ss_cold --at temp=85``, extracted
column, netlists of the wake bench's first commit, before the read-path
repairs of section 6 of ``doc/failures.rst``) with both wakes the given
lead ahead of a rising edge, t_wake 6.25 ns. Where the lead is shorter than
t_wake the first access waits one more period. In the first wake the first
access is a write and the read comes one period later, so wake_ns is the
first access plus 10 ns plus a read of 3.19 ns at every lead; the wake row
is judged with the write exactly t_wake after wake. The table below gives
the sweep.

.. list-table::
   :header-rows: 1
   :widths: 14 20 18 18 14

   * - Lead (ns)
     - First access (ns)
     - release (ns)
     - wake (ns)
     - Errors
   * - 1
     - 11
     - 5.457
     - 24.19
     - 0
   * - 2
     - 12
     - 5.460
     - 25.19
     - 0
   * - 3
     - 13
     - 5.434
     - 26.19
     - 0
   * - 4
     - 14
     - 5.436
     - 27.19
     - 0
   * - 5
     - 15
     - 5.468
     - 28.19
     - 0
   * - 6
     - 16
     - 5.439
     - 29.19
     - 0
   * - 6.25
     - 6.25
     - 5.484
     - 19.44
     - 0
   * - 6.5
     - 6.5
     - 5.437
     - 19.69
     - 0
   * - 7
     - 7
     - 5.448
     - 20.19
     - 0
   * - 8
     - 8
     - 5.419
     - 21.19
     - 0
   * - 9
     - 9
     - 5.438
     - 22.19
     - 0
   * - 10
     - 10
     - 5.432
     - 23.19
     - 0

The worst lead for release is t_wake itself, 5.48 ns, and release moves by
0.07 ns across the period. Every write at the first edge that t_wake allows
was taken. At leads other than t_wake the wake figure grows with the later
first access, by the lead's distance from t_wake, and not with the macro.

4. Not run
----------

``macro_wake`` at the other supply end was run at two points only (section
2), fast and typical devices at 1.08 V and 85 C; the points at 1.32 V of the
slow and cross corners, and the others at -40 C, were not run. The whole-macro benches other than ``macro_wake`` were not run at any
crossing. The phase sweep ran before the repairs of the read path, so its
wake figures hold the access time of that day (3.19 ns at code 3).
