.. ============================================================================
.. failures.rst: design failures met on the way, with cause and fix
.. ============================================================================

Design failures
===============

Each entry gives what failed, its cause and the fix. Entries that are still
open say so, and stand in ``signoff/pending`` where a row is missed. Every
figure below comes from a simulation of the schematic, with the kit's
cparasitic as estimated wire loads. The run is the ``signoff sim`` bench
named in the entry or in its section: bitcell_snm for section 1, trim and
sa_offset for section 2, macro_rw for section 3 unless another bench is
named, for section 4 the bench that failed, and for section 5 the trim bench
(``signoff sim signoff/sram16x16.toml trim --corner C``) at tt, ss_cold and
ff_hot on a trial copy of the change, each at its corner's temperature and at
-40 C and 85 C.

1. Bitcell
----------

1.1 Read SNM below the limit at 0.30 um pull-down
   In ``bitcell_snm`` the read SNM was 142.6 mV at ff_hot and 144.4 mV at fs_hot (85 C), because
   the access device overpowers a 2:1 pull-down with fast NMOS when hot. The
   pull-down was widened to 0.40 um, which gives 161.9 mV at fs_hot, 85 C.
   The 180 mV target would need 0.55 um, which the leakage limit does not
   allow.

1.2 Cell leakage above its budget line
   One cell on its own draws 1.36 nA at ff_hot even at 0.30 um and 1.55 nA
   at 0.40 um,
   against a budget line of 1.3 nA, about half of it through the access
   device into the discharged bitline. This is not fixed in the cell. The
   whole-macro leakage is measured by ``macro_leakage``.

1.3 Both butterfly curves from one sweep
   The first SNM deck kept vdd in a vector of the operating-point plot,
   which the second DC sweep could not see, so it wrote the first curve
   twice. The value is now copied into a control variable.

1.4 SNM of a cell with no gain read as positive
   The first SNM script took the widest gap of each sign anywhere along the
   diagonal. It now splits the butterfly at the metastable point, and a test
   on a butterfly with no gain guards it.

2. Sense path
-------------

2.1 Offset from unequal latch loads
   The output latch's NAND2 and NAND3 inputs loaded the two sense nodes
   unequally and gave 52 mV of offset without mismatch. Two-inverter buffers
   inside the sense amplifier now give both nodes identical loads.

2.2 Sense amplifier offset under mismatch
   With a 1 um by 0.13 um latch pair the offset was 20.6 mV at 1 sigma over
   10 samples at tt, far over the 40 mV limit at 3 sigma. Shifting the gate of
   one device at a time by 20 mV on the nominal column showed why: the
   latch pair's threshold reaches the input doubled, the input pair's at
   unit weight, the hold pair's at about a quarter, and no other device of
   the column moves the decision. The input pair is now 8 um by 0.26 um in
   sixteen fingers and the latch pair 8 um by 0.4 um in eight, with a 2 um
   tail, which gave 7.7 mV at 1 sigma and 25.1 mV for the mean and 3 sigma
   over 20 samples (``signoff sim ... sa_offset --corner tt --samples 20``).

2.3 Sense enable late on the fastest code
   The first sense delay fires about 0.2 ns after the wordline rises even at
   code 0, so the split at code 0 is 270 mV at tt (245 mV at 85 C) and the
   search picks code 0 at every temperature of the typical corner. Access is
   1.74 ns at tt on the schematic, so this costs time but no row.

3. Power control
----------------

3.1 Delay chains far too slow
   In the first cut each always-on delay stage took 1.4 ns, because of its
   1 um long PMOS and a 1 um square MOS load, so rst_data_n lagged by 5.5 ns
   and release came 10 ns after wake. The loads were cut to 0.5 by 0.5 um and
   0.4 by 0.4 um with chains of six, four and four stages.

3.2 Entry contention on dout
   A series hold PMOS in the output NOR put 17 times 3 um of gate on the hold
   line, which then rose slowly and let dout fight its hold for 0.45 ns. The
   hold is now inverted locally and gates a first-stage NAND, which gives
   0.14 ns at tt and 0.20 ns at ss_cold.

3.3 Clamps released late
   The stacked 0.3 um pull-down of clamp_on had to discharge 16 clamp gates
   of 3 um, so the clamps let go 7.8 ns after wake at ss_cold. A stack of two
   2 um devices and a stronger release gate give 5.5 ns.

3.4 Release near its limit at ss, 85 C
   The long-gate PMOS delay stages slow most with slow devices when hot, so
   release reached 7.4 ns at the ss, 1.08 V, 85 C crossing. Lighter loads and
   wider release gates give 6.9 ns, which leaves little margin there.

3.5 Data reset released after the core reset
   core_reset reached the data-reset NAND through a 0.15 um stack, so
   rst_data_n rose 0.75 ns after rst_core_n at ss_cold. A 0.6 um stack and a
   stronger NAND pull-up give 0.52 ns.

3.6 Clamp gate current over its budget line
   Holding a wordline below 0.1 V against its powering-up driver at ff_hot
   needs a 3 um clamp, and the 16 clamps draw 16.6 nA of gate current in
   power-down against a budget line of about 5 nA. This is open, and counted
   in the whole-macro leakage.

