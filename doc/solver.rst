.. ============================================================================
.. solver.rst: solver settings of the benches
.. ============================================================================

Solver settings
===============

1. Settings in use
------------------

``[spice] options`` of both configurations set gear integration at
``reltol = 1e-4`` and a 1 Tohm shunt on every node. The benches change this
in their own decks, where a later ``.options`` line overrides it:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Bench
     - Setting
     - Reason
   * - ``macro_rw``, ``macro_wake``
     - gear, ``reltol = 1e-4``, KLU
     - the trapezoidal rule stopped at a power-down entry, macro_rw's at
       fs_hot (2.6) and macro_wake's at fs_hot, -40 C (2.7)
   * - ``macro_power``
     - trapezoidal, ``reltol = 1e-4``, KLU
     - the same reads as gear to 6 ps, 1.4 to 1.5 times faster (2.1)
   * - ``macro_leakage``
     - gear, ``reltol = 1e-4``, KLU
     - a flat power-down, where the method makes no difference
   * - ``trim``
     - trapezoidal, ``reltol = 1e-5``, KLU
     - the split at ``reltol = 1e-4`` reads 2 mV to 4 mV high; the
       trapezoidal rule at ``1e-5`` reads it within 0.4 mV of gear, 1.3 times
       faster (2.2)
   * - ``sa_offset``
     - gear, ``reltol = 1e-4``, largest step 50 ps
     - the same offsets, 2.3 times faster (2.3)

2. Comparisons
--------------

2.1 Whole-macro decks
~~~~~~~~~~~~~~~~~~~~~

The first 260 ns of ``macro_rw`` (16 writes and 5 reads of the checkerboard)
were run at tt and ss_cold, on the schematic of the netlists of that day,
with each setting. Read access is the last dout bit at 90% of its swing after
the clock edge, worst of the five reads.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - Setting
     - Corner
     - CPU seconds
     - Result
   * - gear, ``reltol = 1e-4``, KLU (the former setting)
     - tt / ss_cold
     - 602 / 640
     - access 1.774 ns / 2.764 ns; vvp 93.84% / 94.66%
   * - trapezoidal, ``reltol = 1e-4``, KLU
     - tt / ss_cold
     - 440 / 433
     - access 1.774 ns / 2.763 ns, each read within 6 ps of gear; vvp
       93.83% / 94.66%
   * - gear, ``reltol = 1e-3``, KLU, supplies set by ``.ic``
     - tt / ss_cold
     - 256 / 276
     - access 1.824 ns / 2.884 ns, 50 ps and 120 ps late
   * - trapezoidal, ``reltol = 1e-3``, KLU, supplies set by ``.ic``
     - tt / ss_cold
     - 206 / --
     - 1.970 ns at tt, 200 ps late; stopped at 1.32 ns at ss_cold with
       'timestep too small' on vdd
   * - gear, ``reltol = 1e-3``, KLU, no ``.ic`` on the supplies (earlier)
     - ss_cold / sf_cold
     - --
     - stopped at 2.29 ns and 1.97 ns with 'timestep too small' on vdd

The looser tolerance moves the reads by more than the slope of a bitline
allows, so the whole-macro decks keep ``reltol = 1e-4`` and take the
trapezoidal rule. It also ran the 260 ns cut at ff_hot, fs_hot and sf_cold
with the final rails without a stall, and the whole ``macro_rw`` at all five
corners on the extracted column in the CI run of 7dbb618.

