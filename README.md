# sram16x16

sram16x16 is a 256-bit (16 words of 16 bits) single-port 6T SRAM hard macro
for IHP SG13G2 at transistor level. It is the retention memory of a
microcontroller: a power-down mode keeps the data on the true supply while the
periphery and the controller lose theirs, and wake-up is defined to the first
access. It uses sg13_lv devices only and works from 1.08 V to 1.32 V and from
-40 C to 85 C. The headline figure is read access time, clock to valid data
out.

## 1. Block diagram

Each row holds one word, so there is no column multiplexer. The periphery runs
on the gated rail vvp and the controller on vvc, and both rails are collapsed
and discharged in power-down.

```
 wake, rst_n ──► sram_power_ctrl (vdd) ──hdr_n──► sram_header ──► vvp, vvc
                   │ clamp_on  hold  rst_data_n, then rst_core_n (= ready)
                   ▼
 clk ce we addr din ──► sram_ctrl (sg13g2 cells on vvc)
                   │ addr_q  din_q  row_go  wr_go  rd_go
                   ▼
 sram_strobes (vvp): pre_n, row_en_n, we_p, se_go; closes a read row once sae fires
                   │                                         ▲ sae
 sram_rows: predecode, NOR3, wordline drivers ──wl[15:0]──► 16 x 16 array + dummies (vdd)
            sram_wl_clamp (vdd) on every wordline            │ bl, blb
                                                             ▼
 sram_se_delay (taps, trim[1:0]) ──sae──► 16 x sram_column: precharge, write driver,
                                          sense amp, output latch ──► sram_dout ──► dout[15:0]
```

A read wordline closes once the sense amplifiers have fired, so a read moves
the bitlines only by the split and the few gate delays of the close. A write
keeps its wordline for the whole high phase. The sense enable is launched with
the row enable and fires through a chain of inverter pairs with taps after 2,
4, 6 and 8 stages, which the static pins trim1 and trim0 select. The data
register din_q loads only on a write, so the write drivers hold still during
a read.

## 2. Results

The table below gives each row of the specification with its limit and its
worst figure over the corners it names. The figures come from the CI run of
commit 2242de3 on 2026-12-27 (`signoff run signoff/sram16x16.toml` inside
`.ci/run`, on a clean clone with an empty HOME), which ended SIGNOFF OPEN
with bitline_dip alone failing, as `signoff/pending` lists. Every figure is
the same to its printed digit as in the CI run of ba4300e, where the wake
bench stopped at fs_hot, -40 C on the trapezoidal rule; on gear it ran at
all ten points.
Every bench simulates the drawn and extracted bit
column (section 2.1), its capacitors scaled with the kit's capacitor corner,
in the schematic of the rest of the macro, where the kit's cparasitic stand
in as estimated wire loads; bitcell_snm simulates the bitcell's schematic.
Rows still open stand in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| rw_typical, checkerboard and inverse at 100 MHz (bit errors) | at most 0 | 0 | tt | met |
| rw, the same at every corner (bit errors) | at most 0 | 0 | every corner | met |
| retention, words read back after 1 us of power-down (bit errors) | at most 0 | 0 | every corner | met |
| wake, wake to first valid read data | at most 20 ns | 19.16 ns | ss_cold | met |
| pd_leakage, whole macro in power-down | at most 500 nA | 467.7 nA | ff_hot | met |
| pd_leakage_stretch | at most 300 nA | 467.7 nA | ff_hot | missed (stretch goal) |
| active_power, write and read alternating at 100 MHz | at most 0.5 mW | 0.259 mW | tt | met |
| read_snm, bitcell read SNM (schematic) | at least 150 mV | 161.9 mV | fs_hot, 85 C | met |
| read_snm_mismatch, least of 100 samples (schematic) | at least 80 mV | 182.7 mV | tt | met |
| split, bitline split at sense enable after trim | at least 100 mV | 115.2 mV | ss_cold, 85 C | met |
| trim, split after the trim search | at least 100 mV | 101.3 mV | ff_hot, 85 C (code 1) | met |
| read_access, clock to valid dout after trim | at most 5 ns | 3.015 ns | ss_cold, 85 C | met |
| read_access_stretch | at most 3.5 ns | 3.015 ns | ss_cold, 85 C | met (stretch goal) |
| sa_offset, mean and 3 sigma of 50 samples | within 40 mV | -27.4 mV to 28.2 mV | tt | met |
| logic_bench, controller bench in the timed model (failed checks) | at most 0 | 0 | tt (section 8.4) | met |
| logic_reset, reset test in the timed model (unknown outputs) | at most 0 | 0 | tt (section 8.4) | met |
| flow_violations, routed controller (section 2.2) | at most 0 | 0 | slow and fast Liberty corners | met |
| flow_slack_slow and flow_slack_fast, worst setup or hold slack with a 5% derate (section 2.2) | at least 0 | 0.183 ns and 0.241 ns | slow and fast Liberty corners | met |
| model_agreement, timed model against the far-row read path (section 8.5) | within 15% | -3.67% (-1.94% to -3.67%) | sf_cold | met |