3.7 Periphery and controller rails droop below 95% in accesses
   In ``macro_rw`` at tt the periphery rail falls to 91.9% of vdd about
   2 ns into a read, as the sixteen sense amplifiers fire and dout switches,
   and the controller rail to 92.1% as the input flip-flops take a write.
   The dip recovers with a time constant of about 1 ns through the header.
   Four changes were run on the first 62 ns of the active-power sequence at
   tt (read dip of vvp, then of vvc; 92.7% and 94.4% as built):

   * twice the decoupling (14 and 6 units): 95.1% and 96.4%
   * three times the decoupling (21 and 9 units): 96.2% and 97.3%
   * twice the header width: 94.6% and 95.2%
   * three times the decoupling and a fourth periphery header: 96.5% and
     97.4% at tt, 96.0% and 97.1% at ff_hot, 97.0% and 97.6% at ss_cold

   More decoupling slows the rails after wake. In a run with a 400 ns
   power-down and three times the decoupling, release moved from 3.98 ns
   to 5.12 ns after wake at tt and vvp reached 95% only 7.5 ns after wake, past release, while the release
   row allows 7 ns at every corner. Each header unit adds tens of nA of
   off current in power-down (an estimate from the single-device off
   currents of the design notes, not simulated), where the leakage is already 411 nA at ff_hot
   against 500 nA. The cure lies in the charge that each sense amplifier
   switches (its latch and inner nodes, about 60 fF a side), so the rows
   vvp_droop and vvc_droop stay open with their figures.

   With the read wordline closed once sae has fired (5.1), 12 decoupling
   units on vvp and 5 on vvc, ``macro_rw`` gives 93.1% and 94.0% at ff_hot
   and 93.8% and 94.5% at tt. The remaining vvp dip comes about 1.8 ns into a
   read, as the sense amplifiers fire and 16 outputs drive their loads, and
   the vvc dips come at the clock edges. Release already reaches 6.75 ns at
   ss_cold, so more decoupling was not added.

   A run of the first 260 ns of ``macro_rw`` at ff_hot (schematic column, run
   with ngspice by hand) with a 0 V source in
   the vvp feed of each block (trapezoidal rule, 5 headers and 12 units)
   showed where the charge goes in a read: from 0.9 ns to 1.5 ns after the
   edge, as sae fires, the 16 columns draw 1.0 pC (about 62 fC each), the
   outputs 0.14 pC to 0.19 pC, the sense-enable delay 0.15 pC and the
   strobes 0.08 pC; the columns draw another 0.8 pC in the precharge of the
   low phase. With a header time constant near 1 ns that is a dip of about
   Q/C. Each header unit costs 9.4 nA off at ff_hot and has 300 ohm on at
   fs_hot (single-device runs of 20 um, L 0.3 um); a longer L gives the
   same product of the two (0.47, 0.35, 0.29, 0.25 nA a um and 6.0, 7.7,
   9.5, 11.3 kohm um for L 0.3, 0.4, 0.5, 0.6 um), so the trade is width
   for leakage. The fix is 20 decoupling units on vvp and 8 on vvc with 7
   and 3 header units: the 260 ns cut (schematic column, by hand) gives 96.0% and 96.1% at ff_hot,
   96.5% and 96.4% at fs_hot and 96.9% and 96.5% at sf_cold, vvp reaches
   95% 5.2 ns (ss_cold) and 5.8 ns (fs_hot) after wake, before release, and
   macro_leakage gives 464.3 nA at ff_hot (445.4 nA with 5 and 3 headers,
   413 nA with 3 and 2). The discharge NMOS were doubled (0.6 um on vvp,
   0.3 um on vvc) for the larger rails. With 20 and 8 units but 5 and 3
   headers, vvp reached 95% only 7.0 ns after wake at fs_hot, at the first
   access, which is why the headers grew too. The whole ``macro_rw`` on the
   extracted column (CI run of 7dbb618) gives 95.3% and 96.0% at ff_hot, the
   worst corner, and 462.8 nA of leakage.

4. Benches
----------

4.1 Every cell metastable at the start of a whole-macro run
   The first whole-macro deck set the cells with ``.nodeset``, which ngspice
   dropped in gmin stepping, so every cell sat at its metastable point and the
   operating point drew 1.15 mA. The decks now set the cell nodes with
   ``.ic`` and start from them (see 4.7).

4.2 Time step too small with a looser tolerance
   A whole-macro run with reltol = 1e-3 stopped at 25 ns with 'timestep too
   small' on vdd. The benches keep gear integration with reltol = 1e-4, and
   set a maximum step of 1 ns so that the stopped-clock power-down costs few
   points.

4.3 Subcircuits included twice
   The first trim deck included the row set and its leaf netlists on their
   own as well, and ngspice warned of each redefinition. The trim and offset
   benches now read the includes of each project netlist before adding it.

4.4 Offset deck with an expression in a control measure
   The offset deck measured the bitline difference with ``par()`` inside the
   control section, which ngspice rejects there, so every decision failed.
   The difference is now a vector made by ``let`` and measured as such.

4.5 Supply currents not saved
   The power and leakage decks saved only node voltages, so their scripts
   found no supply current and stopped with an error. Both decks now save
   the currents of the two supply sources.

4.6 Cell states held at 1.2 V at every corner
   The ``.ic`` lines of the whole-macro decks held each cell node at 1.2 V
   whatever the corner's supply. At 1.08 V the held nodes drove 1.16 mA back
   into the supply through the cell pull-ups during the operating point. The
   lines now give ``{vdd}``.