The comparison was made again on the extracted column, with the netlists of
commit d76ce2b, on the first 260 ns of ``macro_rw`` (run with ngspice by
hand, one thread each). Access is the slowest read of the cut; the row
margin, precharge after wordline and vvp are taken over its accesses as
``macro_rw`` takes them. The first four rows ran the plan of 103 accesses
(16 writes and 5 reads in the cut), the last four the plan of 70 (2.4; 17
writes and 3 reads in the cut).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 46

   * - Setting
     - Corner
     - CPU seconds
     - Result
   * - trapezoidal, ``reltol = 1e-4`` (in use)
     - tt / ss_cold
     - 575 / 560
     - access 2.101 ns / 3.276 ns; precharge after wordline 137.6 ps /
       95.2 ps; vvp 95.97% / 96.83%
   * - gear, ``reltol = 1e-3``, supplies set by ``.ic``
     - tt / ss_cold
     - 335 / 371
     - access 53 ps / 150 ps late; precharge after wordline 6 ps / 34 ps
       longer
   * - gear, ``reltol = 3e-4``
     - tt / ss_cold
     - 527 / 513
     - access 21 ps / 53 ps late
   * - trapezoidal, ``reltol = 3e-4``
     - tt / ss_cold
     - 379 / 373
     - access 58 ps / 121 ps late; precharge after wordline 39 ps longer at
       ss_cold
   * - trapezoidal, ``reltol = 1e-4`` (in use)
     - ss_cold
     - 555
     - access 3.280 ns; row margin 609.7 ps; precharge after wordline
       95.2 ps
   * - trapezoidal, ``reltol = 1e-4``, ``trtol = 14``
     - ss_cold
     - 423
     - access 63 ps late; precharge after wordline 5 ps longer
   * - trapezoidal, ``reltol = 2e-4``
     - ss_cold
     - 417
     - the same as ``trtol = 14`` to the printed digit
   * - trapezoidal, ``reltol = 1e-4``, ``chgtol = 1e-13``
     - ss_cold
     - 319
     - access 401 ps late; precharge after wordline 54 ps longer

Every read of every setting was right. The wake row at ss_cold clears 20 ns
by 0.13 ns, and wake time holds one read's access, so none of the looser
settings leaves its error inside that margin; ``macro_rw`` stays at
``reltol = 1e-4``. A setting that reads late reads the precharge margin
longer, so it would hide a miss of precharge_after_wordline.

2.2 Trim deck
~~~~~~~~~~~~~

The trim deck of tt at 85 C (schematic column with its wire estimates, the
netlists of that day) gave, for the split of code 1 and code 2 and the access
at code 1:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Setting
     - code 1
     - code 2
     - access, code 1
   * - gear, ``reltol = 1e-4``
     - 98.5 mV
     - 332.3 mV
     - 1.703 ns
   * - trapezoidal, ``reltol = 1e-4``
     - 105.9 mV
     - 341.0 mV
     - 1.706 ns
   * - gear, ``reltol = 1e-5``
     - 94.5 mV
     - 324.1 mV
     - 1.69 ns
   * - trapezoidal, ``reltol = 1e-5``
     - 94.4 mV
     - 323.2 mV
     - 1.69 ns

At ``reltol = 1e-5`` the two methods agree within 1 mV, so that is taken as
the converged split; at ``1e-4`` gear reads it 4 mV high and the trapezoidal
rule 11 mV high, a few ps of error in the sense-enable delay on a slope of
about 1 mV a ps. Access time moves by under 15 ps. The trim deck therefore
runs at ``reltol = 1e-5`` (about 1.6 times the CPU time), and every trim
figure before this change read the split a few mV high.

The comparison was run again on the extracted column, at tt and 85 C, on a
13-cycle cut of the trim deck that reads each row twice with no write between
(run with ngspice by hand in ``build/``, one thread each, the netlists of
commit d76ce2b). Split of the 1 and of the 0 at code 3, in mV, and CPU
seconds:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14

   * - Setting
     - 1
     - 0
     - CPU seconds
   * - gear, ``reltol = 1e-5``
     - 146.2
     - 135.7
     - 337
   * - gear, ``reltol = 1e-4``
     - 149.2
     - 138.7
     - 174
   * - gear, ``reltol = 1e-4``, ``trtol = 1``
     - 146.4
     - 135.9
     - 295
   * - gear, ``reltol = 1e-5``, ``trtol = 14``
     - 146.9
     - 136.4
     - 293
   * - trapezoidal, ``reltol = 1e-5``
     - 146.0
     - 135.4
     - 266

