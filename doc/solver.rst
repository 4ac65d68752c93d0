.. ============================================================================
.. solver.rst: solver settings of the whole-macro benches
.. ============================================================================

Solver settings
===============

1. Settings in use
------------------

Every bench runs with gear integration at ``reltol = 1e-4`` and a 1 Tohm
shunt on every node (``[spice] options`` of ``signoff/sram16x16.toml``). The
whole-macro benches are command benches (``benches/macro_run.py``) and add
``.options klu`` to their decks, which makes ngspice solve with KLU instead of
Sparse 1.3.

2. Comparison
-------------

A looser tolerance was tried on ``macro_rw`` at every corner before any
setting was kept. The table below gives what each run did, on the schematic,
with the netlists of this commit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Setting
     - Corner
     - Result
   * - gear, ``reltol = 1e-3``, KLU
     - ss_cold
     - stopped at 2.29 ns, 'timestep too small' on vdd
   * - gear, ``reltol = 1e-3``, KLU
     - sf_cold
     - stopped at 1.97 ns, 'timestep too small' on vdd
   * - gear, ``reltol = 1e-3``, KLU
     - tt, ff_hot, fs_hot
     - stopped by hand once the cold corners had failed, so no figure was
       compared
   * - gear, ``reltol = 1e-4``, KLU
     - every corner
     - the setting in use; figures in the README

The looser tolerance fails where the run starts from held cell states with
``uic`` at the cold corners (``doc/failures.rst`` 4.2 and 4.7 met the same
stall), so it is not used. An earlier measurement on the first cut, a 121 ns
cut of the power bench at tt, gave identical figures with KLU alone and a run
1.08 times faster, and with trapezoidal integration and KLU a run 1.46 times
faster whose reads came 9 ps to 11 ps later. Trapezoidal integration was not
run at the other corners, so it is not used.

The whole CI run therefore still takes about 400 CPU minutes (README,
section 7), twice the 200 CPU minutes that would let it land on a 2-core
machine within 120 minutes. The five macro_rw runs take 60 CPU minutes each
and the fifteen trim runs about 85 together.
