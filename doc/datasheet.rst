.. ============================================================================
.. datasheet.rst: datasheet of the sram16x16 retention SRAM macro
.. ============================================================================

sram16x16 retention SRAM, 16 words of 16 bits
=============================================

sram16x16 is a single-port 6T SRAM hard macro for IHP SG13G2 that holds 16
words of 16 bits and keeps them in power-down. It is the retention memory of
a microcontroller. Unless a figure says otherwise, it comes from the CI run
of commit 031b2cd (``signoff run signoff/sram16x16.toml``) on transistors,
with the bit column drawn and extracted and the rest of the macro as
schematic with estimated wire loads.

The controller is simulated from Yosys's netlist. The stock OpenROAD flow's
routed netlist adds a clock tree, which made the access about 0.14 ns longer
at tt (1.935 ns against 1.798 ns, the model bench) and 0.21 ns at ss, 1.08 V,
85 C (3.229 ns against 3.015 ns, the trim bench) in runs outside CI, with the
split unchanged (115.5 mV against 115.3 mV). Its clock-tree buffers draw
the controller rail to 94.89% of vdd at ff, 1.32 V, 85 C, under the 95%
that the rail must hold, so it is not yet part of the macro's benches
(section 10).

1. Features
-----------

* 256 bits, 16 words of 16 bits, one word a row, no column multiplexer
* read and write in one cycle at 100 MHz, read access 3.02 ns at the slowest
  corner after trim
* power-down with retention: the array stays on vdd, the periphery and the
  controller are gated and their rails discharged
* wake to first valid read within 20 ns, first access at 6.25 ns after wake
* sense-enable delay trimmed by two static pins, one code a part
* sg13_lv devices only, 1.08 V to 1.32 V, -40 C to 85 C
* timed SystemVerilog model of access, wake and leakage, its figures taken
  from block runs at the same corner

2. Block diagram
----------------

The clock edge is turned into the access strobes by the controller's clock
gates. The periphery drives the row enable past the decoded address, and the
sense-enable delay, launched with the row enable, fires the sense amplifiers
at the trimmed tap.

.. code-block:: text

   wake, rst_n ──► power sequencer (vdd) ──► headers ──► vvp (periphery), vvc (controller)
   clk ce we addr din ──► sram_ctrl (vvc) ──► strobes ──► decoder, wordline drivers
                                                 │               │ wl[15:0]
                                                 ▼               ▼
                                trim[1:0] ──► sense delay ──► 16 columns ──► dout[15:0]

3. Pins
-------

The pins below are those of the top subcircuit sram16x16.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - clock; the rising edge starts an access
   * - ce, we
     - input
     - access enable and write enable, sampled at the rising edge
   * - addr3..addr0
     - input
     - word address
   * - din15..din0
     - input
     - write data
   * - trim1, trim0
     - input
     - static sense-enable code, 0 to 3
   * - wake
     - input
     - 1 for operation, 0 for power-down with retention
   * - rst_n
     - input
     - controller reset, active low
   * - dout15..dout0
     - output
     - read data, held until the next read or a reset, low while wake is 0
   * - ready
     - output
     - high once an access is accepted at the next rising edge
   * - vdd, vddl, vss
     - supply
     - array and periphery supply, controller supply (tied to vdd), ground

4. Timing
---------

4.1 Access cycle
~~~~~~~~~~~~~~~~

Inputs change at the falling edge and are set up for the rising edge. In the
high phase precharge turns off, the addressed wordline rises, and a read
fires the sense amplifiers at the trimmed tap and closes its wordline; a
write holds its wordline for the whole high phase. At the falling edge the
wordline falls and precharge turns on behind it.

.. code-block:: text

   clk    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾
   addr   =X=======================X=====================
   wl      ______/‾‾‾‾‾‾‾‾\__________________________________   (read)
   sae     _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
   dout   =================X=D=================================
              |<-- t_access -->|

4.2 Wake-up and the first access
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Power-down is entered by driving wake low in a cycle without an access. The
rails are discharged in every power-down. When wake rises, the headers turn
on, the rails are sensed, and the clamps, holds and resets are released.
The first access follows two rules, at any phase of the clock.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Rule
     - Value
   * - t_wake: an access may be issued at a rising edge at least this long
       after wake rises; ce must be low at every earlier edge
     - 6.25 ns
   * - t_rst: an access may be issued at a rising edge at least this long
       after rst_n rises
     - 2 ns
   * - shortest rst_n pulse
     - 7 ns

The release comes at most 5.48 ns after wake (ss_cold, 85 C), ahead of
t_wake at every corner and at both temperature ends. The wake time in
section 6 runs from wake to the first valid read with a write at exactly
t_wake ahead of it, as the wake bench runs it.

.. image:: wake.png

5. Trim
-------

The sense-enable delay taps an inverter chain after 2, 4, 6 or 8 stages, as
trim1 and trim0 select. The trim procedure runs the trim search on the part
at 1.08 V at -40 C and at 85 C and takes the larger of the two codes: the
search starts at the table's code and goes down while the split at sae
reaches 100 mV and up while it misses. The code holds for the whole supply
and temperature range of the part. The table below gives each process's
code.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Process
     - Code
     - Split at the code (worst point run)
   * - tt
     - 2
     - 143.2 mV (1.08 V, 85 C)
   * - ss
     - 2
     - 115.3 mV (1.08 V, 85 C)
   * - ff
     - 2
     - 169.9 mV (1.08 V, 85 C)
   * - sf
     - 2
     - 127.8 mV (1.08 V, 85 C)
   * - fs
     - 2
     - 160.0 mV (1.08 V, 85 C)