4.7 No operating point at ss, -40 C
   The trim deck found no operating point at ss, -40 C (gmin and source
   stepping both failed), and at ss, 85 C its transient stopped at 7.9 ns
   with 'timestep too small' on vdd. The whole macro spent over ten minutes
   in gmin stepping at ss_cold, ff_hot and sf_cold without an answer. Runs of
   the trim deck at ss, -40 C with one change each showed that a supply ramp,
   a node shunt or a looser tolerance on its own does not cure both faults,
   while a start with ``uic`` from held cell states and a 1 Tohm shunt on
   every node (``rshunt``) does. Both the whole-macro and the trim decks now
   start that way, and the shunt draws at most 1.3 pA a node.

4.8 Power bench wrote every word to address 0
   The active-power plan wrote each of its eight words with an address list
   that started again at 0, so the reads of addresses 1 to 7 found the
   initial checkerboard and the bench counted 56 bit errors at tt. Writes now
   take the address they go to, and a test replays each plan on an ideal
   memory.

4.9 Leakage record one rounding short
   ngspice writes the last point of the leakage run as 4.0e-06 s, a little
   below 4000 times 1e-9 in floating point, so the leakage script found the
   record short and gave no figure. Averages now accept a record that ends
   within 1 ps of the window.

4.10 Held levels read as a wrong unit
   The first CI run judged ready_held and dout_held as failed: the highest
   ready and dout levels in power-down, 0.14 mV and 0.79 mV at ff_hot
   against 100 mV, looked to signoff like figures printed without their
   prefix. The macro_rw bench now lists both as printed in mV.

4.11 Looser tolerance stalls at the cold corners
   ``macro_rw`` with gear integration at ``reltol = 1e-3`` and KLU stopped
   with 'timestep too small' on vdd at 2.29 ns at ss_cold and at 1.97 ns at
   sf_cold, while the run settles from its held cell states. The benches keep
   ``reltol = 1e-4`` and add KLU (``doc/solver.rst``).

4.12 Offset decisions read before the drawn sense amplifier had decided
   ``sa_offset`` read dq 1.4 ns after sae. On the extracted column, whose
   sense nodes carry about 15 fF of wiring, an input within about a millivolt
   of the trip point was still deciding then (dq at 0.865 V for 1.76 mV), so
   14 of 50 mismatch samples gave no value. The bench now reads dq 3 ns after
   sae, the time that a read leaves the sense amplifier before its reset at
   the falling clock edge.

4.13 Cell states not set on the extracted column
   The first trim runs on the extracted column stopped at the deck's first
   ``.ic`` line with '.ic syntax error': signoff's extraction is flat and
   names the node q of cell xcell0 as xcell0_q, while the decks wrote
   xcell0.q. ``ngspice_run.cell_joiner`` now reads the column netlist and
   gives the decks '.' or '_'; ``tests/test_trim_offset.py`` holds a
   schematic, an extracted and a garbled case.

5. Read path repairs
--------------------

5.1 Every read swung the bitlines fully
   The wordline stayed open for the whole high phase, so the cell ran the low
   bitline down to 0 V, and the sense amplifier's tail pulled the high bitline
   down by about 0.5 V while the cell was still open. The restore of 16
   bitlines on every read and the sense amplifiers' own charge pulled vvp to
   90.7% of vdd at ff_hot. The read wordline now closes once sae has fired:
   sae sets a flag in ``sram_strobes`` that holds until the row enable falls,
   and the row enable is the NAND of the delayed row enable and the inverted
   flag. Writes never raise sae, so a write's wordline stays on for the whole
   high phase.

5.2 Sense amplifier input pair larger than its offset needs
   The 8 um by 0.26 um input pair put about 17 fF of gate on each bitline.
   ``signoff sim ... sa_offset --corner tt --samples 20`` on three trial sizes
   gave: input pair 4 um in eight fingers, 8.95 mV at 1 sigma (-29.0 mV to
   24.7 mV for the mean and 3 sigma); input pair 2 um in four fingers,
   10.5 mV; input 4 um with the latch pair halved to 4 um by 0.4 um and the
   hold pair to 1 um, 11.6 mV (-37.3 mV). The first cut gave 9.2 mV, so the
   latch pair, not the input pair, sets the offset. The input pair is now
   4 um by 0.26 um in eight fingers and the latch pair stays 8 um by 0.4 um.

5.3 Sense enable fired far past the split it needs
   With the smaller input pair a bitline carries about 12 fF and the cell
   moves it at roughly 5 V/ns, so the first cut's code 0 gave 580 mV to
   685 mV of split at tt. A first repair launched the sense enable through a
   weak inverter whose output took one to three switched MOS load units
   (0.5 um by 0.5 um each): it placed code 0 at 88 mV (tt), 65 mV (ss_cold)
   and 138 mV (ff_hot), about 50 mV a code, but it was no tapped inverter
   chain, which the specification asks for, so it was replaced by a chain of
   inverter pairs with taps after 0, 2, 4 and 6 stages. Behind a two-level
   transmission-gate mux, code 0 still gave 157 mV to 264 mV, so the mux is
   now one level of four transmission gates with decoded selects, and the
   output buffer and driver are wider. Code 0 now gives 0.9 mV to 4.3 mV,
   code 1 gives 83.5 mV to 132 mV and code 2 gives 286 mV to 404 mV over
   the corners and temperature ends, so the search picks code 1, or code 2 at
   85 C at tt, ss_cold and sf_cold. A tap step is one inverter pair, about
   60 ps at tt and 250 mV of split at this bitline slope, which is as fine as
   a tap of the chain can be.