The rows of the project's own configuration hold the margins of the design
reviews (`doc/design_review.rst`).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| row_enable_margin (DR2, 6.3) | at least 100 ps | 316.8 ps | ff_hot | met |
| precharge_after_wordline (DR4, C6, C7) | at least 20 ps | 105.7 ps | ss_cold | met |
| reset_row_margin (R1, L6) | at least 100 ps | 571.5 ps | ff_hot | met |
| rail_discharged (DR6) | at most 60 mV | 2.83 mV | ss_cold | met |
| ready_held (DR8) | at most 100 mV | 0.049 mV | ss_cold | met |
| dout_held | at most 100 mV | 0.42 mV | fs_hot | met |
| vvp_droop (DR11, C1, L4) | at least 95% | 95.16% | ff_hot | met |
| vvc_droop (DR11) | at least 95% | 95.63% | ff_hot | met |
| release (DR7, DR13, C4, V4, L1) | at most 5.75 ns | 5.464 ns | ss_cold, 85 C | met |
| wake_ends (L1) | at most 20 ns | 19.235 ns | ss_cold, 85 C | met |
| wake_reads (L1) | at most 0 | 0 | every corner at both temperature ends | met |
| bitline_dip (C1, L6) | at most 100 mV | 352.0 mV | ff_hot, 85 C | missed, out of reach (`doc/failures.rst` 5.4) |
| trim_headroom (L2) | at least 120 mV | 169.8 mV | ss_cold, 85 C | met |
| read_asymmetry (L3) | within 2 mV | -1.12 mV | tt | met |
| trim_table, trim_table_ends, trim_table_low_supply (L7) | table not below the pick | 0 | every trim point | met |
| trim_table_split and its two companions (L7) | at least 100 mV | 115.2 mV | ss_cold, 85 C | met |
| power_reads | at most 0 | 0 | tt | met |
| model_split, the model's split at the table's code (section 8.5) | at least 100 mV | 159.7 mV | tt | met |

### 2.1 Drawn column

The bit column is drawn by `layout/sram_column.tcl` and signed off on its own
in `signoff/sram_column.toml` (kind analog). The table below gives its
figures from the CI run of 031b2cd (`signoff run signoff/sram_column.toml`,
last line SIGNOFF PASS); everything here is from the drawn layout, and
sa_offset is simulated on the extracted column.

| Check or row | Figure | Status |
|---|---|---|
| DRC, the kit's deck | 0 errors | met |
| LVS | 146 devices and 27 ports match | met |
| Area (`sram_column.area_um2`) | 466.4 um2, 3.90 um by 119.6 um | |
| Extracted wiring capacitance | 176.4 fF | |
| pre_n to bl and to blb | 0.217 fF and 0.230 fF (0.214 fF and 0.034 fF before `doc/failures.rst` 6.5) | |
| sa_offset, mean and 3 sigma of 50 samples, extracted | -27.4 mV to 28.2 mV | met |
| LU.b and wide-metal spacing (`make layout-rules`) | 0 violations | met |
| Planted layout fault (via on bl left out) | caught by LVS | met |

![Drawn column](doc/column_layout.png)

### 2.2 Controller flow

`flow/run.sh` takes the controller from `rtl/sram_ctrl.sv` through the
kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform
ihp-sg13g2, cells sg13g2_stdcell) to a routed and filled layout, and then
checks the routed design in one openroad session a corner, on parasitics
extracted from its wires. Its settings are in `flow/config.mk` and its
constraints in `flow/sram_ctrl.sdc`. `make flow` runs it in `build/flow`,
and the bench ctrl_flow runs it for `signoff`.

The flow repairs the slow corner (sg13g2_stdcell_slow_1p08V_125C) and the
fast corner (sg13g2_stdcell_fast_1p32V_m40C) together. The check loads one
corner at a time, with a 5% derate early and late on cells and nets, and
with the extracted resistance and capacitance scaled by 1.1 at the slow
corner and 0.9 at the fast one. The clock is 100 MHz at clk, the inputs
change at the falling edge, and the resets are not timed. The strobes and
addr_q must settle within 1.2 ns of the rising edge and din_q within
2.5 ns, and each budget has its reason beside it in the SDC. The clock
gates' setup and hold on GATE are timed as their own checks.

