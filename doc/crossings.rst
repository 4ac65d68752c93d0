.. ============================================================================
.. crossings.rst: block benches at the crossings of the operating ranges
.. ============================================================================

Crossings
=========

1. Results
----------

The corners of the sign-off hold slow devices cold and fast devices hot at
high supply. The crossings below were run once outside CI with
``signoff sim signoff/sram16x16.toml BENCH --corner C --at X --samples 0``,
as ``make crossings`` runs them, on the netlists and benches of commit 080f711
(extracted column, the trim deck that reads each word twice). The offset
figure is the nominal one (no mismatch). Where a trim run names a
temperature that the crossing does not, signoff added it from the rows'
temperature ends.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Crossing
     - Bench
     - Result
   * - slow devices, 1.08 V, 85 C
     - bitcell_snm, trim, sa_offset
     - read SNM 220.4 mV; code 3 as in the table, split 106.1 mV, access
       3.193 ns; offset 1.09 mV. The rows of this point also run in CI
       (``--at temp=85`` at ss_cold).
   * - fast devices, 1.08 V, 85 C
     - bitcell_snm, trim, sa_offset
     - read SNM 152.9 mV (2.9 mV over the 150 mV row); code 3 as in the
       table for ff_hot at 85 C, split 139.2 mV, access 2.009 ns; offset
       1.41 mV
   * - fast devices, 1.08 V, -40 C (added from the trim rows)
     - bitcell_snm, trim
     - read SNM 198.8 mV; the search picks code 3 (153.4 mV, access
       1.934 ns), but the table gives code 2 for ff_hot at -40 C, and code 2
       gives 90.5 mV here. Row trim_table_ends is missed at this crossing
       (``signoff/pending``, crossings).
   * - fast devices, 1.32 V, -40 C
     - bitcell_snm, trim, sa_offset
     - read SNM 225.9 mV; code 2 as in the table, split 102.3 mV, access
       1.261 ns; offset 1.41 mV. The rows of this point also run in CI.
   * - slow devices, 1.08 V, -40 C, best-case resistors, capacitors and
       bipolars
     - trim, run with ngspice by hand on signoff's deck with the header's
       three passive libraries swapped
     - code 3 as in the table, split 133.6 mV (109.3 mV with worst-case
       passives), access 3.065 ns
   * - fast devices, 1.32 V, 85 C, worst-case resistors, capacitors and
       bipolars
     - trim, run likewise
     - code 3 as in the table, split 142.5 mV (159.8 mV with best-case
       passives), access 1.443 ns; code 2 gives 85.0 mV
   * - slow devices, 1.08 V, 85 C
     - macro_rw
     - release 7.03 ns after the first wake (rst_core_n 7.03 ns, rst_data_n
       6.59 ns, clamp_on 6.45 ns, hold 6.41 ns) and 7.00 ns after the
       second, so the write at the edge 6.75 ns after the first wake (the
       t_wake rule) was ignored whole: no row enable at that edge, and
       word 3 read back its old value (16 bit errors, counted in rw and in
       retention). Every other read was right. Wake to the first valid read
       20.10 ns, over the 20 ns of the wake row; vvp held 96.0%. The bench
       stopped with an error, as it found no row enable for the row margin at
       that edge; the figures here were read from its waveforms with the
       functions of ``benches/macro_post.py``. Release is 0.78 ns past the
       6.25 ns of the release row, which judges the corners only
       (``signoff/pending``, crossings).

The passive corners move only the kit's cparasitic estimates (10 % up or
down): the horizontal wires in the top netlist and the trim deck, and the
trim deck's load columns, which copy the wiring of the column's netlist.
signoff's extraction of the drawn column itself has no corner. With both
scaled together, the split moves by 17 mV to 24 mV between the passive
corners, and the standard corners (slow devices with worst-case passives,
fast devices with best-case ones) give the smaller split at slow devices and
the larger at fast ones.

2. Not run
----------

The passive corners were run on the trim deck only, with the header edited
by hand, because ``signoff sim`` sets temperature and supply at a corner but
not its resistor and capacitor corners (``--at cap=bcs`` is taken as a deck
parameter). bitcell_snm and sa_offset hold no passive. The whole-macro benches
were run at one crossing only, slow devices at 85 C.