5.4 High bitline dips while the read wordline is open
   The sense amplifier's tail pulls its input pair's sources down by about
   0.7 V as sae rises, and their gate capacitance couples the floating
   bitlines down with them. Three repairs were run on the trim bench:

   * wordline closed by sae (5.1): the high bitline fell 574 mV to 593 mV
     at tt, 460 mV to 491 mV at ss_cold and 663 mV to 669 mV at ff_hot while
     the wordline was still above 10% of vdd, because the close takes about
     four gate delays after sae;
   * wordline closed by the trimmed edge and sae held off by six inverters
     behind it: the dip was 370 mV to 505 mV, and the wordline pulse could not
     be made short enough to trim, since code 0 already gave 636 mV to 798 mV
     of split;
   * PMOS isolation between each bitline and its input gate, off as sae
     rises, with the tail turned on two inverters later: the high bitline no
     longer fell (it rose by 49 mV to 61 mV), but the sense amplifier stopped
     resolving small inputs, as its floating input gates follow the falling
     sources. ``sa_offset`` at tt left dq between the levels 1.4 ns after sae
     in 15 of 20 samples. With the tail on sae itself, 12 of 20 failed.

   The first is kept. The dip stays above its 100 mV row
   (``bitline_dip``), which is pending with these records. The cell held its
   word in every read of these runs and of ``macro_rw``.

   What the dip costs the open cell was measured with ``bitcell_dip``, the
   read butterfly of the schematic bitcell with the bitline on the high
   node's side held below vdd (``signoff sim signoff/sram16x16.toml
   bitcell_dip --corner C --at temp=T --at dip=D``, the other bitline at vdd,
   a static and pessimistic view). Held 325 mV low, the largest dip
   measured, the read SNM falls by at most 0.44 mV at the five corners at
   both temperature ends (161.91 mV to 161.47 mV at fs_hot, 85 C), and the
   least of 100 fixed-seed samples by 0.26 mV (105.56 mV to 105.30 mV at
   fs_hot, 85 C; 165.40 mV unchanged at tt). The margin starts to fall only
   past 400 mV (149.2 mV at 450 mV and 124.9 mV at 500 mV at fs_hot, 85 C).
   With dip 0 the deck gives the bitcell_snm figure exactly. In the trim
   deck at fs_hot, 85 C (netlists of 5bec88a) the open cell's high node
   stayed at 1.072 V or above while the wordline was fully open and fell
   to 1.050 V for about 0.4 ns as the wordline closed, and its low node
   peaked at 106 mV. The row stays unmet with these records
   (``out_of_reach`` in ``signoff/sram16x16.toml``).

5.5 Precharge margin measured after the falling edge only
   The wordline-to-precharge figure looked for the wordline's fall after the
   falling clock edge, but a read wordline now closes once sae has fired, well
   before it. The first CI run with the self-timed wordline therefore found no
   fall in the first read and gave no macro_rw figure at any corner. The
   wordline is now timed over the whole cycle, and a test holds a read
   wordline that closes 2 ns into the cycle.

5.6 Release late at slow devices and 85 C
   ``signoff sim ... macro_rw --corner ss_cold --at temp=85`` (a crossing of
   the ranges, outside CI) released clamp_on at 7.31 ns, rst_data_n at
   7.39 ns, hold at 7.42 ns and rst_core_n at 7.94 ns after wake. The write at
   the edge 7 ns after wake was therefore ignored, and word 3 read back its
   old value (16 retention errors). The read and write of the checkerboard had
   no error there. rst_core_n lags rst_data_n by about 0.5 ns through its
   2 um by 0.3 um pull-up, and the release delay itself is what the vvp ramp
   needs at this crossing.

   Fix: the path after the release delay was widened where its devices are
   off in power-down only behind a stack or with a long gate (the three
   release_n pull-downs 1.2 um, the release inverter's pull-up 4 um by
   0.3 um, the clamp and hold pull-downs 3 um and 1.5 um, the core_reset
   pull-downs 1.2 um, the rst_data_n and rst_core_n pull-ups 4 um by 0.3 um,
   the core_n pair 1.2 um), the two rising stages of the release delay have
   0.6 um pull-ups instead of 1.0 um, and the larger headers of 3.7 bring the
   rails up sooner. Release after a 1 us power-down in a short deck
   (trapezoidal rule, schematic column, run with ngspice by hand) moved from 6.83 ns to 6.11 ns at ss_cold and to
   5.90 ns at fs_hot, with vvp at 95% before it at both.

5.7 Trim table first measured without the bitline wire loads
   Drawing the column removed its two estimated bitline wire loads from
   ``spice/sram_column.spice``, so the first trim table was measured with
   bitlines about 4 fF light and gave code 1 at every corner (130 mV to
   199 mV). With the loads back, code 1 gave 83.5 mV to 98.6 mV at 85 C at tt,
   ss_cold and sf_cold, where the search now picks code 2. The table was
   measured again with the loads.