The table below gives the figures of `signoff sim signoff/sram16x16.toml
ctrl_flow --corner tt --out build/flow_sim`, run once, because no corner of
the macro bears on the bench.

| Figure | Value | Row |
|---|---|---|
| violations: DRC after detailed routing, antenna, and max slew, capacitance and fanout at both corners | 0 | flow_violations, met |
| slack_slow_ns, lesser of setup and hold at the slow corner | 0.183 ns, setup of wr_go | flow_slack_slow, met |
| slack_fast_ns, the same at the fast corner | 0.241 ns, hold of addr_q | flow_slack_fast, met |
| CPU time of the whole script on 2 cores | 1.9 CPU minutes in 1 min 45 s | |

The routed netlist (`build/flow/results/ihp-sg13g2/sram_ctrl/base/6_final.v`)
is not the one that the macro's benches simulate, which is Yosys's
`build/ctrl/sram_ctrl.v` (`signoff/pending`, ctrl_flow_netlist). The flow
keeps the 29 logic cells of `synth/synth.tcl` and adds 8 clock-tree
buffers, 4 buffers that split the fanout of 20 on rst_data_n and a tie cell
on the access flip-flop's D input, and its synthesis takes sg13g2_nor2b_2
for the read enable where Yosys's takes sg13g2_nor2b_1. The controller grows
from 762 to 814 transistors. OpenROAD writes the ports in an order of its
own, while the macro instantiates the controller by position, so
`tools/verilog_to_spice.py --ports-like build/ctrl/sram_ctrl.v` writes them
in Yosys's order and fails where the two netlists differ in ports. Two runs
of the flow on the same sources gave the same netlist and DEF.

The routed netlist was tried in the macro outside CI (`signoff sim
signoff/sram16x16.toml BENCH --corner C [--at temp=T]`, transistors, the
extracted column in the schematic of the rest, the model's figures marked
as such, idle transistors left out as in `doc/solver.rst` 2.10), at the
points where the rows that it moves have the least margin:

| Bench, point | Yosys's netlist | Routed, stock clock tree (sg13g2_buf_4) | Routed, clock tree of sg13g2_buf_2 |
|---|---|---|---|
| model, tt: access (model, transistors) | 1.798 ns, 1.848 ns (outside CI) | 1.935 ns, 1.985 ns | not run |
| trim, ss_cold at 85 C: access, split at code 2 | 3.015 ns, 115.3 mV (CI of 031b2cd) | 3.229 ns, 115.5 mV | 3.220 ns, 115.3 mV |
| macro_wake, ss_cold at 85 C: release, wake | 5.464 ns, 19.235 ns | 5.193 ns, 19.417 ns | 5.190 ns, 19.409 ns |
| macro_wake, fs_hot at -40 C: release, wake | 4.079 ns, 18.556 ns | 3.863 ns, 18.697 ns | not run |
| macro_rw, ss_cold: wake, precharge after wordline, reset row margin | 19.162 ns, 105.72 ps, 871.2 ps | not run | 19.339 ns, 105.87 ps, 380.3 ps |
| macro_rw, ff_hot: vvc and vvp droop | 95.627%, 95.157% | 94.89%, 95.156% | 95.19%, 95.159% |
| macro_rw, ff_hot: row margin, reset row margin | 316.8 ps, 571.5 ps | 313.1 ps, 314.2 ps | 311.3 ps, 314.0 ps |
| macro_rw, ff_hot: CPU time beside three to six other runs | 56.7 minutes | 66.5 minutes | 57.8 minutes |
| ctrl_flow: violations, slack slow and fast | not the flow's netlist | 0, 0.183 ns, 0.241 ns (CI of 2242de3) | 0, 0.194 ns, 0.235 ns |

The clock tree makes the strobes about 0.14 ns later at tt and 0.21 ns at
the slow corner, and the release comes earlier because rst_data_n reaches
its 20 flip-flops through four buffers. The stock tree's sg13g2_buf_4
switch on the controller rail, which then falls below the 95% of vvc_droop
at ff_hot (`doc/failures.rst` 7.13). A tree built of sg13g2_buf_2 (`-buf_list
sg13g2_buf_2` added to CTS_ARGS in `flow/config.mk`, tried in a copy) holds
the rail at 95.19% with every read right, and the flow still meets its
rows. Every run of that column was made once, outside CI, so the macro's
benches stay on Yosys's netlist until the smaller tree and the routed
netlist go in together with a whole CI run.

## 3. Pins

