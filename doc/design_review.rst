.. ============================================================================
.. design_review.rst: findings of the plan reviews and their coverage
.. ============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design work by working concrete cases through it.
The table below gives each failing case, its severity, the fix now in the
design, and the test or run that covers it. Rows named in the last column are
rows of ``signoff/sram16x16.toml`` or of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The NOR3 row gate took an active-high row enable, so every wordline
       was on in precharge and off in the access.
     - The row enable reaches the NOR3 gates active low (``row_en_n`` from
       ``sram_strobes``).
     - ``macro_rw`` at tt, row rw_typical
   * - DR2
     - high
     - With transparent address latches the row enable fell only 40 to
       120 ps ahead of the new address, and a glitch wrote another row.
     - ce, we, addr and din are taken at the rising edge (the enables by the
       clock gates, address and data by flip-flops). The row enable is
       delayed in ``sram_strobes`` past register and predecode.
     - ``macro_rw`` at every corner, row row_enable_margin (at least 100 ps)
   * - DR3
     - medium
     - An output latch clocked by sae raced the sense amplifier reset and
       let dout glitch.
     - ``sram_out_latch`` is a NAND latch set and reset by the sense outputs,
       with no clock.
     - ``macro_rw`` at sf_cold and ff_hot, row rw (every read of the
       checkerboard follows a read of the opposite word)
   * - DR4
     - low
     - Precharge turned on while the wordline and the write driver were
       still on.
     - ``pre_n`` rises at once and falls only after a late copy of the row
       enable, and the write enable falls with the clock, ahead of the
       wordline.
     - ``macro_rw`` at every corner, row precharge_after_wordline
   * - DR5
     - high
     - A clock gate that powers up open in a high phase writes word 0 with
       reset data.
     - Every array strobe is ANDed with a flip-flop that reset clears and the
       first rising edge after release sets.
     - ``macro_rw`` wakes once in a high and once in a low clock phase and
       reads word 0 after each, row retention
   * - DR6
     - medium
     - Leakage alone left the gated rails near vdd after 1 us, so wake-up
       was never tested from a collapsed rail.
     - An always-on NMOS from each gated rail to vss is on while the headers
       are off.
     - ``macro_rw``, row rail_discharged; ``macro_leakage``
   * - DR7
     - medium
     - A vdd gate that senses vvp trips near half of vdd, not at 90%.
     - A skewed always-on inverter on each rail, followed by a delay longer
       than the rest of the ramp, releases clamps, holds and reset.
     - ``macro_rw`` at every corner, row release (at most 7 ns)
   * - DR8
     - low
     - ready floated in power-down.
     - ready is driven through an ``sram_dout`` stage with its always-on
       hold.
     - ``macro_rw``, row ready_held
   * - DR9
     - high
     - A whole-macro run exceeds the default 30-minute run limit.
     - Retention and wake-up share the ``macro_rw`` run, one run a corner
       with minutes = 120, and faults aim at short benches.
     - CPU time of each run and CI wall time recorded in the README
   * - DR10
     - medium
     - Widening the pull-down for read SNM pushed the leakage past 500 nA
       once gate current and clamps were counted.
     - The pull-down width was set from ``bitcell_snm`` at fs_hot and
       ff_hot (0.40 um), and the leakage is measured on the whole macro.
     - ``bitcell_snm`` at every corner, row read_snm; ``macro_leakage`` at
       ff_hot, row pd_leakage
   * - DR11
     - medium
     - The controller rail had no decoupling and a header sized for
       leakage, so it sagged by a third at each edge.
     - vvc has its own decoupling and a 40 um header, the strobe drivers sit
       on vvp, and both rails are sensed.
     - ``macro_rw``, rows vvp_droop and vvc_droop (at least 95% of vdd).
       Both are still open: the rails dip to about 91% of vdd as the
       sense amplifiers fire and as the input flip-flops take a write
       (``doc/failures.rst``, 3.7)
   * - DR12
     - low
     - A four-finger input pair gave 30 to 35 mV at 3 sigma.
     - Sixteen fingers a device (8 um by 0.26 um), and a latch pair of
       8 um by 0.4 um, whose threshold mismatch reaches the input doubled.
     - ``sa_offset`` on the column, row sa_offset
   * - DR13
     - low
     - The wake budget counted release within 6 ns.
     - Release within 7 ns of wake, the first access at the first rising
       edge after release.
     - ``macro_rw`` at every corner, rows wake and release

2. Findings of the second review
--------------------------------

A second reading of the plan raised three cases. Each held for the plan as it
stood, and each is now part of ``macro_rw``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A reset during a read cleared the address at once, while the row
       enable was still on, so word 0 was opened on discharged bitlines and
       overwritten.
     - ``rst_core_n`` clears the access flip-flop at once, which stops every
       strobe. The address and data registers take ``rst_data_n``, whose
       falling edge ``sram_power_ctrl`` delays by about 1 ns.
     - ``macro_rw``: rst_n falls 1 ns into a read and into a write, and
       power-down is entered during a read. Words 0 and 5 are read again
       after each, rows rw and retention
   * - R2
     - high
     - A decoder that maps two addresses to one row passes the checkerboard,
       whose word depends only on the lowest address bit.
     - Before the first power-down every address is written with a word of
       its own, and the retention reads judge those words.
     - ``macro_rw``, row retention
   * - R3
     - medium
     - Reset release on a clock edge could tear a captured address while the
       access flip-flop set.
     - Release comes at most 7 ns after wake, and wake must rise within
       2 ns after a rising clock edge, or ce must stay low until ready is
       high. Release then comes at least 1 ns ahead of the next edge of a
       100 MHz clock, or at an edge with no access pending.
     - ``macro_rw`` wakes 2 ns after an edge, and 6 ns after one with ce low
       at the next edge; row release at every corner