5.8 Wire loads in the drawn column's schematic
   With the estimated bitline loads back inside ``sram_column``, signoff's
   LVS of the drawn column refused the schematic, as it holds elements that
   can't be drawn. The loads now sit at the level above the column (the top
   netlist and the trim deck), so the column's schematic matches its layout
   and the macro's benches keep the estimate.

5.9 Split read a few mV high at the default tolerance
   The trim deck of tt at 85 C (schematic column with its wire estimates,
   run with ngspice by hand) gave a split of 98.5 mV at code 1 with gear at
   ``reltol = 1e-4``, 105.9 mV with the trapezoidal rule at the same
   tolerance, and 94.5 mV and 94.4 mV with either at ``1e-5``
   (``doc/solver.rst`` 2.2). The split is taken on a bitline slope of about
   1 mV a ps, so a few ps of error in the sense-enable delay show. The trim
   deck now runs at ``reltol = 1e-5``, and the trim table was measured again
   with it and with the extracted column.

5.10 Offset decisions stepped at 5 ps throughout
   Each offset decision ran ``tran 5p 6.1n`` with no largest step, so
   ngspice never took a step over 5 ps. A largest step of 50 ps gives the
   same offsets on three samples of the extracted column (``signoff sim``)
   in 43% of the CPU time
   (``doc/solver.rst`` 2.3).


5.11 Bitline wire estimate a fifth of the drawn bitline
   The schematic benches put 4 fF of wire on each bitline. The extracted
   column gives 23.1 fF on bl and 23.1 fF on blb (12.4 fF of it to the vss
   shields beside the Metal2 bitlines and 4.8 fF to vdd), so the bitline
   moves about 2.6 times slower at the start of a read (100 mV in the first
   100 ps after the wordline at tt, against 290 mV). With the macro's
   benches on the extracted column, the split at code 1 fell from 105.6 mV
   to 30.2 mV at tt and the trim search moved to code 2. The trim deck's 15
   load columns (cells, precharge, write drivers and sense amplifiers of the
   schematic) then still lacked the drawn wiring on the lines that they
   share with the measured column, 105 fF on sae and 18 fF on the far
   wordline among them; with that wiring added (first typed in as figures,
   now read from the column netlist that the bench is given,
   ``column_wiring`` in ``benches/trim.py``) the wordline rises later and the search picks
   code 3 at every corner but ff_hot, which keeps code 2 (``README.md``
   section 4). Access at the trimmed code rose by about 0.3 ns at tt and
   0.5 ns at ss_cold, which takes the wake figure at ss_cold to within
   0.1 ns of its 20 ns. t_wake was therefore cut from 7 ns to 6.75 ns, which
   the release repair of 5.6 allows (release within 6.25 ns, 0.5 ns ahead of
   it; 6.16 ns at ss_cold in the CI run of 891bcb0). Code 2 clears 100 mV by
   0.5 mV at ff_hot, 85 C, and code 3 by 6.8 mV at ss_cold, 85 C.

5.12 Precharge on before the drawn wordline was off
   The first CI run with the macro's benches on the extracted column (commit
   891bcb0) gave precharge_after_wordline of -67.7 ps at ss_cold, -46.9 ps
   at sf_cold and 14.3 ps at tt, against at least 20 ps: each wordline now
   carries 19 fF of drawn wiring across the 16 columns (1.2 fF a column)
   besides the 6 fF estimate of ``spice/sram_rows.spice``, so a write's
   wordline falls later while the precharge still turns on six stages after
   the row enable. Two more stages in the late chain of ``sram_strobes``
   (eight, 0.3 um by 0.26 um NMOS) moved it to 95.2 ps at ss_cold and
   92.9 ps at sf_cold in the first 260 ns of ``macro_rw`` on the extracted
   column (trapezoidal rule, run with ngspice by hand), with no read error.
   The 6 fF estimate now counts the in-array wiring a second time and is
   kept as a margin for the wire from the drivers to the array.

5.13 Split below 100 mV on a repeated read at ff_hot
   The trim deck read each word once, right after writing it, and picked
   code 2 at ff_hot with 100.5 mV (CI run of 7dbb618). A deck run by hand at
   ff_hot (trapezoidal rule at ``reltol = 1e-5``, extracted column) that
   reads each word a second time gave 97.3 mV at code 2 for the second read
   of a 0, against 100.9 mV for the first: a user who reads one address
   twice at ff_hot would sense 2.7 mV under the specification's 100 mV. The
   read after a read of the same word opens the wordline about 1 ps later
   than the read after a write (``doc/solver.rst`` 2.4).

   Fix: the trim deck reads each word twice at every code and judges the
   least split of the four reads, so the search now picks code 3 at ff_hot
   and 85 C (159.8 mV) and keeps code 2 at -40 C (102.3 mV), in the CI run of
   080f711; ``benches/trim_codes.csv`` and the whole-macro benches at ff_hot
   follow it (``macro_rw`` at ff_hot, code 3: 0 errors, vvp 95.4%).

