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
commit 15ef5de on 2026-12-26 (`signoff run signoff/sram16x16.toml` inside
`.ci/run`), whose netlists and benches the later commits keep. Every bench
simulates the drawn and extracted bit column (section 2.1), its capacitors
scaled with the kit's capacitor corner, in the schematic of the rest of the
macro, where the kit's cparasitic stand in as estimated wire loads;
bitcell_snm simulates the bitcell's schematic. Rows still open stand in
`signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| rw_typical, checkerboard and inverse at 100 MHz (bit errors) | at most 0 | 0 | tt | met |
| rw, the same at every corner (bit errors) | at most 0 | 0 | tt, ff_hot, sf_cold | met there; not measured at ss_cold and fs_hot (below) |
| retention, words read back after 1 us of power-down (bit errors) | at most 0 | 0 | tt, ff_hot, sf_cold | met there; as rw |
| wake, wake to first valid read data | at most 20 ns | 18.48 ns | sf_cold | met there; as rw |
| pd_leakage, whole macro in power-down | at most 500 nA | 467.7 nA | ff_hot | met |
| pd_leakage_stretch | at most 300 nA | 467.7 nA | ff_hot | missed (stretch goal) |
| active_power, write and read alternating at 100 MHz | at most 0.5 mW | 0.259 mW | tt | met |
| read_snm, bitcell read SNM (schematic) | at least 150 mV | 161.9 mV | fs_hot, 85 C | met |
| read_snm_mismatch, least of 100 samples (schematic) | at least 80 mV | 165.4 mV | tt | met |
| split, bitline split at sense enable after trim | at least 100 mV | 115.3 mV | ss_cold, 85 C | met |
| trim, split after the trim search | at least 100 mV | 101.3 mV | ff_hot, 85 C (code 1) | met |
| read_access, clock to valid dout after trim | at most 5 ns | 3.015 ns | ss_cold, 85 C | met |
| read_access_stretch | at most 3.5 ns | 3.015 ns | ss_cold, 85 C | met (stretch goal) |
| sa_offset, mean and 3 sigma of 50 samples | within 40 mV | -27.4 mV to 28.2 mV | tt | met |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | open |

In that CI run ``macro_rw`` stopped at two corners. At fs_hot the
trapezoidal rule stopped with 'timestep too small' at the power-down entry,
and ``macro_rw`` now runs gear (``doc/failures.rst`` 6.9). At ss_cold the
new reset margin found no predecoded line moving after the 3 ns reset pulse,
because the data registers were not reset by it there (6.10); the shortest
rst_n pulse is now 7 ns and the bench's resets last that long. Both repairs
are committed after that run and were not run through CI before this record
was written. The trim points listed in section 4 are those that the run had
finished when this record was written; ``macro_wake`` had not yet run, and
its figures below come from runs outside CI, named with them.

The rows of the project's own configuration hold the margins of the design
reviews (`doc/design_review.rst`).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| row_enable_margin (DR2, 6.3) | at least 100 ps | 316.8 ps | ff_hot | met |
| precharge_after_wordline (DR4, C6, C7) | at least 20 ps | 108.7 ps | sf_cold | met |
| reset_row_margin (R1, L6) | at least 100 ps | 568.7 ps | ff_hot | met at tt, ff_hot, sf_cold; not measured at ss_cold (6.10) |
| rail_discharged (DR6) | at most 60 mV | 2.84 mV | ff_hot | met |
| ready_held (DR8) | at most 100 mV | 0.018 mV | ff_hot | met |
| dout_held | at most 100 mV | 0.43 mV | sf_cold | met |
| vvp_droop (DR11, C1, L4) | at least 95% | 95.15% | ff_hot | met |
| vvc_droop (DR11) | at least 95% | 95.63% | ff_hot | met |
| release (DR7, DR13, C4, V4, L1) | at most 5.75 ns | 5.48 ns | ss_cold, 85 C | met (``macro_wake`` outside CI, commit 7ff05a6; 5.45 ns on b8d5f9b) |
| wake_ends (L1) | at most 20 ns | 19.23 ns | ss_cold, 85 C | met (the same run) |
| wake_reads (L1) | at most 0 | 0 | every corner and both ends | met (``macro_wake`` on b8d5f9b, before the read-path repairs) |
| bitline_dip (C1, L6) | at most 100 mV | 352.0 mV | ff_hot, 85 C | missed, out of reach (`doc/failures.rst` 5.4) |
| trim_headroom (L2) | at least 120 mV | 170.0 mV | ss_cold, 85 C | met |
| read_asymmetry (L3) | within 2 mV | -1.24 mV | tt | met |
| trim_table, trim_table_ends, trim_table_low_supply (L7) | table not below the pick | 0 | every trim point that ran | met |
| trim_table_split and its two companions (L7) | at least 100 mV | 115.3 mV | ss_cold, 85 C | met |
| power_reads | at most 0 | 0 | tt | met |

### 2.1 Drawn column

The bit column is drawn by `layout/sram_column.tcl` and signed off on its own
in `signoff/sram_column.toml` (kind analog). The table below gives its
figures from `signoff run signoff/sram_column.toml` on the layout of commit
bc21d1c, which the later commits keep (the CI run of 15ef5de had not reached
this configuration when this record was written); everything here is from
the drawn layout, and sa_offset is simulated on the extracted column.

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
point of the CI run of 15ef5de, the search's pick, the split at each code that
ran, and the split and access time at the table's code. The figures come
from the extracted column.

| Point | Pick | Split at codes 3 / 2 / 1 / 0 that ran | Split at the table's code (2) | Access at code 2 | Bitline dip at the pick |
|---|---|---|---|---|---|
| ff_hot (1.32 V, 85 C) | 1 | 269.0 / 194.7 / 101.3 / 32.5 | 194.7 mV | 1.306 ns | 352.0 mV |
| ff_hot at -40 C | 1 | 289.6 / 209.3 / 107.0 / 31.8 | 209.3 mV | 1.182 ns | 345.4 mV |
| ff_hot at 85 C | 1 | 269.0 / 194.7 / 101.3 / 32.5 | 194.7 mV | 1.306 ns | 352.0 mV |
| fs_hot (1.08 V, 85 C) | 2 | 224.4 / 160.0 / 78.4 | 160.0 mV | 2.384 ns | 250.5 mV |
| fs_hot at -40 C | 2 | 244.1 / 173.4 / 82.2 | 173.4 mV | 2.324 ns | 237.7 mV |
| fs_hot at 85 C | 2 | 224.4 / 160.0 / 78.4 | 160.0 mV | 2.384 ns | 250.5 mV |
| sf_cold (1.08 V, -40 C) | 2 | 199.8 / 138.3 / 63.8 | 138.3 mV | 2.279 ns | 218.8 mV |
| sf_cold at -40 C | 2 | 199.8 / 138.3 / 63.8 | 138.3 mV | 2.279 ns | 218.8 mV |
| sf_cold at 85 C | 2 | 184.6 / 127.8 / 59.9 | 127.8 mV | 2.324 ns | 231.8 mV |
| ss_cold (1.08 V, -40 C) | 2 | 178.2 / 119.8 / 50.2 | 119.8 mV | 2.943 ns | 198.9 mV |
| ss_cold at -40 C | 2 | 178.2 / 119.8 / 50.2 | 119.8 mV | 2.943 ns | 198.9 mV |
| ss_cold at 85 C | 2 | 170.0 / 115.3 / 51.0 | 115.3 mV | 3.015 ns | 211.5 mV |
| tt (1.2 V, 25 C) | 2 | 227.2 / 160.2 / 77.2 | 160.2 mV | 1.839 ns | 271.6 mV |
| tt at -40 C | 2 | 237.6 / 167.4 / 80.3 | 167.4 mV | 1.779 ns | 265.6 mV |
| tt at 85 C | 2 | 221.8 / 156.8 / 76.8 | 156.8 mV | 1.897 ns | 278.0 mV |

The four points at 1.08 V of tt and ff_hot had not finished in that run
when this record was written. The procedure's points at 1.08 V of the typical, fast
and fs processes were run outside CI on commit 3ff0a39, where code 1 gave
72.9 mV and 68.7 mV (tt at -40 C and 85 C), 94.3 mV and 85.7 mV (ff) and
82.4 mV (fs at -40 C), and code 2 at least 143.5 mV; so the search picks
code 2 there, and at ss_cold at both ends, which gives code 2 for every
process. One tap step is an inverter pair; at slow devices a step is about
60 mV of split and 70 ps of access, at fast devices about 90 mV.

## 5. Getting started

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI
models, xschem, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in `signoff/pending`.

Set-up on a fresh machine, then the build:

    apt-get install -y make patch && python3 -m pip install numpy pytest
    make all

The main job, the trim search and read access of the far row at the typical
corner, prints the chosen code, split and access time in about five
minutes (one deck, code 2). It exits 0 when the simulation ran, and non-zero when it failed or
left no figures; whether the figures meet their rows is for `make check`:

    make read-path

The drawn column and the project's own check of two layout rules (LU.b and
the wide-metal spacing rules) on it:

    make layout layout-rules

The tests, the project's own and then `signoff run` whole on each
configuration in `signoff/`, the configurations side by side (the first
prints as it runs, the others' logs follow it):

    make check

Each block's shortest bench at the crossings of the operating ranges, outside
CI, with its results in `build/crossings/`:

    make crossings

`.ci/run` does the set-up, the build and `make check`, and prints
`signoff/pending`.

## 6. Layout of the sources

| Folder | Contents |
|---|---|
| `schematic/` | leaf cells as device lists, with the reason for each size |
| `xschem/` | xschem schematics generated from `schematic/` by `tools/schematic.py` |
| `spice/` | hand-written column, row set and top |
| `rtl/`, `synth/` | controller SystemVerilog and its Yosys script |
| `benches/` | bench scripts, deck writers, the trim table and the measurement scripts |
| `layout/` | Magic Tcl script of the drawn column and the layout-rule check |
| `make/` | make rules of the controller, the layout and the layout-rule check |
| `signoff/` | sign-off configuration, locked limits and open items |
| `tests/` | tests of the measurement code, cases and planted faults |
| `doc/` | design review, design failures, solver settings, crossings and the column layout plot |

## 7. Run records

The records below come from the CI run of commit 15ef5de on 2026-12-26
(`.ci/run` on a clean clone with an empty HOME and `../shared` beside it), on
a machine with 8 cores, and the device count from `make count` on the same
netlists. Other simulations ran beside that CI run on the same machine (two
runs of macro_rw and two of macro_wake, and the main job, outside CI), so
every CPU figure of it is inflated by the shared memory bandwidth; runs of
the same decks took about half as long on a quieter machine. Each ngspice
run is one thread that keeps a core busy, so the CPU minutes of a bench are
read as the sum of its runs' times from deck to last output file.

| Record | Value |
|---|---|
| Transistors in the whole macro, controller cells and the schematic column included (`make count`) | 3944 |
| Estimated wire loads (cparasitic) in the macro's netlists | 28 |
| macro_rw, five runs on the trapezoidal rule (three ran to the end) | 348 CPU minutes (175 in the CI run of 080f711) |
| trim, 15 of 19 points begun (3 or 4 decks of 75 ns each) | 253 CPU minutes so far (152 for 15 points of one 290 ns deck in 080f711) |
| sa_offset on the extracted column, 50 samples, in sram16x16 | 22 CPU minutes (8.3) |
| macro_power at tt | 27 CPU minutes (8.2) |
| macro_leakage at ff_hot | 8.5 CPU minutes (2.2) |
| bitcell_snm, 110 runs | about 3 CPU minutes (1.0) |
| macro_wake, ten points | not begun when this record was written; 16 to 22 CPU minutes a point beside other runs outside CI |
| Whole CI run | 662 CPU minutes in the first 87 minutes, unfinished when this record was written |

The run shared the machine with up to five other ngspice runs, so these
figures are high against those of 080f711: the old trim deck at ss_cold,
85 C took 21 CPU minutes beside other runs and about 10 in the CI run of
080f711. Even so the whole run is well past the 358 CPU minutes of 080f711
and the 200 that would let it land within 120 minutes on a machine with 2
cores. The wake bench's ten points, the four trim points at 1.08 V and
macro_rw's return to gear (about 1.4 times the CPU time of the trapezoidal
rule) outweigh what the shorter trim decks and macro_rw's single power-down
save. This stays open (`signoff/pending`, ci_cpu_time).