The other codes moved alike. The trim deck now runs the trapezoidal rule at
``reltol = 1e-5``. On a 19-cycle deck that reads after a write as the deck of
the CI run of 7dbb618 did, without its idle edges, it gave at the five
corners and at ss 85 C the split of the chosen code within 0.6 mV and the
access within 3 ps of the gear runs of that CI run (for example 100.2 mV
against 100.5 mV at ff_hot, 109.1 mV against 109.7 mV at ss_cold), and the
same code at each.

2.3 Offset decisions
~~~~~~~~~~~~~~~~~~~~

Each offset decision was a transient with a 5 ps step and no largest step
given, so ngspice capped every step at 5 ps (1,246 points over 6.1 ns). With
a largest step of 50 ps (about 206 points), samples 1, 2 and 3 of the
extracted column gave the same offsets to the printed digit (1.904 mV,
0.4395 mV and 1.611 mV) in 15.6 CPU seconds a sample instead of 36.
Over the 50 samples of the CI run of 7dbb618 the mean and 3 sigma on the
extracted column read -27.4 mV to 28.0 mV, against -27.5 mV to 28.1 mV with
5 ps steps in the CI run of f69e6a8.

All decisions of a sample are now made in one ngspice session in pipe mode (``Session`` in ``benches/sa_offset.py``):
the deck and the kit's models are read once, and each decision sets the two
bitline sources with ``alter`` and runs its transient. The search range is
-80 mV to 80 mV instead of -150 mV to 150 mV (eleven decisions instead of
twelve); the 50 samples of the CI run of 7dbb618 gave a mean of 0.3 mV and a
sigma of 9.2 mV, so the ends lie more than 8 sigma out, and a sample beyond
them stops the bench with an error rather than reading a wrong offset.
Twelve decisions of one sample (extracted column, tt, run with ngspice by
hand) took 10.7 CPU seconds in one session against 15.6 as twelve runs. Samples 1, 2 and 3 of the extracted column at tt gave
2.031 mV, 0.469 mV and 1.406 mV (``signoff sim signoff/sram_column.toml
sa_offset --corner tt --samples 3``), against 1.904 mV, 0.440 mV and
1.611 mV before, each within the 0.5 mV resolution of the search.

2.4 Plans and largest step
~~~~~~~~~~~~~~~~~~~~~~~~~~

The CPU time of a deck goes with its active cycles: about 180 accepted
timepoints a 10 ns access on the whole macro, against about 1,200 for a whole
microsecond of power-down (``macro_rw`` at ss_cold on the extracted column,
run with ngspice by hand, netlists of d76ce2b). Three benches were cut where a cycle judged
nothing that another cycle of the same deck does not judge.

``macro_rw`` held 103 accesses. The checkerboard was written over the
checkerboard that the cells start in, and the retention reads judged a
word of its own at each address, written in 16 more cycles, to catch a
decoder that opens one row for two addresses. The plan now reads each word
of the checkerboard and at once writes its inverse there, in rising address
order (a March element), which catches that decoder as well
(``tests/test_sequence.py``), and the inverse is read back after the first
power-down, those reads counting both as rw and as retention reads. The
resets during a write and a read, the two wakes and the power-down during a
read stay. That is 70 accesses. At ss_cold (extracted column, trapezoidal
rule, run with ngspice by hand) the whole deck took 34.6 CPU minutes against
50.6 in the CI run of 7dbb618, with 0 errors, 0 retention errors, wake
19.86 ns (19.87), release 6.16 ns (6.14), precharge after wordline 95.2 ps
and vvp 96.8%.

``trim`` had an idle edge before each code to take the new trim. The code
is now set up with the write ahead of its first read (the trim pins feed the
sense-enable multiplexer only). In decks run by hand at tt and 85 C
(extracted column, gear, ``reltol = 1e-5``, netlists of d76ce2b), reads that followed a read of the same word in the same
row gave 2 mV to 3.6 mV less split at codes 2 and 3 than reads that followed
a write, and reads that followed a read of the other far row (row 1) 1.7 mV
to 3.6 mV more; the wordline reached 90% about 1 ps later in the first and
2 ps earlier in the second. At ff_hot a read after a read of the same 0 gave
97.3 mV at code 2, where the read after the write gave 100.9 mV
(``doc/failures.rst`` 5.13). Each word is therefore read twice: the read
after its write moves dout and gives the access time, and the read after it
gives the split that the search judges with the others. That makes 27
cycles, against 23 before. The history that gives the least split is not
searched for beyond these three.