5.14 Trim code of the table short at fast devices, 1.08 V, -40 C
   At the crossing of fast devices, 1.08 V and -40 C (``signoff sim ... trim
   --corner ff_hot --at vdd=1.08``, extracted column, netlists of 080f711)
   the search picks code 3 (153.4 mV), while the table gives code 2 for
   ff_hot at -40 C, which there gives 90.5 mV. The table is keyed by corner
   and temperature, and the corner ff_hot holds 1.32 V only, so a fast chip
   at low supply falls between its entries.

   Fix: the table gives one code a process, the larger of the search's
   picks at 1.08 V at -40 C and 85 C, and every point of the trim bench,
   ff_hot and tt at 1.08 V among them, judges that the table's code is not
   below the pick and reaches 100 mV (6.2, rows trim_table_low_supply and
   trim_table_split_low_supply).

5.15 Release past t_wake at slow devices, 85 C
   ``macro_rw`` at slow devices, 1.08 V, 85 C (a crossing, extracted column,
   netlists of 080f711) released 7.03 ns after wake, past the 6.75 ns of
   t_wake, so the write at the first edge that the rule allows was ignored
   whole (word 3 read back its old value, 16 bit errors) and wake took
   20.10 ns. The release of 5.6 was sped up for the corners; at 85 C the
   headers drive the rails up more slowly and rst_core_n rises 0.44 ns after
   rst_data_n.

   Fix: 6.6. ``macro_wake`` runs at both temperature ends of every
   corner, ss_cold at 85 C among them.


6. Range repairs
----------------

The entries below come from the trim bench (``signoff sim
signoff/sram16x16.toml trim --corner C --at vdd=V --at temp=T``) on the
extracted column, at the points named, with the netlists of the commit
named in each.

6.1 Drawn wiring held at its typical value at every corner
   The benches scaled every wire estimate (the kit's cparasitic) and the
   load columns' copied wiring with the corner's capacitor scale, 1.1 at
   ss_cold, but included signoff's extraction of the drawn column as it
   comes, at one value for every corner. About 23 fF of each bitline's
   35 fF is drawn wiring. Scaled alike, the split of the longest code at
   slow devices, 1.08 V, 85 C falls from 106.1 mV to 98.4 mV, below the
   specification's 100 mV, with no longer code to take.

   Fix: every bench that includes the column (``trim``, ``macro_rw``,
   ``macro_wake``, ``macro_power``, ``macro_leakage``, ``sa_offset``)
   includes a copy whose capacitors are multiplied by the kit's own
   parameter cap_cpara (``scaled_netlist`` in ``benches/ngspice_run.py``),
   so the drawn and the estimated wiring follow the same corner.

6.2 Trim range short of the slow corner
   With the drawn wiring scaled (6.1) the last code (six stages) was short
   at slow devices, 1.08 V, 85 C. The taps now follow 2, 4, 6 and 8
   inverters of the same chain; the tap after none gave a split of
   -4.9 mV to -0.5 mV at every corner (CI run of 080f711) and served no
   part. At ss_cold, 85 C
   (commit 7192718, old precharge routing) code 3 gives 166.0 mV, 66 mV
   past the specification, and code 2 111.4 mV; each tap node now drives
   the next stage as well as its pass gate, so a step is slower than
   before. Access at ss_cold, 85 C grew from 3.19 ns to 3.25 ns at code 2
   and to 3.31 ns at code 3, which would take the wake figure there past
   20 ns (see 6.3).

6.3 Access time spent in the row-enable delay
   The row enable was delayed by six stages of long-gate inverters past the
   registered address, and the row-enable margin was 418.8 ps at ff_hot
   against the 100 ps of its row (CI run of 080f711). The sense delay is
   launched from the same node, so the split does not depend on that
   delay, while the access time and the wake figure (t_wake, one period
   and the access) do. Four stages are kept: access at ss_cold, 85 C fell
   from 3.31 ns to 3.13 ns at code 3 with the same split (166.2 mV against
   166.0 mV).

6.4 din_q reloaded on reads
   The data register loaded din at every edge, reads included, and the
   write driver's data gates couple 0.36 fF into each bitline (bl to d_n,
   blb to d in the extracted column). A read of 0 while din fell from 1 to
   0 lost 1.3 mV to 2.0 mV at tt. The trim bench read only after a write of
   the same word, with din moving the helpful way, so it never saw this.

   Fix: din_q is clocked by the write gate's clock, so it loads only on a
   write and d and d_n hold still during every read. A load enable was
   tried first: 16 multiplexers on vvc followed din at every falling edge,
   and ``macro_rw`` at ff_hot (commit 7192718, extracted column) gave
   vvc_droop 93.8% where din fell from 0xFFFF to 0x0000 after the write of
   word 2, against 95% (96.0% in the CI run of 080f711). The trim bench now reads each word after a
   write of the inverse word to row 1 and with din changing to the word
   read in the setup of the read, and then reads it again; the split is
   the least of the four reads of a code.

6.5 Precharge coupled to one bitline
   The drawn column coupled pre_n 0.214 fF to bl and 0.034 fF to blb,
   because the pre_n spine, gate via and Metal2 landing were drawn only
   beside bl. The release of precharge kicked bl up, and every read of 0
   lost about 11 mV against a read of 1 (trim, tt, code 3: 149.4 mV
   against 138.5 mV). A first mirrored landing beside blb, level with the
   equaliser's bl contact row, sat between two blb contact rows and
   coupled 15% more to blb (0.269 fF against 0.229 fF).

   Fix: a second spine, gate via and landing at x = +0.76 um, with the blb
   via between the two precharge fingers, so each via faces one contact row
   of its own bitline. The couplings are 0.217 fF and 0.230 fF, and the
   code 3 splits at tt 143.2 mV reading 1 and 144.2 mV reading 0
   (``signoff run signoff/sram_column.toml``: DRC clean, LVS match, area
   unchanged at 466.4 um2). The row read_asymmetry now holds the difference
   within 2 mV at tt.