The pins below are those of the top subcircuit sram16x16
(`spice/sram16x16.spice`).

| Pin | Direction | Function |
|---|---|---|
| clk | input | clock, the rising edge starts an access |
| ce | input | access enable, sampled at the rising edge |
| we | input | 1 writes, 0 reads |
| addr3..addr0 | input | word address |
| din15..din0 | input | write data |
| trim1, trim0 | input | static sense-enable delay code |
| wake | input | 1 for operation, 0 for power-down with retention |
| rst_n | input | controller reset, active low |
| dout15..dout0 | output | read data, held until the next read or a reset, low while wake is 0 |
| ready | output | high once the controller has left reset, so an access is accepted at the next rising edge; low during a reset and while wake is 0 |
| vdd | supply | array, clamps, always-on gates, periphery header |
| vddl | supply | controller header, tied to vdd on chip and kept apart for power measurement |
| vss | ground | |

The first access after wake or reset follows two rules, which hold at any
phase of the clock.

| Rule | Value |
|---|---|
| t_wake: an access may be issued at a rising edge at least this long after wake rises; ce must be low at every earlier edge | 6.25 ns |
| t_rst: an access may be issued at a rising edge at least this long after rst_n rises | 2 ns |
| shortest rst_n pulse | 7 ns |

Release (the last of the controller reset, the data-register reset, the
output hold and the wordline clamps) must come at most 5.75 ns after wake,
0.5 ns ahead of t_wake, so that ready is high before the first edge that
t_wake allows (row release, judged by `macro_wake` at both temperature ends
of every corner). Across the whole clock period at slow devices, 1.08 V and
85 C, release came 5.42 ns to 5.48 ns after wake and every write at the
first edge that t_wake allows was taken (`doc/crossings.rst` section 3).
The data registers leave reset before the access
flip-flop does, so no edge can start an access while the address or data is
still held in reset. The edge that first sets the access flip-flop starts its
access about 0.17 ns late and is otherwise whole.

## 4. Trim

The sense-enable delay is set by the static pins trim1 and trim0 (code 0 to
3), which select the tap after 2, 4, 6 or 8 inverter stages. A part takes one
code for its whole range of supply and temperature.

The trim procedure runs the trim search on the part at 1.08 V at -40 C and at
85 C and takes the larger of the two codes. The search starts at the trim
table's code, each code in its own simulation of the far-row read path. Where
the split reaches 100 mV it goes down a code at a time until one misses, and
the last code that reached 100 mV is its pick; where the split misses it goes
up until one reaches it. A code below a run is left unrun, as a miss, where
that run predicts its split at least 10 mV below 100 mV (`doc/solver.rst`
2.8). At each code the far row is read as 1 and as 0, each read after a
write of the inverse word to row 1 with din changing to the word read, and
read once more; the split of a code is the least of its four reads, and its
access time the slower of the two reads that move dout. Offset is measured
without trim.

`benches/trim_codes.csv` holds the procedure's code for each process, and
the benches run at it. Every point at which the trim bench runs judges the
table: the table's code must not be below the search's pick there (rows
trim_table, trim_table_ends, trim_table_low_supply), and its split must reach
100 mV (the three trim_table_split rows). The table below gives, for each
point of the CI run of 031b2cd, the search's pick, the split at each code
that ran, the split that the run predicted for the code below, where that
code was left unrun, and the split and access time at the table's code.
The figures come from the extracted column.