``macro_leakage`` runs with a largest step of 5 ns instead of 1 ns, as
nothing switches after the entry: 117 CPU seconds against 293 at ff_hot,
with the leakage the same to 0.1 pA (462.83 nA; extracted column, run with
ngspice by hand, netlists of d76ce2b). The same step in
``macro_rw`` stopped at ss_cold with 'timestep too small' on vdd at the
entry of the second power-down, so ``macro_rw`` keeps 1 ns.

2.5 Largest step of the wake bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``macro_wake`` spends about two thirds of its timepoints in its two
microseconds of power-down. A largest step of 5 ns and of 2 ns was tried on
it at ss_cold, -40 C (extracted column, run with ``signoff sim`` outside CI,
netlists of the wake bench's first commit); both stopped with 'timestep too
small' 1.153 us into the deck, early in its second power-down. The bench
keeps 1 ns.

2.6 Method of macro_rw
~~~~~~~~~~~~~~~~~~~~~~

``macro_rw`` runs gear at ``reltol = 1e-4`` again, since the trapezoidal
rule stopped at the power-down entry at fs_hot (``doc/failures.rst`` 6.9).
By 2.1 gear costs it about 1.4 to 1.5 times the CPU time of the trapezoidal
rule and reads 6 ps to 11 ps earlier. The trapezoidal rule was tried once
more on the whole deck of 1d16612 at the five corners (``signoff sim``
outside CI): at fs_hot it stopped again with 'timestep too small' on vdd at
544.8 ns, 2.8 ns after the power-down entry; the other four corners were
stopped unfinished once that was seen.

A first cut of 150 ns of ``macro_rw`` at fs_hot (the deck of 15ef5de on the
extracted column, run with ngspice by hand, one thread each, with ``rusage
all``) gave:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Setting
     - Accepted / rejected points
     - Iterations
     - CPU seconds
     - Edges against gear
   * - gear, ``reltol = 1e-4`` (alone on the machine)
     - 2637 / 920
     - 13770
     - 720
     - --
   * - trapezoidal, ``reltol = 1e-4`` (beside six other runs)
     - 1892 / 575
     - 10122
     - 637
     - wordline edges within 9.3 ps, pre_n within 12.5 ps
   * - trapezoidal, ``xmu = 0.45``
     - 1872 / 614
     - 10194
     - 624
     - pre_n up to 53 ps off
   * - gear, ``reltol = 2e-4``
     - 1989 / 576
     - 10500
     - 654
     - pre_n up to 41 ps off, wordlines 10 ps late on average

Device evaluation took 91% of the CPU time (47 ms an iteration alone, 57 ms
to 63 ms beside other runs), so the iteration count is the measure: the
trapezoidal rule takes 1.36 times fewer than gear, at the same edges to about
10 ps. The damped trapezoidal rule and the looser tolerance move pre_n by
more than a tenth of the precharge margin (88.7 ps at sf_cold) and are not
used.

2.7 Power-down and method of the wake bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``macro_wake`` enters two power-downs, where the trapezoidal rule stopped
``macro_rw`` at fs_hot (2.6). It was run with the trapezoidal rule at all ten
of its points on the netlists of 1d16612 (``signoff sim`` outside CI,
several runs sharing the machine; ss_cold and tt at -40 C and tt at 85 C in
the CI run of 15ef5de, the same deck): every run ended, with no read wrong.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Point
     - Release
     - Wake
   * - ss_cold, -40 C / 85 C
     - 4.830 / 5.477 ns
     - 19.154 / 19.229 ns
   * - sf_cold, -40 C / 85 C
     - 4.090 / 4.572 ns
     - 18.484 / 18.531 ns
   * - fs_hot, -40 C / 85 C
     - 4.108 / 4.658 ns
     - 18.549 / 18.617 ns
   * - tt, -40 C / 85 C
     - 3.24 / 3.77 ns
     - 18.01 / 18.13 ns
   * - ff_hot, -40 C / 85 C
     - 2.439 / 2.864 ns
     - 17.419 / 17.547 ns

So the bench keeps the trapezoidal rule, which takes about 1.2 times less
CPU time than gear on it (ff_hot, 85 C, below). A stall, were a change of
the netlists to bring one, would stop its run with an error and fail CI,
and the bench would then go to gear. It now prints the level of the gated
rails 0.1 ns before each wake (rail_pd_mv, no row).

A shorter power-down was tried: 300 ns (30 cycles) instead of the 1 us that
the bench's plan gives each wake. In the CI run of 15ef5de (1 us deck,
ss_cold, -40 C, the slowest discharge) the gated rails stood at 0.63 mV
(vvp) and 0.12 mV (vvc) 300 ns after the entry, against 0.07 mV and
0.03 mV after 1 us; the level 0.1 ns before wake is 2.8 mV to 3.0 mV with
either length, the kick of the two idle clock edges ahead of the wake on
vvc. Runs with ``signoff sim`` outside CI, extracted column, the netlists
of 1d16612, several runs sharing the machine:

.. list-table::
   :header-rows: 1
   :widths: 30 20 18 16 16

   * - Point
     - Deck
     - Release
     - Wake
     - Points / CPU s
   * - ss_cold, -40 C
     - 1 us, trapezoidal (CI of 15ef5de)
     - 4.830 ns
     - 19.154 ns
     - 4307 / 1445
   * - ss_cold, -40 C
     - 300 ns, trapezoidal
     - 4.805 ns
     - 19.154 ns
     - 2907 / 881
   * - ss_cold, -40 C
     - 300 ns, gear
     - 4.811 ns
     - 19.161 ns
     - --
   * - ff_hot, 85 C
     - 1 us, trapezoidal
     - 2.864 ns
     - 17.547 ns
     - 4389 / 1062
   * - ff_hot, 85 C
     - 300 ns, trapezoidal
     - 2.867 ns
     - 17.544 ns
     - 2984 / 895
   * - ff_hot, 85 C
     - 300 ns, gear
     - 2.866 ns
     - 17.547 ns
     - 3899 / 1079
   * - fs_hot, 85 C
     - 300 ns, gear
     - 4.621 ns
     - 18.622 ns
     - 3716 / 1090

Every read was right in each run. Release moved by at most 25 ps and wake by
at most 7 ps, against margins of 0.92 ns and 0.85 ns at ss_cold. The
shorter power-down saves a third of the points but only a sixth of the CPU
time, as a point of power-down costs fewer iterations than one after a
wake, so the bench keeps the 1 us of its plan. Gear took about 1.2 times
the CPU time of the trapezoidal rule here (ff_hot, 300 ns).

In the CI run of ba4300e, on the drawn leaf schematics (the same devices
and connections as the typed-out ones, in another order), the wake bench
stopped at fs_hot, -40 C with 'timestep too small' on vdd at 1.134 us, at
its second power-down entry; the other nine points ran. The bench now runs
gear, as this section foresaw. The failing point and the slowest one were
run again on gear outside CI (``signoff sim signoff/sram16x16.toml
macro_wake --corner C --at temp=T``):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Point
     - Trapezoidal (CI run of ba4300e)
     - Gear
   * - fs_hot, -40 C
     - stopped at 1.134 us
     - release 4.079 ns, wake 18.556 ns, no read wrong, 18 minutes alone
   * - ss_cold, 85 C
     - release 5.477 ns, wake 19.229 ns
     - release 5.464 ns, wake 19.235 ns, no read wrong, 18 minutes alone

