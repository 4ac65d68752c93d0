.. ============================================================================
.. solver.rst: solver settings of the benches
.. ============================================================================

Solver settings
===============

1. Settings in use
------------------

``[spice] options`` of both configurations set gear integration at
``reltol = 1e-4`` and a 1 Tohm shunt on every node. Three benches change this
in their own decks, where a later ``.options`` line overrides it:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Bench
     - Setting
     - Reason
   * - ``macro_rw``, ``macro_power``
     - trapezoidal, ``reltol = 1e-4``, KLU
     - the same reads as gear to 6 ps, 1.4 to 1.5 times faster (2.1)
   * - ``macro_leakage``
     - gear, ``reltol = 1e-4``, KLU
     - a flat power-down, where the method makes no difference
   * - ``trim``
     - gear, ``reltol = 1e-5``, KLU
     - the split at ``reltol = 1e-4`` reads 4 mV high (2.2)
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