6.6 Release past t_wake at slow devices, 85 C
   At slow devices, 1.08 V, 85 C (``macro_wake``, extracted column, the
   sequencer of 5bec88a) release came 7.02 ns after wake and the write at
   the edge t_wake allows was lost (5.15). The release path was shortened:
   the header starts to turn on within 0.3 ns of wake and hdr_n falls in
   about 0.5 ns (awake_up 1.0 um, header_on 4 um), the rail sensors and the
   rails_up gate are wider, the release delay's rising stages have 0.4 um
   pull-ups, and the release_n, run, core_reset and core_n devices are
   wider. Release at slow devices, 1.08 V, 85 C is 5.45 ns (5.48 ns at the
   worst lead of the sweep in ``doc/crossings.rst``), t_wake is 6.25 ns and
   the release row's limit 5.75 ns. Power-down leakage at ff_hot rose from
   462.8 nA to 467.7 nA (``macro_leakage``).

6.7 Wake bench stopped on a lost write
   The first ``macro_wake`` run at slow devices, 1.08 V, 85 C, on the old
   sequencer, lost the write at t_wake. The read-back then left dout at
   0xAAAA, and the next read returned 0xAAAA as well, so wake_ns found no
   rising bit to time and the bench gave no figures. The read after the
   read-back is now of a word that holds the written word, so it moves dout
   even where the write is lost.

6.8 Entry delay on the wake path
   Once the header turned on sooner, a small deck of the sequencer, headers
   and lumped rail loads (ss, 1.08 V, 85 C, run with ngspice by hand)
   released 0.4 ns after wake_late rather than after rails_late: wake_late
   rose 4.8 ns after wake, through three rising stages with 0.15 um by 1 um
   pull-ups. Those three stages now have 0.3 um by 0.3 um pull-ups, so
   wake_late rises 1.4 ns after wake, and the entry delay, set by the other
   three stages, stays 2.66 ns at ff, 1.32 V, 85 C.

6.9 Power-down entry stopped the trapezoidal rule at fs_hot
   In the CI run of 15ef5de ``macro_rw`` at fs_hot stopped with 'timestep
   too small' on vdd at 544.8 ns, 2.8 ns after wake fell for its power-down,
   as the header turned off and the rail discharge turned on; the other
   corners ran (tt and ff_hot with 0 errors). ``macro_rw`` had run the
   trapezoidal rule since 891bcb0, and gear at ``reltol = 1e-4``, the
   header's method, had run it at every corner before then. It runs gear
   again. In the CI run of 031b2cd gear ran ``macro_rw`` through the entry
   at every corner with 0 errors; the trapezoidal rule, tried once more on
   that deck, stopped at fs_hot at the same time (``doc/solver.rst`` 2.6).

6.10 A short reset left a runt on the data reset at ss_cold
   In the CI run of 15ef5de ``macro_rw`` at ss_cold gave no figures: the
   new reset margin found no predecoded line moving after the reset that
   falls 1 ns into the write of word 7. rst_n was low for 3 ns, within the
   2 ns of the pin rule then, but rst_data_n, whose fall comes after the
   data delay of ``sram_power_ctrl``, reached only 0.28 V before rst_n rose
   again, and the address register kept word 7 (a runt on an asynchronous
   reset, which can leave a register undefined). With rst_n low for 7 ns,
   the deck of that run re-run to 125 ns by hand (ngspice, gear) took
   rst_data_n to 0 V, cleared the address, and gave a reset margin of
   871 ps. The shortest rst_n pulse of the pin rules is now 7 ns, and the
   bench's resets last 7 ns; in the CI run of 031b2cd the reset margin was
   871.2 ps at ss_cold and at least 571.5 ps at every corner.

6.11 CI ran past its 7200 s
   The landing CI of 1d16612 was stopped at 7200 s inside ``signoff run``.
   Its CPU time, about 1000 minutes by the CI run of 15ef5de, came from
   macro_rw on gear (five runs of 80 to 90 CPU minutes), the ten points of
   macro_wake and three or four 75 ns trim decks at each of 19 points. The
   trim search now starts at the table's code and leaves codes unrun that
   its runs predict short (``doc/solver.rst`` 2.8), 26 decks instead of 64,
   and the two configurations of ``make check`` run side by side: the CI run
   of 031b2cd took 784 CPU minutes in 102 minutes on 8 cores. That is still
   past the 200 CPU minutes for a 2-core machine (``signoff/pending``,
   ci_cpu_time).

6.12 The trapezoidal rule stopped macro_rw at fs_hot again
   Tried once more to save CPU time, on the deck of 1d16612, the trapezoidal
   rule stopped at fs_hot at 544.8 ns with 'timestep too small' on vdd, as
   in 6.9: the vdd node, fed through the bench's 1 ohm, has little
   capacitance, and the rule does not damp its ringing when the headers turn
   off. macro_rw stays on gear, which ran it through at every corner in the
   CI run of 031b2cd.


7. Model, controller and flow
-----------------------------

