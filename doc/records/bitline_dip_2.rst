.. ============================================================================
.. bitline_dip_2.rst: bitline dip, second recorded repair
.. ============================================================================

Bitline dip, repair 2: wordline closed by the trimmed edge
==========================================================

The read wordline was closed by the trimmed edge of the sense-enable delay,
and sae was held off by six inverters behind it, so that the wordline is low
before the sense amplifier's tail pulls its input pair down
(``doc/failures.rst`` 5.4).

The dip fell to 370 mV to 505 mV on the trim bench, still above the 100 mV
of the row. The wordline pulse could not be made short enough to trim:
code 0 already gave 636 mV to 798 mV of split. The repair was not kept.