2.8 Trim search from the table's code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim search ran every code from 3 down to the first miss, three or four
75 ns decks a point. It now starts at the trim table's code, goes down while
the split reaches 100 mV and up while it misses, which gives the same pick
where the split grows with the code, and it leaves a code unrun, as a miss,
where the run above it predicts a split at least 10 mV below 100 mV
(``benches/trim.py``, predicted_splits). Code 3 runs at the slow process,
where trim_headroom judges its split, and elsewhere only where the search
climbs to it.

The prediction rests on the bitlines not depending on the code until sae
rises: the code only picks the tap of the sense-enable chain that drives sae
through one pass gate and two buffers. A lower code's sae is its tap plus the
extra delay that driving the multiplexer adds to a tap, plus the
multiplexer's delay, both read from the run: the picked tap's lateness
against a run of a higher code, or, in a run of code 2 alone, the lateness
of its stage pair against the pair before it (11.9 ps at ff_hot, 1.08 V,
85 C, both ways). The last tap has no stage after it and is 7 ps faster
through the multiplexer, so a run of code 3 predicts nothing.

The trim decks with the tap nodes saved (otherwise the decks of 1d16612 on
the extracted column, run with ``signoff sim`` outside CI, the figures of
every code the same to the printed digit as in the CI run of 15ef5de), every
code run, gave:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Point
     - Code
     - Predicted
     - Measured
     - Predicted from
   * - ff_hot, 1.32 V, 85 C
     - 1
     - 104.48 mV
     - 101.28 mV
     - code 2 alone
   * - ff_hot, 1.32 V, 85 C
     - 0
     - 34.47 mV
     - 32.55 mV
     - code 1 with code 2
   * - ff_hot, 1.08 V, 85 C
     - 1
     - 86.95 mV
     - 85.46 mV
     - code 2 alone
   * - ss_cold, 1.08 V, 85 C
     - 1
     - 51.76 mV
     - 51.03 mV
     - code 2 alone
   * - tt, 1.2 V, -40 C
     - 1
     - 81.00 mV
     - 80.31 mV
     - code 2 alone

Each prediction reads 0.7 mV to 3.2 mV high. A prediction that reads high
can only make a code run that need not, so the bench stops leaving codes
unrun at a point where a run code's split comes out more than 3 mV above its
prediction, and prints prediction_error_mv wherever a predicted code ran.
In the CI run of 031b2cd the search ran 26 decks over the 19 points instead
of 64 (one at tt, sf_cold and fs_hot, two at ss_cold, codes 2 and 3, and at
ff_hot, codes 2 and 1, one at ff_hot at 1.08 V and 85 C), with the same pick
at every point as the CI run of 15ef5de and each split of a code that ran the
same to the printed digit (README section 4). The predictions there read
1.2 mV to 3.2 mV high where the predicted code ran (ff_hot), and trim took
159 CPU minutes (README section 7).

2.9 The bound of 358 CPU minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake and margin repairs were to leave CI no dearer than the 358 CPU
minutes of 080f711. The CI run of 031b2cd took 784. Three cuts were tried
against the bound and are recorded above:

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Attempt
     - Result
   * - 1
     - The trim search starts at the table's code and leaves unrun a code
       that a run predicts 10 mV short (2.8)
     - Kept: 26 decks instead of 64, trim 159 CPU minutes instead of about
       350, with every pick and every split of a code that ran unchanged
   * - 2
     - ``macro_rw`` on the trapezoidal rule, 1.36 times fewer iterations
       than gear (2.6)
     - Not kept: the whole deck stopped with 'timestep too small' on vdd at
       544.8 ns at fs_hot, 2.8 ns after the power-down entry, in two runs
       on two sets of netlists. A 160 ns cut with the same entry (two
       words written, read and overwritten, then the entry 2 ns after an
       idle edge; fs_hot, extracted column of the CI run of 031b2cd, run
       with ngspice by hand) ran through it, so the stall depends on the
       state that the whole deck reaches, and a later change of the
       netlists could bring it back at any corner
   * - 3
     - ``macro_wake`` with 300 ns power-downs in place of 1 us (2.7)
     - A sixth of its CPU time saved, release within 25 ps; not kept,
       because the wake bench's plan is a 1 us power-down before each wake