| Point | Pick | Split at the codes that ran | Predicted, left unrun | Split at the table's code (2) | Access at code 2 | Bitline dip at the pick |
|---|---|---|---|---|---|---|
| ff_hot (1.32 V, 85 C) | 1 | 2: 194.7, 1: 101.3 | 0: 34.5 | 194.7 mV | 1.306 ns | 352.0 mV |
| ff_hot at -40 C | 1 | 2: 209.3, 1: 107.0 | 0: 32.8 | 209.3 mV | 1.182 ns | 345.4 mV |
| ff_hot at 85 C | 1 | 2: 194.7, 1: 101.3 | 0: 34.5 | 194.7 mV | 1.306 ns | 352.0 mV |
| fs_hot (1.08 V, 85 C) | 2 | 2: 160.0 | 1: 79.8 | 160.0 mV | 2.384 ns | 250.5 mV |
| fs_hot at -40 C | 2 | 2: 173.4 | 1: 83.4 | 173.4 mV | 2.324 ns | 237.7 mV |
| fs_hot at 85 C | 2 | 2: 160.0 | 1: 79.8 | 160.0 mV | 2.384 ns | 250.5 mV |
| sf_cold (1.08 V, -40 C) | 2 | 2: 138.3 | 1: 64.5 | 138.3 mV | 2.279 ns | 218.8 mV |
| sf_cold at -40 C | 2 | 2: 138.3 | 1: 64.5 | 138.3 mV | 2.279 ns | 218.8 mV |
| sf_cold at 85 C | 2 | 2: 127.8 | 1: 60.6 | 127.8 mV | 2.324 ns | 231.8 mV |
| ss_cold (1.08 V, -40 C) | 2 | 3: 178.2, 2: 119.8 | 1: 51.1 | 119.8 mV | 2.943 ns | 198.9 mV |
| ss_cold at -40 C | 2 | 3: 178.2, 2: 119.8 | 1: 51.1 | 119.8 mV | 2.943 ns | 198.9 mV |
| ss_cold at 85 C | 2 | 3: 170.0, 2: 115.3 | 1: 51.8 | 115.3 mV | 3.015 ns | 211.5 mV |
| tt (1.2 V, 25 C) | 2 | 2: 160.2 | 1: 78.2 | 160.2 mV | 1.839 ns | 271.6 mV |
| tt at -40 C | 2 | 2: 167.4 | 1: 81.0 | 167.4 mV | 1.779 ns | 265.6 mV |
| tt at 85 C | 2 | 2: 156.8 | 1: 78.2 | 156.8 mV | 1.897 ns | 278.0 mV |
| tt at 1.08 V, -40 C | 2 | 2: 155.6 | 1: 73.6 | 155.6 mV | 2.304 ns | 228.0 mV |
| tt at 1.08 V, 85 C | 2 | 2: 143.2 | 1: 69.4 | 143.2 mV | 2.350 ns | 241.3 mV |
| ff_hot at 1.08 V, -40 C | 2 | 2: 188.8, 1: 94.0 | | 188.8 mV | 1.787 ns | 261.0 mV |
| ff_hot at 1.08 V, 85 C | 2 | 2: 169.9 | 1: 87.0 | 169.9 mV | 1.842 ns | 273.4 mV |

The search ran 26 decks over the 19 points. At ff_hot the prediction for
code 1 from the run of code 2 read 3.2 mV (1.32 V, 85 C), 1.3 mV (1.32 V,
-40 C) and 1.2 mV (1.08 V, -40 C) above the split that code 1's run gave.
Every split of a code that ran at the fifteen points of the CI run of
15ef5de, where every code from 3 down ran, is the same to the printed digit,
and so is every pick. At 1.08 V the search picks code 2 for the typical and
fast processes at both ends, as it does at ss_cold, so the table holds code 2
for every process. One tap step is an inverter pair; at slow devices a step is about
60 mV of split and 70 ps of access, at fast devices about 90 mV.

## 5. Getting started

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI
models, xschem, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in `signoff/pending`.

On a fresh machine two commands do the set-up as well. Each builds with
`make all`, which first installs numpy, pytest and the klayout module with
pip, and patch with apt, where they are missing, and then builds the leaf
netlists, the controller and the drawn column.

The main job, the trim search and read access of the far row at the typical
corner, prints the chosen code, split and access time in about five
minutes (one deck, code 2). It exits 0 when the simulation ran, and non-zero when it failed or
left no figures; whether the figures meet their rows is for `make check`:

    make read-path

The drawn column and the project's own check of two layout rules (LU.b and
the wide-metal spacing rules) on it:

    make layout layout-rules

The controller bench and reset test in the timed model (section 8), in
Icarus in a few seconds:

    make ctrl-bench