Sections 7.1 to 7.3 are from the timed model and its bench, 7.4 to 7.6 from
the controller's bench, 7.7 to 7.9 from the stock flow (figures from static
timing, not simulation) and 7.10 to 7.11 from the drawn leaf schematics.

7.1 Leakage of a lone cell on its metastable point
   The model bench's first leakage deck solved the operating point of one
   bitcell with a ``.nodeset`` on its nodes and read 4.5 uA at tt, the
   current of both inverters at their switching point: the gmin stepping
   that ngspice used dropped the nodeset. The deck now starts the cell from
   a stored 1 by ``.ic`` and averages the currents over the last 10 ns of a
   60 ns transient (0.028 nA a cell at tt, 1.55 nA at ff_hot).

7.2 Column read faster than the read path
   The first column deck drove the far wordline and sae from kit buffers.
   The wordline then rose in under 0.1 ns, against about 0.3 ns from its
   driver with 16 cells and the wire, and the column gave 431 mV of split at
   tt where the read path gives 160 mV. The column deck now drives the
   decoder with its drivers and the sense-enable delay from the strobes, as
   the controller does, so each block sees its real driver: 158.7 mV.

7.3 Split not proportional to the development time
   The split grows faster than the time from the wordline's 50% to sae,
   because the wordline is still rising while the bitline develops (at tt
   the split at code 1's sae time, 0.10 ns, is about 80 mV, where a straight
   line through code 2's point gives 97 mV). The model's split rate is
   therefore taken at the table's code, where it holds, and its split at the
   other codes is not used (the trim bench's measured and predicted splits
   stand for them).

7.4 Model figures never computed
   The model's access_ns was set in ``always @(trim)``, which never ran
   because trim kept its initial value, so the bench waited a negative
   delay. It is now computed in ``always_comb``.

7.5 dout unknown after power-up in the model
   The output latch's clear on ``always @(rst_core_n)`` missed that signal's
   first value at time 0. It is now a level-sensitive wait.

7.6 Controller bench blind spots
   A strobe without its reset qualifier, or din_q without its reset, fails
   only the reset test (5 and 129 unknown outputs), not the self-checking
   bench. addr_q reset by rst_core_n instead of rst_data_n (the R1 hazard)
   fails neither, because the model has no R1 window; the transistor row
   reset_row_margin covers that hazard.

7.7 Setup missed behind the clock tree's latency balancing
   The first flow run ended at -0.40 ns of setup slack on rd_go at the slow
   corner: the clock-tree tool put four delay buffers ahead of the access
   flop's clock to balance it with the flops behind the write gate. The
   flow now builds the tree with ``-no_insertion_delay`` and
   ``-dont_use_dummy_load``, since no register path runs between the two
   trees: +0.183 ns.

7.8 Flow check crashed in the fanout count
   ``sta::max_fanout_violation_count``, called before any
   ``report_check_types``, crashed openroad. The check now reports the
   check types first.

7.9 Flow slack printed as zero
   ``sta::worst_slack_cmd`` returns seconds, and a fixed format printed
   0.0000 at both corners, which would have met a row at least 0 with no
   real figure. The slack is now printed with ``sta::format_time``.

7.10 Sub-leaf symbols not found
   The first drawn predecoder listed its NAND2 instances as missing and
   xschem exited 10, because the kit's xschemrc does not search the
   project's ``xschem/`` folder. The Makefile's xschem call now appends it
   to XSCHEM_LIBRARY_PATH.

7.11 Unnamed net in the drawn output driver
   The first drawing of ``sram_dout`` left the NAND output unlabelled, so
   xschem named it net1 instead of dq_n. The netlist still matched, but the
   net-name comparison caught it; the wire carries its label now.

7.12 The trapezoidal rule stopped the wake bench at fs_hot, -40 C
   In the CI run of ba4300e, the first on the drawn leaf schematics, the
   wake bench stopped at fs_hot, -40 C with 'timestep too small' on vdd at
   1.134 us, its second power-down entry, as macro_rw had at fs_hot
   (6.9, 6.12). The drawn leaves give the same devices and connections in
   another order, which was enough to move the solver onto the stall; the
   other nine points ran and met their rows. The wake bench now runs gear
   (``doc/solver.rst`` 2.7). That CI run ended SIGNOFF FAIL for this reason
   alone, and CI has not been run whole since the change.

7.13 Controller rail droop under the flow's clock tree
   The macro was run with the flow's routed netlist of the controller in
   place of Yosys's (``signoff sim signoff/sram16x16.toml macro_rw --corner
   ff_hot`` outside CI, idle transistors left out). Every read was right, but
   the controller rail fell to 94.89% of vdd, under the 95% of vvc_droop,
   where Yosys's netlist gives 95.627% on the same deck. The eight
   sg13g2_buf_4 of the clock tree and the four reset buffers sit on vvc and
   switch at every clock edge. The reset row margin fell from 571.5 ps to
   314.2 ps and held. A clock tree of sg13g2_buf_2 (``-buf_list
   sg13g2_buf_2`` in CTS_ARGS, tried in a copy of the project) gave 95.19%
   at ff_hot with every read right, wake 19.339 ns at ss_cold, and the
   flow's rows met (slack 0.194 ns and 0.235 ns). That fix has not been
   through a whole CI run, so the macro's benches stay on Yosys's netlist.
