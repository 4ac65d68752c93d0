.. ============================================================================
.. bitline_dip_1.rst: bitline dip, first recorded repair
.. ============================================================================

Bitline dip, repair 1: read wordline closed by sae
==================================================

The read wordline was closed from sae, so that the high bitline is cut from
the cell as the sense amplifier fires (``doc/failures.rst`` 5.1 and 5.4).
On the trim bench the high bitline still fell while the wordline stood above
10% of vdd, because the close takes about four gate delays after sae.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Point (trim bench)
     - Fall of the high bitline
   * - tt
     - 574 mV to 593 mV
   * - ss_cold
     - 460 mV to 491 mV
   * - ff_hot
     - 663 mV to 669 mV

This repair is the one kept in the design. The row bitline_dip (at most
100 mV) stays unmet.