The tests, the project's own and then `signoff run` whole on each
configuration in `signoff/`, the configurations side by side (the first
prints as it runs, the others' logs follow it):

    make check

Each block's shortest bench at the crossings of the operating ranges, outside
CI, with its results in `build/crossings/`:

    make crossings

The datasheet's curves (`doc/datasheet.rst`) from a whole sign-off run in
`build/signoff/sram16x16/spec`, which needs matplotlib
(`python3 -m pip install matplotlib`):

    make plots

`.ci/run` does the set-up, the build and `make check`, and prints
`signoff/pending`.

## 6. Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, the source of every leaf cell, with the reason for each size beside its device. A leaf with a symbol is drawn inside one other leaf only and netlisted into that leaf's file, so no subcircuit is defined twice |
| `spice/` | hand-written column, row set and top |
| `rtl/`, `synth/` | controller SystemVerilog and its Yosys script |
| `flow/` | the controller's stock OpenROAD flow: script, settings, constraints and checks |
| `model/` | timed SystemVerilog model of the macro and its figures at tt |
| `benches/` | bench scripts, deck writers, the trim table and the measurement scripts |
| `layout/` | Magic Tcl script of the drawn column and the layout-rule check |
| `tools/` | controller netlist to SPICE, device count, the main job's printout, the flow's report reader, the datasheet's curves and the table of ngspice's effort a deck |
| `make/` | make rules of the controller, its flow, the layout and the layout-rule check |
| `signoff/` | sign-off configuration, locked limits and open items |
| `tests/` | tests of the measurement code, cases and planted faults |
| `doc/` | datasheet and its curves, design review, design failures, solver settings, crossings, and the records of rows out of reach (`doc/records/`) |

## 7. Run records

The records below come from the CI run of commit 84f81ac on 2026-12-28
(`.ci/run` on a clean clone with an empty HOME and `../shared` beside it,
nothing else running on the machine), on a machine with 8 cores, and the
device count from `make count` on the same netlists. The macro and trim
decks print ngspice's statistics, and `python3 tools/solver_profile.py
build/signoff/sram16x16/spec` sums the CPU time of each bench's transients
from them; the other benches print none, so their time is read from the
first to the last file of each run. The whole run's CPU time is what
`.ci/run` printed at its end (`times`, user and system time of every process
it waited for). `doc/solver.rst` section 3 gives the profile of each bench.

| Record | Value |
|---|---|
| Transistors in the whole macro, controller cells and the schematic column included (`make count`) | 3944 |
| Estimated wire loads (cparasitic) in the macro's netlists | 28 |
| macro_rw, five runs on gear | 245.9 CPU minutes, 45.9 to 53.2 a run |
| macro_wake, ten points on gear | 116.8 CPU minutes, 10.5 to 12.5 a point |
| trim, 26 decks at 19 points | 92.3 CPU minutes |
| macro_power at tt | 9.6 CPU minutes |
| macro_leakage at ff_hot | 3.3 CPU minutes |
| model, five corners (seven ngspice runs and Icarus each) | 3.4 minutes from first to last file |
| sa_offset on the extracted column, 50 samples, in sram16x16 | 5.2 minutes from first to last file (172 s for the spec check of sram_column, the same samples) |
| bitcell_snm, 110 runs | 2.0 minutes from first to last file |
| ctrl_flow, the stock flow and its checks | 0.8 CPU minutes (the script's own count) |
| ctrl_bench, Icarus | under 0.1 minutes |
| planted faults of sram16x16 (three) and sram_column (one) | 129 s and 4 s |
| Whole CI run | 495.9 CPU minutes (494.6 user, 1.3 system) in 67 minutes on 8 cores |

The CI runs of 7a975b9 and 2242de3, with the same benches, took 535.6 CPU
minutes in 72 minutes and 591.5 in 81, and that of 031b2cd 784 in 102. The run is still far past the 200 CPU
minutes that would let it land within 120 minutes on a machine with 2 cores,
since macro_rw alone takes 246 (`signoff/pending`, ci_cpu_time).

## 8. Timed model and controller bench

`model/sram16x16.sv` is a SystemVerilog model of the macro for the chip
team. It instantiates the controller RTL (`rtl/sram_ctrl.sv`, with the
kit's Verilog model of sg13g2_lgcp_1), so its logic is the RTL's, and it
models the power sequencer, the array of 16 words and the read path with
the delays of one corner. Its pins are those of section 3, with addr[3:0],
din[15:0], trim[1:0] and dout[15:0] as vectors and no supplies.

### 8.1 Parameters

Every parameter is a real module parameter. The model bench (section 8.5)
measures them at each corner; the table below lists them with the figures of
`model/timing_tt.svh`, its table at tt (`signoff sim signoff/sram16x16.toml
model --corner tt`, outside CI, schematic blocks with the extracted column
and Yosys's controller netlist), which the controller bench uses.

| Parameter | Figure | tt |
|---|---|---|
| T_CLK_ROW_NS | clock at the pin to row_en_n falling | 0.692 ns |
| T_ROW_WL_NS | row_en_n to the far wordline at 50% | 0.297 ns |
| T_SE0_NS to T_SE3_NS | row_en_n to sae at 50% at codes 0 to 3 | 0.336, 0.398, 0.463, 0.511 ns |
| T_SENSE_OUT_NS | sae to the slowest dout bit at 90% | 0.643 ns |
| SPLIT_MV_PER_NS | far row's split at sae over the time from the wordline's 50% to sae, at the table's code | 964 mV/ns |
| T_RELEASE_NS | wake at 50% to release (ready high) | 3.17 ns |
| I_CELL_NA | power-down leakage of one bitcell | 0.028 nA |
| I_DUMMY_NA | power-down leakage of one dummy cell | 0.001 nA |
| I_HEADER_P_NA, I_HEADER_C_NA | periphery header (7 units), controller header (3 units) | 0.80 nA, 0.34 nA |
| I_ALWAYS_ON_NA | always-on power sequencer | 7.5 nA |

A bench gives the figures of a corner in an include file with one line
`.NAME(value),` for each parameter. A parameter list may not end with a
comma, and Icarus takes `` `include`` only on a line of its own, so the
list is closed with the corner's name:

    sram16x16 #(
    `include "timing.svh"
        .CORNER ("tt")
    ) dut (...);

A figure left out stops the simulation at time 0.

### 8.2 Equations

The model gives the figures below as real variables and a function, which a
bench reads hierarchically (`dut.access_ns`). T_SEk_NS is the delay at the
code on trim, and access_ns and split_mv read -1 while that code is unknown.

| Name | Equation |
|---|---|
| access_ns | T_CLK_ROW_NS + T_ROW_WL_NS + (T_SEk_NS - T_ROW_WL_NS) + T_SENSE_OUT_NS |
| split_mv | SPLIT_MV_PER_NS x (T_SEk_NS - T_ROW_WL_NS) |
| leakage_na | 256 x I_CELL_NA + 68 x I_DUMMY_NA + I_HEADER_P_NA + I_HEADER_C_NA + I_ALWAYS_ON_NA |
| wake_ns(edge_ns, period_ns) | time from wake to the first rising edge that is at least t_wake after wake and not ahead of release, plus access_ns; edge_ns places any rising edge after wake |

The 68 dummy cells are the 36 beside the array in `spice/sram16x16.spice`
and two in each of the 16 columns of `spice/sram_column.spice`;
`tests/test_model.py` counts them and the bitcells from the netlists. With
the tt figures the model gives 1.798 ns of access and 159.7 mV of split at
code 2, 15.8 nA of leakage, and 8.048 ns from wake to the first read's data
with wake exactly t_wake ahead of the edge that reads. The split holds at
the table's code only: the wordline is still rising while the bitline
develops, so the split grows faster than the development time
(`doc/failures.rst` 7.3), and the split of another code is the trim
bench's.

### 8.3 Behaviour

The model behaves as follows.

- Wake low drives dout and ready low and clamps the wordlines at once, and
  resets the controller at once (rst_core_n) and the address and data
  registers 1 ns later (rst_data_n). rst_n low resets the controller and
  the registers in the same way and clears dout, with the wordlines
  unclamped.
- The controller's rail goes down 2 ns after wake falls. Its inputs are then
  unknown, so the latches of its clock gates come up unknown at wake.
- T_RELEASE_NS after wake rises, the clamps and holds release, then
  rst_data_n and then rst_core_n, which is ready. The three come in that
  order at one time step, so a bench sees the order but no spacing.
- A write stores din_q in the word at addr_q when its strobes end at the
  falling clock edge. A write whose strobes end while the clock is still
  high (a reset or a power-down) leaves its word unknown, and so does an
  unknown strobe once the clamps are released.
- A read moves dout at the clock edge plus access_ns, and dout holds until
  the next read or a reset. A read whose strobes end before sae gives
  unknown data.
- An access at an edge inside t_wake, inside t_rst or in reset, and an rst_n
  pulse shorter than 7 ns, are printed and counted in `rule_breaks`.

The model leaves out the setup and hold of the inputs and the hazard of R1
(the address must hold until the wordline of an interrupted access has
closed), which the row reset_row_margin judges on transistors.

### 8.4 Controller bench and reset test

`benches/ctrl_bench.sv` runs the model at 100 MHz with trim at code 2 and
checks each read's data and the time at which dout moves, ready at each
access, and that dout holds between reads. It writes and reads every
address in rising and in falling order, back to back and alternating, runs
cycles with ce low, resets 1 ns into a write and into a read with the
shortest rst_n pulse, and enters power-down 1 ns into a read and into a
write, after which only the word being written may be lost. It wakes at
20 phases of the clock, 0.5 ns apart, and exactly t_wake and 1 ps less
ahead of an edge, with the first access, a read timed against wake_ns or a
write read back, at the first edge that t_wake allows. Accesses while ready
is low, in reset and ahead of release, must change no word, and the model
must count only these as rule breaks. It prints `failures = N`.

`benches/ctrl_reset.sv` counts the unknown values of dout and ready from
the first release on, and of addr_q, din_q, row_go, wr_go and rd_go
whenever the controller's rail is up after release, at every change and
clock edge. It wakes in the high phase from power-up, at the same 20 phases
after traffic, and with rst_n held low through a power-down, and pulses
rst_n in both clock phases. It prints `unknown_outputs = N`.

`make ctrl-bench` builds both with Icarus and runs them, and the command
bench ctrl_bench in `signoff/sram16x16.toml` runs the same target. The table
below gives their figures from
`signoff sim signoff/sram16x16.toml ctrl_bench --corner tt --out build/ctrl_sim`,
run outside CI, with the RTL in the model at the tt figures.

| Row | Figure | Limit |
|---|---|---|
| logic_bench, failed checks of 1989 | 0 | at most 0 |
| logic_reset, unknown outputs | 0 | at most 0 |

`make ctrl-bench` on the model bench's table at tt (`model/timing_tt.svh`,
section 8.1) gave the same two figures.

The planted fault `tests/faults/ctrl_strobes_unqualified.patch` takes the
strobes straight from the clock gates, without the reset flop. In a copy
with the patch the same command gave 29 failed checks and 65 unknown
outputs: word 0 was written with reset data by an access in reset, and the
strobes were unknown at release after wakes in the high phase. Its
[[fault]] entry names logic_bench. `signoff run signoff/sram16x16.toml
--only faults` ran the patched copy's logic_bench at 29 (at most 0), but its
clean reference run takes every row of the specification, the
whole-macro benches included, and was not run to the end.

### 8.5 Model bench

The bench model (`benches/model.py`) measures the model's table at each
corner from the blocks of the read path, each driven by its real driver and
loaded by its real next stage, in decks of their own at the corner:

| Deck | Blocks | Figures |
|---|---|---|
| controller | clock buffer, sram_ctrl, sram_strobes; loaded by the decoder and the sense-enable delay | clock to row_en_n, clock to the launch se_go |
| sense_delay | sram_se_delay at each code, launched from a kit buffer; loaded by 16 sense amplifiers and the sae wiring | launch to sae at codes 0 to 3 |
| column | strobes, decoder and drivers, the sense-enable delay at the table's code, two extracted columns reading 1 and 0, 14 more cells and sense amplifiers, the output stage into 10 fF | row_en_n to the far wordline, split at sae, sae to dout |
| release | sram_power_ctrl with the headers and decoupling of both rails | wake to release |
| leakage | one cell holding 1 with its bitlines at 0 V, one dummy cell, one header unit off, the power sequencer in power-down | current of each |

It writes the table as `timing.svh` in its run folder, runs `benches/model_tb.sv`
in Icarus (far row read as 1 and as 0, then a wake t_wake ahead of the edge
that reads), and runs the far-row read path of the trim bench at the table's
code on transistors (an idle edge, a read of 1, a write of 0 and a read of
0, at the header's tolerance). It prints the table, the model's access,
split, wake and leakage, the transistors' access (read_path_access_ns) and
access_error_pct, which the locked row model_agreement holds within 15%.
The project's row model_split holds the model's split at the table's code
at tt at 100 mV or more.

The table below gives its figures from `signoff sim signoff/sram16x16.toml
model --corner C`, run outside CI as the bench was written, with Yosys's
controller netlist; at tt it was run again with the stock flow's netlist
(section 2.2). Each run took about 3.5 CPU minutes.

| Corner | Model access | Transistors | Error | Model split | Model leakage |
|---|---|---|---|---|---|
| tt | 1.798 ns | 1.848 ns | -2.69% | 159.7 mV | 15.8 nA |
| tt, flow netlist | 1.935 ns | 1.985 ns | -2.50% | 159.8 mV | 15.8 nA |
| ss_cold | 2.865 ns | 2.954 ns | -3.01% | | 1.6 nA |
| sf_cold | 2.203 ns | 2.287 ns | -3.67% | 134.1 mV | 2.5 nA |
| fs_hot | 2.348 ns | 2.394 ns | -1.94% | 160.6 mV | 144.9 nA |
| ff_hot | 1.281 ns | 1.312 ns | -2.38% | | 531.5 nA |

The split was not printed at ss_cold and ff_hot, whose runs came before the
model computed it at time 0 (`doc/failures.rst` 7.4); their columns gave
118.7 mV and 193.1 mV. The model's leakage at ff_hot reads 13.6% above the
whole macro's 467.7 nA (doc/datasheet.rst section 7).

The planted fault `tests/faults/se_delay_tap_early.patch` wires the tap of
code 2 to the fourth stage instead of the sixth. On a patched copy the
bench at tt gave T_SE2_NS equal to T_SE1_NS (0.4038 ns) and a model split of
79.8 mV, so model_split fails; its [[fault]] entry names that row.

