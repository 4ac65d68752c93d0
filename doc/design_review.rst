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
       reads word 0 after each, row retention; ``ctrl_bench`` wakes the
       model around the RTL at 20 phases of the clock, row logic_bench, and
       the planted fault ``ctrl_strobes_unqualified`` takes the flip-flop out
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
     - ``macro_rw``: rst_n falls 1 ns into a write (word 7, with the
       inverse of word 0's data) and into a read (word 5). Words 7 and 5 are
       written or read again after the resets and every word is read later.
       Rows rw, retention and reset_row_margin. ``macro_wake`` enters its
       second power-down during a read of word 5 and reads word 5 after it,
       row wake_reads (L6)
   * - R2
     - high
     - A decoder that maps two addresses to one row passes the checkerboard,
       whose word depends only on the lowest address bit.
     - Every address is read and at once written with the inverse, in
       rising address order (a March element), so a row that two addresses
       open reads the other address's new word. Until the plan was cut for
       CI time (``doc/solver.rst`` 2.4) each address was written with a word
       of its own before the first power-down instead.
     - ``macro_rw``, row rw; ``tests/test_sequence.py``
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

3. Repairs from the review of the first cut
-------------------------------------------

A review of the first cut's netlists, benches and waveforms found the cases
below. C1, C3 and C4 changed the architecture, so the changed plan was read
once more (section 4) before it was built. Figures are from the runs named
in the last column: the schematic up to C6, and since C7 the macro's benches
on the extracted column (CI runs of 7dbb618 and 080f711, as named).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The wordline stayed open while the sense amplifier fired, so every
       read swung the bitlines fully and the tail pulled the high bitline
       down by about 0.5 V with the cell still open. The restore of 16
       bitlines pulled vvp to 90.7% of vdd at ff_hot.
     - The read wordline closes once sae has fired (a flag in
       ``sram_strobes``, held until the row enable falls); writes keep the
       whole high phase. The dip of the high bitline is limited to 100 mV, so
       that the access device on the cell's high side sees under a third of
       its threshold and stays off, and the read SNM bench, with its
       bitlines at vdd, still describes the read. Three repairs of the dip
       were run (``doc/failures.rst`` 5.4) and none met it without losing the
       sense amplifier.
     - ``trim`` at ss_cold and fs_hot, both temperature ends, row
       bitline_dip (open, 252.6 mV at fs_hot, 85 C, extracted column);
       ``macro_rw`` at every corner, rows vvp_droop and vvc_droop, met with 20
       and 8 decoupling units and 7 and 3 header units
       (``doc/failures.rst`` 3.7): 95.39% and 96.02% at worst at ff_hot, CI
       run of 080f711
   * - C2
     - medium
     - The sense amplifier was sized far past its offset: 8 um input and
       latch pairs, about 17 fF of gate on each bitline.
     - Input pair 4 um by 0.26 um in eight fingers. Trial runs showed that
       the 8 um by 0.4 um latch pair sets the offset (``doc/failures.rst``
       5.2), so it stays.
     - ``sa_offset`` at tt, 50 samples, row sa_offset
   * - C3
     - medium
     - The sense enable fired too late to trim (195 mV to 364 mV at code 0),
       each code added about 240 mV, and the whole-macro benches ran a fixed
       code 3.
     - Taps after 0, 2, 4 and 6 stages of a chain of fast inverter pairs and
       a two-level transmission-gate mux, with code 0 below 100 mV at the
       slow corner. ``benches/trim_codes.csv`` gives the code of each corner
       and temperature, the whole-macro benches run at it, and the trim bench
       prints whether its pick equals it.
     - ``trim`` at every corner and both temperature ends, rows trim_table and
       trim_table_ends; ``tests/test_trim_offset.py``
   * - C4
     - high
     - The wake figure came from a read issued while ready was low, release
       was timed on rst_core_n alone, and rst_data_n rose about 1 ns after
       rst_core_n, so an edge could start an access with the address and
       data registers still in reset and write word 0.
     - rst_data_n now rises first on release and falls about 1 ns late on
       entry or reset; rst_core_n is the AND of run and rst_data_n, so it
       falls at once and rises only after rst_data_n. ready is rst_core_n
       through the held output stage. Release is the latest of rst_core_n,
       rst_data_n, hold and clamp_on. The rule: an access may be issued at
       any rising edge at least t_wake after wake rises, and ce must be low
       at every earlier edge; t_wake was 7 ns, then 6.75 ns after the drawn
       column's slower read (C7), and is 6.25 ns since the release repair of
       L1, with release within 5.75 ns, 0.5 ns ahead of it.
     - ``macro_rw``: one wake t_wake ahead of an edge that writes word 3,
       rows wake and retention at every corner; ``macro_wake``: a wake
       t_wake ahead of a write and one in the low phase, rows release,
       wake_ends and wake_reads at both temperature ends of every corner
       (L1); ``tests/test_sequence.py``
   * - C5
     - medium
     - CI took 84 minutes on 8 cores and could not land on 2 cores.
     - A looser tolerance stalled at the cold corners or moved the reads by
       20 ps to 400 ps (``doc/solver.rst`` 2.1), more than the wake row's
       margin. The whole-macro decks use the trapezoidal rule at 1e-4, the
       trim deck the trapezoidal rule at 1e-5. ``macro_rw`` was cut from 103
       to 70 accesses (a March element in place of the words of their own),
       the trim deck lost its idle edges, the offset decisions of a sample run
       in one ngspice session, and the leakage deck steps 5 ns (2.3, 2.4).
       All benches simulate the extracted column. The CI run of 080f711
       took 358 CPU minutes and 48 minutes on 8 cores (434 and 58 in the
       CI run of 7dbb618), still more than the 200 CPU minutes and 40
       minutes of the target, and this stays open.
     - CPU minutes of each bench in the README
   * - C6
     - low
     - rst_core_n dipped to 0.86 V as 16 outputs rose; the precharge margin
       was taken at 50% of pre_n; the README said dout holds until the next
       read, while a reset clears it.
     - rst_core_n has its own always-on driver (2 um by 0.3 um PMOS); the
       margin is taken where pre_n is a PMOS threshold (0.3 V) below vdd;
       the README says that a reset clears dout.
     - ``macro_rw``, rows rw and precharge_after_wordline;
       ``tests/test_macro_post.py``
   * - C7
     - high
     - The schematic benches estimated 4 fF of wire on each bitline and 6 fF
       on each wordline; the drawn column has 23.1 fF on each bitline, 1.2 fF
       a column on each wordline and 7.0 fF a column on sae. On the
       extracted column the split at the tabled codes fell by two thirds,
       and the precharge turned on before a write's wordline was off
       (-67.7 ps at ss_cold).
     - The macro's benches simulate the extracted column, the trim deck's
       load columns carry the drawn wiring, and the trim table was measured
       again (code 3, or code 2 at ff_hot); two more stages hold the
       precharge off; t_wake 6.75 ns keeps the wake figure within 20 ns
       (``doc/failures.rst`` 5.11, 5.12).
     - ``trim`` at every corner and temperature end, rows split, trim,
       trim_table and trim_table_ends; ``macro_rw``, rows
       precharge_after_wordline (91.8 ps at worst) and wake

4. Findings of the review of the changed plan
---------------------------------------------

The plan with C1, C3 and C4 was read by one reviewer who had only the
specification and the changed plan, and who ran no simulation. The changed
plan then launched the sense enable through a weak inverter with switched MOS
loads. The findings and what was done with each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - A switched-load delay is not the tapped inverter-chain delay with a
       2-bit tap select that the specification asks for.
     - Taps after 0, 2, 4 and 6 stages of an inverter chain and a
       two-level transmission-gate mux, as built.
     - ``trim`` at every corner, rows split, trim and read_access
   * - V2
     - medium
     - A range of three 11 ps steps leaves about half a step of headroom at
       ss_cold once wire loads and the other temperature end are counted.
     - The tapped chain spans about 160 ps at tt, and code 3 is checked at
       both temperature ends of every corner.
     - ``trim`` at every corner and both temperature ends, rows trim and
       trim_table_ends
   * - V3
     - medium
     - rst_n released within tens of ps of an edge with ce high sets the
       qualifying flip-flop inside its recovery window and can tear the
       captured address.
     - A pin rule, as for wake: an access may be issued at an edge at least
       2 ns after rst_n rises. The controller's flow leaves its resets
       untimed (a false path in ``flow/sram_ctrl.sdc``, citing the rule), so
       recovery at the reset pins is not checked there.
     - ``macro_rw`` releases rst_n 6 ns ahead of the next access, rows rw and
       retention
   * - V4
     - medium
     - Nothing held release within the 6.5 ns that the 7 ns rule needs.
     - The release row (latest of the four release signals) is judged at
       both temperature ends of every corner, now against 5.75 ns with
       t_wake 6.25 ns, since the repair of L1.
     - ``macro_wake``, row release
   * - V5
     - medium
     - macro_rw's two wakes did not hold the rule's two cases.
     - One wake exactly t_wake ahead of an edge that writes word 3, read
       back among the retention reads, in ``macro_rw``; in ``macro_wake`` a
       wake exactly t_wake ahead of a write and one in the low phase of the
       clock whose first access is a read (L6).
     - ``macro_rw``, rows wake and retention; ``macro_wake``, rows
       wake_ends and wake_reads; ``tests/test_sequence.py``
   * - V6
     - medium
     - No bench checks the order of the resets on their own.
     - Not fixed as a bench of its own. macro_rw resets during a read and a
       write, and macro_wake times the four release signals at each wake.
     - ``macro_rw``, rows rw, retention and reset_row_margin;
       ``macro_wake``, row release
   * - V7
     - low
     - At ss, 85 C the release delay (1.5 ns when reviewed, 1.3 ns since
       L1) is shorter than the rest of the vvp ramp, so an access at the
       first legal edge starts with vvp below 95% of vdd.
     - Not fixed. The droop rows judge vvp and vvc during accesses at every
       corner; at ss, 85 C vvp stood at 97.7% at the first edge after wake
       in ``macro_wake`` (run outside CI).
     - ``macro_rw``, rows vvp_droop and vvc_droop
   * - V8
     - low
     - A short rst_n pulse during a read can leave the read's data on dout.
     - A pin rule: rst_n must stay low for at least 7 ns (2 ns when
       reviewed; a 3 ns pulse left a runt on rst_data_n at ss_cold,
       ``doc/failures.rst`` 6.10).
     - README, pin table
   * - V9
     - low
     - The read swing and read energy were claimed about twice too small.
     - The README gives the figures measured on the built design.
     - ``macro_power`` at tt, row active_power
   * - V10
     - low
     - A split budget of 120 mV to 200 mV cannot hold, as the search stops at
       the first code past 100 mV.
     - The split after trim lies between 100 mV and one tap step above it.
     - ``trim``, rows split and trim
   * - V11
     - low
     - The changed plan's port lists and budget table disagreed.
     - The README and the netlists give one port list.
     - none

5. Findings of the review of the landed design
----------------------------------------------

The landed design of commit 5bec88a was read again (netlists, extracted
column and benches) and the project's deck writers were run on short plans
at the crossings of the operating range. The findings are below. The repairs
keep every block, port and interface of the plan: the release chain of
``sram_power_ctrl``, the length of the sense delay, the row-enable delay and
the load enable of din_q change, and the trim table becomes one code a
process. No plan review was run for them, because the architecture is
unchanged. Figures are from the runs named in the last column (CI run of
031b2cd unless another run is named), all on the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - At slow devices, 1.08 V, 85 C release came 6.99 ns to 7.04 ns after
       wake at each of 13 clock phases, rst_core_n last, past t_wake
       (6.75 ns); a write at an edge 6.83 ns or 7.08 ns after wake was
       dropped whole, and wake to the first valid read took 20.10 ns.
     - The release path of ``sram_power_ctrl`` was shortened: an earlier
       and faster header turn-on, wider rail sensors, a 1.3 ns release
       delay and a wider reset path (``doc/failures.rst`` 6.6). Release is
       at most 5.48 ns at slow devices, 1.08 V, 85 C over the whole clock
       period, t_wake is 6.25 ns and the release row's limit 5.75 ns.
     - ``macro_wake`` at every corner and both temperature ends, rows
       release, wake_ends and wake_reads; the sweep across the clock phase
       in ``doc/crossings.rst``
   * - L2
     - high
     - The drawn column's extracted capacitors were not scaled with the
       corner, unlike every wire estimate; scaled alike, the split of the
       last code at slow devices, 1.08 V, 85 C was 98.4 mV.
     - Every bench scales the extracted capacitors by the kit's cap_cpara
       (``doc/failures.rst`` 6.1). Taps after 2, 4, 6 and 8 inverters
       (6.2), and a four-stage row enable to win the access time back
       (6.3). Code 3 gives 170.0 mV at slow devices, 1.08 V, 85 C, and
       code 2, the table's, 115.3 mV.
     - ``trim`` at every point, rows split, trim and trim_headroom
       (at least 120 mV at ss_cold, both temperature ends)
   * - L3
     - medium
     - pre_n coupled 0.214 fF to bl and 0.034 fF to blb, so every read of 0
       lost about 11 mV against a read of 1.
     - A mirrored pre_n spine, gate via and landing beside blb
       (``doc/failures.rst`` 6.5): 0.217 fF and 0.230 fF.
     - ``trim`` at tt, row read_asymmetry (within 2 mV); ``signoff run
       signoff/sram_column.toml`` for DRC and LVS
   * - L4
     - medium
     - vvp_droop came from the checkerboard alone; a read of 0xFFFF after
       0x0000 at ff_hot took vvp to 95.08%.
     - ``macro_rw`` stores 0x0000 in word 1 and 0xFFFF in word 2, so the
       retention reads raise all 16 outputs at once.
     - ``macro_rw`` at every corner, rows vvp_droop and vvc_droop;
       ``tests/test_sequence.py``
   * - L5
     - low
     - din_q reloaded at every edge, reads included, and its gates couple
       into the bitlines; the trim bench only read after a write of the
       same data, with din moving the helpful way.
     - din_q loads only on writes (``doc/failures.rst`` 6.4). The trim
       bench reads after a write of the inverse word to another row, with
       din changing to the word read, and reads again.
     - ``trim`` at every point, rows split and trim;
       ``tests/ctrl_smoke.v``
   * - L6
     - medium
     - The reset during a write wrote word 0's own data, so R1 could not
       show; both wakes of macro_rw came in the high phase; the bitline dip
       was largest outside the corners of its row.
     - The interrupted write carries the inverse of word 0's data. The
       wake in the low phase (7.5 ns after an edge) and the power-down
       entered during a read moved from macro_rw to macro_wake, which runs
       at both temperature ends of every corner, so macro_rw has one
       power-down. A new row holds the predecoded lines' move after a reset
       behind the last wordline. bitline_dip runs at every corner and both
       temperature ends.
     - ``macro_rw``, rows rw, retention and reset_row_margin (at least
       100 ps); ``macro_wake``, rows release, wake_ends and wake_reads;
       ``trim``, row bitline_dip (out of reach, ``doc/failures.rst`` 5.4)
   * - L7
     - medium
     - The table was keyed by corner and temperature, and at fast devices,
       1.08 V, -40 C its code gave 90.5 mV.
     - One code a process, the larger of the search's picks at 1.08 V at
       -40 C and 85 C (README section 4). The search starts at the
       table's code, so the split at the table's code is measured at every
       point (``doc/solver.rst`` 2.8).
     - ``trim`` at every corner, both temperature ends and, for tt and
       ff_hot, at 1.08 V: rows trim_table, trim_table_ends,
       trim_table_low_supply and the three trim_table_split rows
   * - L8
     - high
     - The CI run of 080f711 took 358 CPU minutes, so a 2-core machine
       would need about 180 minutes.
     - Not met. The trim search starts at the table's code and leaves a
       code unrun where the run above predicts it 10 mV short of 100 mV:
       26 decks of 75 ns over the 19 points instead of 64
       (``doc/solver.rst`` 2.8), macro_rw lost its second power-down to
       macro_wake, and the two configurations of ``make check`` run side by
       side. macro_rw on gear (the trapezoidal rule stops at its power-down
       entry at fs_hot, 2.6) and the ten points of the wake bench outweigh
       that: the CI run of 031b2cd took 784 CPU minutes in 102 minutes on
       8 cores. With the idle transistors left out of the whole-macro
       decks (``doc/solver.rst`` 2.10), the CI run of 2242de3 took 591.5
       in 81 minutes, still far past the 200 of 2 cores (README section 7).
     - README section 7; ``signoff/pending`` (ci_cpu_time)
