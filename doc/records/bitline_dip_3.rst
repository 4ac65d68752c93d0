.. ============================================================================
.. bitline_dip_3.rst: bitline dip, third recorded repair
.. ============================================================================

Bitline dip, repair 3: PMOS isolation of the sense inputs
=========================================================

A PMOS between each bitline and its sense-amplifier input gate was turned
off as sae rises, with the tail turned on two inverters later
(``doc/failures.rst`` 5.4). The high bitline no longer fell; it rose by
49 mV to 61 mV. The sense amplifier then stopped resolving small inputs, as
its floating input gates followed the falling sources: ``sa_offset`` at tt
left dq between the levels 1.4 ns after sae in 15 of 20 samples, and in 12
of 20 with the tail on sae itself. The repair was not kept.

What the dip costs the open cell was measured with ``bitcell_dip`` (read
butterfly of the schematic bitcell, the bitline on the high node's side held
below vdd). Held 325 mV low, the largest dip measured on the trim bench, the
read SNM falls by at most 0.44 mV at the five corners at both temperature
ends, and the least of 100 fixed-seed samples by 0.26 mV.
