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
                   │ clamp_on  hold  rst_core_n  rst_data_n   ▲ dis, rail sensing
                   ▼
 clk ce we addr din ──► sram_ctrl (sg13g2 cells on vvc) ──► ready
                   │ addr_q  din_q  row_go  wr_go  rd_go
                   ▼
 sram_strobes (vvp): pre_n, row_en_n, we_p, se_go
                   │
 sram_rows: predecode, NOR3, wordline drivers ──wl[15:0]──► 16 x 16 array + dummies (vdd)
            sram_wl_clamp (vdd) on every wordline            │ bl, blb
                                                             ▼
 sram_se_delay (trim[1:0]) ──sae──► 16 x sram_column: precharge, write driver,
                                     sense amp, output latch ──► sram_dout ──► dout[15:0]
```

## 2. Results

The table below gives each row of the specification with its limit and the
best figure measured so far. Every figure comes from the schematic (no block is
drawn yet), with the kit's cparasitic as estimated wire loads, and names the
run that made it. Rows still open stand in `signoff/pending`.

RESULTS_TABLE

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
| dout15..dout0 | output | read data, held until the next read, low while wake is 0 |
| ready | output | high when an access is accepted at the next rising edge, low while wake is 0 |
| vdd | supply | array, clamps, always-on gates, periphery header |
| vddl | supply | controller header, tied to vdd on chip and kept apart for power measurement |
| vss | ground | |

wake must rise within 2 ns after a rising clock edge, or ce must stay low until
ready is high, so that the release of the controller reset (at most 7 ns
after wake) never meets a clock edge with an access pending.

## 4. Getting started

The project needs the machine's EDA tools: ngspice 45 with the kit's OSDI
models, xschem, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges every row. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in `signoff/pending`.

Set-up on a fresh machine, then the build:

    apt-get install -y make patch && python3 -m pip install numpy pytest
    make all

The main job, the trim search and read access of the far row at the typical
corner, prints the chosen code, split and access time in a few minutes:

    make read-path

The tests, the project's own and then `signoff run` whole on each
configuration in `signoff/`:

    make check

`.ci/run` does the set-up, the build and `make check`, and prints
`signoff/pending`.

## 5. Layout of the sources

| Folder | Contents |
|---|---|
| `schematic/` | leaf cells as device lists, with the reason for each size |
| `xschem/` | xschem schematics generated from `schematic/` by `tools/schematic.py` |
| `spice/` | hand-written column, row set and top |
| `rtl/`, `synth/` | controller SystemVerilog and its Yosys script |
| `benches/` | ngspice decks, their generator and the measurement scripts |
| `signoff/` | sign-off configuration, locked limits and open items |
| `tests/` | tests of the measurement code, cases and planted faults |
| `doc/` | design review and design failures |

## 6. Run records

RUN_RECORDS