The split and access at each code that the search ran are plotted below;
open points are the splits that a run predicted for the code below it,
which the search left unrun.

.. image:: trim_codes.png

6. Electrical characteristics
-----------------------------

The table gives the main figures at each corner at the table's code (2).
Access and split are from the trim bench at the corner's own temperature
and wake from the wake bench at the worse temperature end, all on the
extracted column; SNM is from the bitcell schematic at the worse temperature
end.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Access
     - Split
     - Read SNM
     - Release
     - Wake
     - Wake, macro_rw
   * - tt, 1.2 V, 25 C
     - 1.839 ns
     - 160.2 mV
     - 198.1 mV
     - 3.77 ns
     - 18.13 ns
     - 18.07 ns
   * - ss, 1.08 V, -40 C
     - 2.943 ns
     - 119.8 mV
     - 220.4 mV
     - 5.48 ns
     - 19.23 ns
     - 19.16 ns
   * - sf, 1.08 V, -40 C
     - 2.279 ns
     - 138.3 mV
     - 212.0 mV
     - 4.57 ns
     - 18.53 ns
     - 18.49 ns
   * - fs, 1.08 V, 85 C
     - 2.384 ns
     - 160.0 mV
     - 161.9 mV
     - 4.66 ns
     - 18.62 ns
     - 18.62 ns
   * - ff, 1.32 V, 85 C
     - 1.306 ns
     - 194.7 mV
     - 169.7 mV
     - 2.86 ns
     - 17.55 ns
     - 17.55 ns

Over all the points of the trim bench the slowest access is 3.015 ns (ss,
1.08 V, 85 C). The sense amplifier's input offset before trim is -27.4 mV
to 28.2 mV (mean and 3 sigma of 50 fixed-seed samples at tt, extracted
column). The least read SNM over 100 fixed-seed mismatch samples at tt is
182.7 mV (schematic, CI run of commit 2242de3).

.. image:: read_ss_85.png

.. image:: butterfly.png

.. image:: offset.png

7. Power
--------

Active power with write and read alternating at 100 MHz is 0.259 mW at tt
(vdd alone, the controller's vddl excluded). The power-down leakage of the
whole macro with the checkerboard stored is 467.7 nA at ff_hot (1.32 V,
85 C), dummies included. Its parts, from the model bench's block runs at
ff_hot (``signoff sim signoff/sram16x16.toml model --corner ff_hot``,
schematic blocks), are:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Each
     - Macro
   * - 256 bitcells holding data, bitlines discharged
     - 1.555 nA
     - 398.0 nA
   * - 68 dummy cells
     - 0.005 nA
     - 0.3 nA
   * - periphery headers, 7 units off
     - 9.28 nA
     - 65.0 nA
   * - controller headers, 3 units off
     - 9.28 nA
     - 27.8 nA
   * - power sequencer, always on
     -
     - 40.4 nA
   * - sum (the model's leakage)
     -
     - 531.5 nA

The sum reads 13.6% above the whole macro's 467.7 nA. The lone cell is
taken with both bitlines at 0 V and each header unit with the full supply
across it; where the difference lies in the whole macro was not traced.

8. Area
-------

The drawn bit column is 3.90 um by 119.6 um (466.4 um2, from signoff's
``sram_column.area_um2``). The rest of the macro is not drawn; its area is
estimated below from the column and the cell areas of its parts.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Estimate
   * - 16 bit columns
     - 7,460 um2 (drawn)
   * - two dummy columns of 18 cells
     - 500 um2
   * - decoder, wordline drivers and clamps
     - 800 um2
   * - strobes, sense-enable delay, power sequencer
     - 500 um2
   * - controller, 29 cells at 60% use
     - 1,900 um2 (1,156 um2 of cells)
   * - headers and decoupling (28 units of 80 um2 gate)
     - 3,200 um2
   * - macro
     - about 14,400 um2 (0.014 mm2)

The controller's own routed block from the stock flow is 140 um square,
because the flow's power ring needs a core of 100 um; inside the macro its
cells would be placed with the periphery, which the estimate assumes.

.. image:: column_layout.png

9. Timed model
--------------

``model/sram16x16.sv`` is a SystemVerilog model of the macro with its pins,
built around the controller's RTL. Access is the sum of four stages: clock
to row enable, row enable to the far wordline, bitline development from the
wordline to sae at the code on the trim pins, and sae to dout. Its figures
are module parameters, given per corner by an include file of overrides
that the model bench writes from its block runs (``benches/model.py``).
Its access time agreed with the far-row read path of the same runs within
-1.9% to -3.7% at the five corners (``signoff sim signoff/sram16x16.toml
model --corner C``, run outside CI as the bench was written, with Yosys's
controller netlist; schematic blocks with the extracted column). The model's split
holds at the table's code; it is taken as a rate over the development time,
which the rising wordline makes less than proportional at other codes.

10. Sign-off status
-------------------

Every binding row of the specification is met except the ones listed in
``signoff/pending``: the bitline's dip while the read wordline is open
(out of reach after three recorded repairs, ``doc/records``), and the CPU
time of CI. The stretch leakage of 300 nA is missed. The macro's benches
simulate Yosys's netlist of the controller, not the stock flow's routed
netlist, whose clock tree drew the controller rail under 95% of vdd in the
whole-macro bench at ff, 1.32 V, 85 C (outside CI). A tree of smaller
buffers held the rail at 95.19% there and is yet to be signed off.