The looser tolerances of 2.1 and 2.6 move the precharge margin or the reads
by more than a tenth of their margins and were not taken.

``macro_rw`` alone sets the floor. Its plan is the least that its rows
name: the checkerboard written (16 cycles), read and overwritten with the
inverse (32), read back after 1 us of power-down (16), and the resets and
the wake (6). Each cycle takes about 230 accepted timepoints and 80
rejected ones at about 3.9 Newton iterations a point, and an iteration
costs about 47 ms on one core for the 4,676 transistors of the deck with
the extracted column (91% of it device evaluation). That is about 55 CPU
minutes a corner alone on the machine and 81 to 93 beside the rest of CI,
so the five corners take more than the bound before any other bench runs.
The bound is out of reach of the present benches; ci_cpu_time stays in
``signoff/pending`` with 784 CPU minutes as its best figure, for the cut to
200 CPU minutes that follows once the whole specification is built.

2.10 Idle transistors
~~~~~~~~~~~~~~~~~~~~~

The drawn column holds 12 NMOS dummies whose four terminals all lie on vss
(the edge cells and the ends of the sense amplifier's finger rows), and each
of the 36 dummy cells of the macro holds 4 more. Such a device has no
voltage across its channel or its junctions, so it carries no current and
no charge on it can move, yet ngspice evaluates it at every iteration. The
whole-macro benches include copies of the extracted column and of
``sram_dummy_cell`` without them (``idle_free`` in
``benches/ngspice_run.py``), 336 of the macro's 4,568 transistors with the extracted
column (``tools/device_count.py`` on the deck's files). The
PMOS dummies, whose bulk is on vdd, stay, since their junctions leak. The
trim, model and offset benches include the netlists whole: the trim deck
holds one column and the model's leakage deck one dummy cell, and the
offset bench's samples could change, as its devices draw their mismatch
one after another.

Runs on the netlists of this change (``signoff sim`` outside CI, seven runs
sharing the machine, extracted column):

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Point
     - Every transistor (earlier runs)
     - Idle transistors left out
   * - macro_leakage, ff_hot
     - 467.71 nA, 158.3 CPU s (the same deck by hand, beside the other)
     - 467.71 nA, 143.2 CPU s
   * - macro_wake, fs_hot, -40 C (gear)
     - release 4.079 ns, wake 18.556 ns (2.7)
     - release 4.0786 ns, wake 18.556 ns, no read wrong, 847 CPU s
   * - macro_wake, ss_cold, 85 C (gear)
     - release 5.464 ns, wake 19.235 ns (2.7)
     - release 5.4644 ns, wake 19.235 ns, no read wrong, 796 CPU s
   * - macro_wake, ff_hot, 85 C (gear)
     - release 2.864 ns, wake 17.547 ns (trapezoidal, 2.7)
     - release 2.8619 ns, wake 17.546 ns, no read wrong, 800 CPU s

The leakage deck, where nothing switches, took 9.6% less CPU time with the
same leakage to the printed digit. ``macro_rw`` at ss_cold and ff_hot, run
the same way beside three to six other runs, gave every figure of the CI run
of ba4300e to its printed digit (wake 19.162 ns, precharge after wordline
105.72 ps, rail 2.834 mV and ready 0.049 mV at ss_cold; vvp 95.157%, vvc
95.627%, row margin 316.8 ps and reset row margin 571.5 ps at ff_hot), in
60.3 and 56.7 CPU minutes. The CI run of 2242de3 gave every row's figure as
that of ba4300e (section 3).

2.11 Largest step of the wake bench on gear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A largest step of 5 ns stopped the wake bench on the trapezoidal rule (2.5).
It was tried once more on gear, with the idle transistors left out (2.10),
beside the runs of 2.10. At ff_hot, 85 C it gave release 2.8619 ns and wake
17.546 ns in 694 CPU seconds (13% less), at fs_hot, -40 C 4.079 ns and
18.557 ns in 758 (11% less), both with no read wrong, but at ss_cold, 85 C
it stopped with 'timestep too small' on vdd at 1.155 us, 3 ns into the
second power-down. The bench keeps 1 ns.

3. Profile of the CI run of 2242de3
-----------------------------------

``.ci/run`` on a clean clone of 2242de3 with an empty HOME, nothing else
running on the machine (8 cores), took 81 minutes and 591.5 CPU minutes
(589.7 user, 1.8 system, as it printed). The macro and trim decks print
ngspice's statistics (``rusage all``), which ``tools/solver_profile.py``
reads from the run's folders. The table below gives each bench's sum, its
slowest and fastest runs, and the CPU time that ngspice counts for its
transients.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 12 12 12

   * - Bench, runs
     - CPU minutes
     - Accepted points
     - Rejected points
     - Iterations a point
     - Device evaluation
     - Run, least to most
   * - ``macro_rw``, 5
     - 300.0
     - 91,567
     - 33,647
     - 3.82
     - 91.2%
     - 56.8 (fs_hot) to 63.4 (ss_cold)
   * - ``macro_wake``, 10
     - 128.9
     - 53,086
     - 12,759
     - 3.39
     - 90.7%
     - 11.9 (fs_hot, 85 C) to 14.9 (tt, -40 C)
   * - ``trim``, 26 decks at 19 points
     - 109.1
     - 79,758
     - 31,916
     - 3.63
     - 91.7%
     - 3.5 to 5.6 a deck
   * - ``macro_power``, 1
     - 12.2
     - 3,101
     - 1,018
     - 4.05
     - 91.7%
     - tt
   * - ``macro_leakage``, 1
     - 4.3
     - 1,253
     - 175
     - 2.97
     - 90.9%
     - ff_hot

The other benches print no statistics. From the first to the last file of
each run, under the load of the whole run: sa_offset 11.9 minutes for its 50
samples in sram16x16 (the spec check of sram_column, the same 50 samples,
took 237 s), model 12.5 for its five corners, bitcell_snm 2.3 for 110 runs,
ctrl_flow 1.2 (its script counted 1.2 CPU minutes) and ctrl_bench under
0.1. These and the five benches above add up to about 585 of the 591.

In every deck, about 91% of the CPU time goes to evaluating the devices
(ngspice's load time), so the count of iterations sets the time, and a
quarter of the timepoints are rejected. Of the 18,946 accepted points of
``macro_rw`` at ss_cold, 1,270 fall in the 1 us of power-down and 17,675 in
the active part, about 250 an access (counted in the run's waveform file,
which holds every accepted point); at ff_hot 1,268 of 18,119. The power-down
therefore costs about 7% of the deck, and its 70 accesses the rest. The
trim deck, the rails' rise and seven cycles of the far-row read path at
``reltol = 1e-5``, takes about 3,000 accepted points, some 400 a cycle.

Four of the trim bench's 19 points repeat another's simulation exactly:
the rows that run at both temperature ends ask for ss_cold and sf_cold at
-40 C and for ff_hot and fs_hot at 85 C, which are those corners' own
temperatures, and signoff runs the corner and the corner at its own
temperature as two points (the same accepted and rejected counts in each
pair above). Those six decks took 26.5 CPU minutes. The ss_cold pair comes
from the locked split row against the locked trim row; the other three come
from the project's own rows at both ends, which could be written as one row
a corner at its other end.

The run took 193 CPU minutes less than that of 031b2cd (784) and 21 minutes
less wall time. The idle transistors (2.10) account for about a tenth of the
whole-macro decks' time. What else made the difference was not measured:
an iteration's CPU time grows with the load of the machine (47 ms alone
against 57 ms to 63 ms beside other runs, 2.6), and the earlier per-bench
records, read from each run's first and last file, also counted the time a
run waited for a core. The run is still nearly three times the 200 CPU
minutes that would let it land within 120 minutes on two cores:
``macro_rw`` alone takes 300.
