# sram256 and sram1k

sram256 is a 256-bit, bit-interleaved 8T SRAM macro on IHP SG13G2 (sg13_lv devices only) for the
data scratchpad of a low-voltage sensing processor. Every cell writes at 0.9 V, interleaving
included, through adaptive write word-line (WWL) pulse width and voltage modulation. The first write
cycle gives a short WWL pulse at the underdrive rail VWWL_LOW (VDD - 150 mV). A cell that has not
flipped gets a WWL pulse at VDD for the whole write phase in the next cycle, at most four pulses in
all. The half-selected columns of the row are written back with their own read-out, so a
half-selected cell is rewritten with its own value. The macro works from 0.86 to 0.95 V and 0 to 85
C at 50 MHz. sram1k is a 1-kbit bank of four unchanged sram256 macros behind one controller, which
runs one operation at a time on an 8-bit word address (section 5).

The circuits are hand-written SPICE sized from gm/ID, delay, off-current and write-margin tables that
numpy scripts build from ngspice sweeps. The write-cycle controller is synthesisable SystemVerilog and
runs inside ngspice through d_cosim and Verilator. A real-number SystemVerilog model of the macro,
fitted at each corner from mismatch samples of the cell with its driver, column and timer, stands in
for the macro in the controller's Icarus testbench. The controller is taken through the kit's stock
OpenROAD flow, and the datasheet (`doc/datasheet/sram256.rst`) is built by Python from the sign-off
figures.

## 1. Block diagram

The macro top `sram256` only wires the blocks below. The controller is not part of the macro. The
16 read and write columns are drawn as one column strip (`columns`) of 16 column tiles (`column`),
whose schematics instantiate `read_column` and `write_column`, so those two files stay the source of
the devices.

```
 bench clock ──► write_timer ──RE,PRE_B,WDRV,WEN,HI──────────────────────────────┐
 controller ──ROW[3:0]──► row_decoder ──RWL[15:0]──────────►┌──────────────┐     │
 (SystemVerilog,           │  SEL[15:0]                     │  array       │     │
  d_cosim)                 └──► wwl_driver x16 ──WWL[15:0]─►│  16 x 16 8T  │     │
   ▲  WSEL,DIN,RD,WR,FIRST              ▲ VDD / VWWL_LOW    └─┬──────┬─────┘     │
   │                                                  RBL[15:0]  WBL,WBLB[15:0]  │
   │                                       columns: 16 column tiles ◄──┘         ◄───┘
   │                                       (read column above write column)
   └──── DOUT[3:0], WRITE_DONE ◄── word_check ◄── RDATA[15:0] (write-back inside each tile)
```

The blocks and their device counts are listed in the table below. Each is one file in `cells/`.
`gates.spice` holds the static gates that the periphery blocks share.

| block | count | devices each | function |
|---|---:|---:|---|
| bitcell | 256 | 8 | 8T cell, read stack RBL-RA(RWL)-RD(QB)-VSS |
| array | 1 | 2,048 | 16 x 16 cells; drawn, and simulated as its extraction in the macro benches |
| row_decoder | 1 | 208 | static 4-to-16 from two 2-to-4 predecoders, RWL gated by RE |
| wwl_driver | 16 | 33 | row latch, VDD or VWWL_LOW pull-up chosen by HI, NMOS pull-down |
| read_column | 16 | 15 | RBL precharge, high and low keepers, skewed sense, read latch |
| write_column | 16 | 20 | CS ? DIN : RDATA, WBL and WBLB drivers released outside WDRV |
| column | 16 | 35 | one read_column above one write_column; drawn |
| columns | 1 | 560 | 16 column tiles, tile c on WSEL[c mod 4] and DIN[c div 4]; drawn, and simulated as its extraction in every macro bench |
| word_check | 1 | 182 | word mux, XOR against DIN, DONE and DOUT latches |
| write_timer | 1 | 102 | RE delay, precharge pulse, WDRV, WEN with t_short, HI |
| sram256 | 1 | 3,628 | the macro |

## 2. Quick start

On a fresh machine of this kind (ngspice 45, Verilator, the IHP SG13G2 kit under `$PDK_ROOT` and the
`signoff` command come with the machine image), the first command installs the Python packages,
builds the co-simulated controller and runs `signoff run` on every configuration in `signoff/`. The
second runs the tests.

```
make setup all
make test
```

`signoff` is the sign-off tool this project needs and does not contain. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints on every run. Every part of the specification
is built. In the CI script's run on a clean clone of commit 34a9b3e (`env HOME= CI=true bash
.ci/run`, 8 cores, 74 minutes in all), the macro, the bank, the array and the column strip each ended
SIGNOFF PASS, with every planted fault caught: the model's timer fault, the smoke bench's driver
fault, the logic fault, the bank's select fault, the array's missing via and the strip's swapped
select taps. The list holds three rows of the project's own, none of them a row of the
specification (section 9).

The model's corner table, its write-cycle histograms and the datasheet are generated and committed.
They are rebuilt as follows: the model bench at every corner into build/model (about 8 core-minutes
a corner), the table from those runs, the histograms from the model, and the datasheet from the
figures copied from a whole sign-off run.

```
make model-bench model-table histograms
make datasheet-values datasheet
```

The March C- bench over words 0 to 3 of rows 0 and 15 of the extracted macro runs outside CI, at
sf_cold and fs_hot, about an hour of one core each (results in the run history):

```
make march
```

One bench at one corner, as the crossings and the nominal-cell figures of the run history were made, with
`--samples 0` for a mismatch bench without mismatch and `--at temp=0` or `--at vdd=0.86` for the
crossings:

```
make sim BENCH=smoke CORNER=tt
signoff sim signoff/sram256.toml write_mc --corner ss_cold --samples 0
```

## 3. Results

The array and the column strip are drawn (section 6), and every macro bench simulates their
capacitance-only extractions in place of their schematics. write_mc and the model's samples take the
extracted column tile, halfselect_mc the extracted strip. The row decoder, the WWL drivers, the timer
and the word check are schematics, and so is the cell of the two mismatch benches, which carries its
drawn storage-node wiring, with each line loaded as the drawn array loads it. Unless the table says
otherwise, each figure comes from the sign-off run of commit dcb2eeb on this machine (`make build`,
then `signoff run` of `signoff/sram256.toml`, `signoff/array.toml` and `signoff/columns.toml` side by
side on 8 cores), which ended SIGNOFF PASS on all three with every planted fault caught. The figures
of the earlier CI run of commit 1584c6b, before the strip was drawn, are given beside them where they
moved. The retried pulse's figure is the mean of WWL from 3 ns after WEN rise to 1 ns before the next
CLK rise. The results are given in the table below.

| row | limit | figure | corner | earlier, 1584c6b |
|---|---|---|---|---|
| function_typical (smoke.errors) | 0 | 0 | tt | 0 |
| retry_typical, retry_typical_vdd_pulse | 2, >= 0.84 V | 2, 0.900 V | tt | same |
| read_access | <= 10 ns | 1.69 ns (RE 4.20 ns after CLK) | ss_cold | 1.47 ns (RE 4.05 ns) |
| pattern_readback, pattern_write_cycles | 0, 1 to 4 | 0, 2 | all five | same |
| retry_pattern, retry_pattern_vdd_pulse | 2, >= 0.84 V | 2; 0.900, 0.860, 0.950, 0.860, 0.950 V | tt, ss_cold, ff_hot, sf_cold, fs_hot | same |
| pattern_low_supply (stretch, 0.81 V, 25 MHz) | 0 | 0, retried pulse 0.810 V | tt | same |
| write_mismatch (200 samples) | 1 to 4 | 1 to 2 | ss_cold | same |
| first_cycle_yield (stretch) | >= 0.9 | 0.95 | ss_cold | 0.955 |
| halfselect_mismatch (200 samples) | 0 flips | 0 flips, smallest Q - QB 0.940 V | ff_hot | same |
| standby_leakage | <= 2 uA | 0.996 uA | ff_hot | 0.997 uA |
| standby_typical (stretch, project) | <= 2 uA | 0.0136 uA | tt | not run |
| active_power | <= 100 uW | 63.5 uW | tt | 53.5 uW |
| array_area (stretch) | reported | 1,967.6 um2 | | same |
| far_read_access_wire_cap (array configuration) | <= 3 ns | 0.40 to 1.41 ns | all five | same |
| column_read, column_write_settle (strip configuration, project) | <= 3 ns, >= 0.5 ns | 0.67 to 2.46 ns, 0.65 to 1.16 ns | all five | not built |
| columns_far_read, columns_far_write_settle (strip configuration, project) | <= 3 ns, >= 0.5 ns | 0.68 to 2.49 ns, 0.68 to 1.13 ns | all five | not built |
| column_area, columns_area (stretch, project) | reported | 112.0 um2, 1,808.6 um2 | | not built |

The read is slower and the power higher with the strip drawn: its extraction adds the wiring of the
read and write bit lines inside each tile, of RDATA to the word check and of the rails along the
strip, and its devices carry their drawn junction areas. The slowest read of the strip's rows, 2.49 ns
from RWL rise to RDATA at ss_cold, is within the cycle's 3 ns budget for the read access. In the
write_mc samples at ss_cold, the first-cycle write time ran from 1.44 to 4.10 ns and t_short from 4.17
to 5.10 ns.

The model, logic and flow rows come from the same run. The model's corner table was written again
from that run's model-bench logs (`make model-table`), after the run, so its logic bench ran against
the table of the earlier run. They are given in the table below.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| model_agreement | <= 15% | 4.2, 6.8, 0.9, 10.0, 2.0% | tt, ss_cold, ff_hot, sf_cold, fs_hot | model against the extracted macro's nominal write |
| model_first_cycle_share (project) | <= 2 points | 0, 0.02, 0, 0.02, 0 points | same | model against 150 schematic-cell samples |
| model_write_cycles (project) | 1 to 4 | 1, 2, 1, 2, 1 | same | model |
| model_slow_write_cycles (project) | 1 to 2 | 2, 2 | ss_cold, sf_cold | model |
| model_retry_write_cycles (project) | 1 to 2 | 2 | sf_cold | model |
| model_drawn_strip, model_drawn_tile (project) | 1 | 1, 1 | all five | the model bench's netlist |
| logic_bench | 0 failures | 0 in 59,734 checks | tt | controller RTL against the model, Icarus |
| logic_reset | 0 unknowns | 0 in 2,225 checks | tt | controller RTL, Icarus |
| flow_routed | 0 violations | 0 | kit's corners | routed controller |
| flow_slack_slow, flow_slack_fast | >= 0 ns | 0.325 ns (hold), 0.136 ns (hold) | kit's slow and fast Liberty | routed controller, 5% derate |
| flow_window_fast_early, flow_window_fast_late (project) | 0.1 to 0.8 ns | 0.317 to 0.359 ns | kit's fast Liberty | routed controller |
| flow_window_slow_late (project) | <= 1.8 ns | 0.851 ns | kit's slow Liberty | routed controller |

The model_agreement figures were 3.8, 11.8, 1.7, 14.5 and 2.8% in the CI run of 1584c6b (section 9).
The kit's Liberty corners are 1.08 V at 125 C and 1.32 V at -40 C, above the macro's supply of 0.86
to 0.95 V, so the flow rows give the controller's timing at the kit's corners only. At the macro's
own corners the window is shown by smoke runs with the controller's edges placed at each bound, on
the extracted macro outside CI (`make crossings`), as given in section 4 and in the run history
(`doc/run_history.md`). The macro has no feedback amplifier and no self-biased block, so no stability
or start-up row applies.

## 4. Pins and operation

The macro's pins are `CLK RD WR FIRST ROW0..3 WSEL0..3 DIN0..3 DOUT0..3 DONE VDD VWWL_LOW VSS`, in
this order. They are described in the table below.

| pin | direction | active | function |
|---|---|---|---|
| CLK | in | high | read phase while high, write phase while low; 20 ns cycle |
| RD | in | high | read the row in this cycle |
| WR | in | high | write phase in this cycle, if FIRST or not DONE |
| FIRST | in | high | first write cycle: short pulse at VWWL_LOW |
| ROW0..3 | in | high | row address |
| WSEL0..3 | in | high | one-hot word select; bit b of word w is column 4b + w |
| DIN0..3 | in | high | write data |
| DOUT0..3 | out | high | read data, latched at CLK fall, held until RE rises |
| DONE | out | high | every bit of the addressed word equals DIN |
| VDD | supply | | 0.86 to 0.95 V |
| VSS | supply | | ground, the sources and bodies of every NMOS (node 0 in every bench) |
| VWWL_LOW | supply | | underdrive rail, VDD - 0.15 V, from the bench |

Every input is sampled by the macro's own timing after the CLK rise, so it must keep to a setup and
hold pair at the macro's CLK pin. The setup time is negative, because an input may settle after the
CLK rise. RE opens the read path a fixed delay after CLK, so a later ROW would read the old row and
write its data back into the half-selected cells. DOUT and DONE are latched at CLK fall and keep the
last cycle's values until RE rises, which sets the output hold. The pairs and the output hold are kept
in `flow/macro_window.toml`, which the controller's flow and the datasheet both read, and are given
in the table below. The hold does not apply after a cycle with a WWL pulse at VDD (WR high, DONE
low): that pulse ends only after the next CLK rise, so ROW, WSEL, DIN and FIRST must keep their values
through the next cycle, as the write sequence does (datasheet, section 3).

| corner | setup | hold | output hold | from |
|---|---:|---:|---:|---|
| tt, ff_hot, fs_hot | -0.8 ns | 0.1 ns | 1.5 ns | budget of the cycle |
| ss_cold | -2.4 ns | 0.1 ns | 1.5 ns | RE at ss_cold (3.98 ns) less the row decoder (0.99 ns) and 0.5 ns, rounded down |
| sf_cold | -1.8 ns | 0.1 ns | 1.5 ns | RE at sf_cold (3.08 ns) less the row decoder (0.73 ns) and 0.5 ns, rounded down |

The output hold is the fastest RE less 0.25 ns, rounded down to 0.1 ns. Smoke runs with the
controller's edges at each bound of the window, on the extracted macro outside CI, are kept in the run
history (`doc/run_history.md`, section 4), with the runs that measured CLK to DOUT and CLK to DONE.
Those runs, on commits 06d638a and 5aaa5ce, took the schematic read and write columns, before the
column strip was drawn, and were not made again. Their figures are given in the table below.

| corner | RE after CLK | CLK to DOUT | CLK to DONE | first DOUT or DONE edge | last input edge |
|---|---:|---:|---:|---:|---:|
| ss_cold | 3.98 ns | 7.89 ns | 8.09 ns | 4.62 ns | 0.34 ns |
| ff, 0.95 V, 0 C | 1.78 ns | 3.12 ns | 3.20 ns | 2.03 ns | 0.34 ns |
| sf_cold | 3.08 ns | 5.78 ns | 6.00 ns | 3.54 ns | 0.36 ns |

At ss_cold, DOUT and DONE settle 1.9 ns before the CLK fall that latches them. At the fastest point
they hold 0.53 ns beyond the output hold.

A write of N write cycles takes N + 1 clock cycles, because the read that confirms a pulse comes in the next cycle. The cycles
are given in the table below.

| cycle | RD WR FIRST | read phase | write phase |
|---|---|---|---|
| 1 | 1 1 1 | row read, old data | WWL at VWWL_LOW for t_short |
| 2 to 4 | 1 1 0 | read, DONE latched at CLK fall | WWL at VDD if DONE = 0 |
| 5 | 1 0 0 | verify read | none |

Standby is CLK low with RD = WR = 0. The write bit lines are then released, the precharge is off, and
each read bit line is held at its last level by the keepers of its column.

The controller `sram_ctrl` (`rtl/sram_ctrl.sv`) registers a request, drives the macro and reports
rdata, wfail and the write-cycle count. A write whose cell has not flipped after four pulses raises
wfail and is reported as five write cycles.

## 5. The 1-kbit bank
The bank `sram1k` (`cells/sram1k.spice`) wires four unchanged sram256 macros and adds no analog
block. CLK, FIRST, ROW, WSEL and DIN go to all four macros. RD and WR go to each macro on its own, and
the controller asserts them for the addressed macro alone, so the other three see RD = WR = 0 for the
whole operation. Each macro's DOUT and DONE stay on pins of their own, because an idle macro's
latches keep driving their last values and tied outputs would fight. Each macro's VDD and VWWL_LOW
also have pins of their own, which the bank's supply strap joins, so that a bench or a tester reads
each macro's current from its own source.

```
 clock ──────────────────────┬──────────────┬──────────────┬──────────────┐
 sram_ctrl ──ROW,WSEL,DIN,FIRST─┬──────────────┬──────────────┬──────────────┐
 (BANKS = 4)  RD0,WR0 ──► sram256 #0  RD1,WR1 ──► #1  RD2,WR2 ──► #2  RD3,WR3 ──► #3
    ▲                        │              │              │              │
    └──── DOUTn[3:0], DONEn of each macro on its own pins, selected by the registered bank
```

The bank's pins are listed in the table below. The macro's pins of section 4 keep their meaning.

| pin | direction | function |
|---|---|---|
| CLK | in | clock of all four macros, not gated |
| RD0..3, WR0..3 | in | read and write of macro n; at most one pair active |
| FIRST, ROW0..3, WSEL0..3, DIN0..3 | in | shared by the four macros |
| DOUT0_0..3 to DOUT3_0..3 | out | read data of macro n |
| DONE0..3 | out | DONE of macro n |
| VDD0..3, VWWL_LOW0..3 | supply | supply and underdrive rail of macro n, joined by the bank's strap |
| VSS | supply | ground of the four macros |

The controller `sram_ctrl` with `BANKS = 4` takes the word address as bank[7:6], row[5:2] and
word[1:0]. It registers the addressed bank with the request and samples that macro's DOUT and DONE
at the CLK rise, as for one macro, so the selection adds no timing arc at the macro side. With
`BANKS = 1` it is the macro's controller, unchanged. The clock is not gated: a gate would need its
enable before the CLK rise, while the controller's outputs arrive 0.1 to 0.8 ns after it, so a gated
clock would cost a cycle of latency or give the macro that loses its bank a runt pulse. An idle macro
needs no gate for its function, because the write timer takes RE and PRE_B through NAND3s with RD and
its write phase through WR, so no word line, precharge, sense or write driver of an idle macro moves.
Its clock buffers, delay lines and W latch still toggle every cycle, and the shared inputs drive its
predecoders, row latches and write-column muxes.

The bank bench (`benches/bank.sp`) runs the four extracted macros with the controller through
d_cosim for 20 periods at 50 MHz, from the arrays' initial conditions, at the pattern deck's
tolerances. Its program writes every macro with a forced retry in macro 0, reads every macro back,
reads macros 0 and 1 straight after a write to another macro, and alternates two writes and two reads
in macro 3 from 13.5 to 19.5 periods, over which each macro's supply power is averaged from its own
VDD and VWWL_LOW sources. The window follows the deck's period parameter (`.csparam power_from` and
`power_to`). The standby bench (`benches/bank_leakage.sp`) holds the four macros with the
mixed stored pattern at ff_hot. The rows are the project's own, in `signoff/sram1k.toml`. The bank's
results are given in the table below. The figures come from `signoff sim` of the bank at tt and from
`make bank-corners bank-ff-cold` at the other corners and at ff, 0.95 V and 0 C, one run a corner on
the extracted arrays with the schematic columns, before the column strip was drawn. With the window
derived from the period, the bank at tt then gave 76.74 uW and the same other figures (`signoff sim` on
the work tree of commit 2437288, 1,797 s of analysis). The written-out window had ended one point,
10 ps, after the CLK rise (Design failures, entry 41). With the column strip extracted, the CI
script's run of commit 34a9b3e gave at tt 0 errors, 2 write cycles, the retry, 0 mid-level samples and
88.58 uW of bank power (62.58 uW in the active macro and 8.6 to 8.8 uW in each idle one), with
SIGNOFF PASS on the bank's configuration. The other corners were not run again with the strip; the
rise at tt suggests that the bank's power at ff_hot, 95.5 uW before, now lies near or above 100 uW,
where no row holds it.

| corner | errors (reads) | most write cycles | forced retry, pulse | mid-level samples | select conflicts | bank power | CLK to DOUT, DONE | earliest output change |
|---|---:|---:|---|---:|---:|---:|---|---:|
| tt | 0 (5) | 2 | 2 cycles, 0.900 V | 0 of 340 | 0 | 76.7 uW | 4.84, 5.03 ns | 2.99 ns |
| ss_cold | 0 (5) | 2 | 2 cycles, 0.860 V | 0 of 340 | 0 | 68.4 uW | 7.86, 8.18 ns | 4.58 ns |
| ff_hot | 0 (5) | 2 | 2 cycles, 0.950 V | 0 of 340 | 0 | 95.5 uW | 3.29, 3.41 ns | 2.16 ns |
| sf_cold | 0 (5) | 2 | 2 cycles, 0.860 V | 0 of 340 | 0 | 69.4 uW | 5.80, 6.09 ns | 3.49 ns |
| fs_hot | 0 (5) | 2 | 2 cycles, 0.950 V | 0 of 340 | 0 | 88.2 uW | 4.23, 4.36 ns | 2.74 ns |
| ff, 0.95 V, 0 C | 0 (5) | 2 | 2 cycles, 0.950 V | 0 of 340 | 0 | 89.4 uW | 3.16, 3.28 ns | 1.97 ns |

The limits are 0 errors, 1 to 4 write cycles, the forced retry in 2 write cycles, no output
between 20 and 80% of VDD 1 ns before a CLK rise, and at most 100 uW at tt. The CLK-to-output figures
are the latest change of any macro's DOUT or DONE after a CLK rise, up to the CLK fall that closes
the latches, and the earliest change is how long the outputs keep the last cycle's values. At ff, 0.95 V, 0 C the bank's
outputs held 1.97 ns, 0.47 ns beyond the macro's output hold of 1.5 ns. In these
runs ngspice could not evaluate the power window of the deck's measure lines,
which were written with the period parameter that the control section does not take, so those runs
gave no power and their rows stand unjudged there. Their power figures were measured again from each
run's saved waveforms with the deck's corrected lines (`load bank.raw`, then the same `meas` lines),
and the other figures come from the bank's post script run again on each run folder. These runs were
made on the work tree of commit ae2b57e. Each took 1,798 to 1,836 s of analysis and 4,400 to 4,896
points, with eight runs sharing the eight cores.

Each macro's power over the alternating stretch is given in the table below, from the same runs.
Macro 3 is the active one, and macros 0 to 2 are idle.

| corner | macro 0 | macro 1 | macro 2 | macro 3 (active) | idle share | bank |
|---|---:|---:|---:|---:|---:|---:|
| tt | 8.31 uW | 8.32 uW | 8.49 uW | 51.6 uW | 25.1 uW | 76.7 uW |
| ss_cold | 7.03 uW | 7.03 uW | 7.17 uW | 47.2 uW | 21.2 uW | 68.4 uW |
| ff_hot | 11.27 uW | 11.28 uW | 11.81 uW | 61.1 uW | 34.4 uW | 95.5 uW |
| sf_cold | 7.30 uW | 7.31 uW | 7.45 uW | 47.4 uW | 22.1 uW | 69.4 uW |
| fs_hot | 9.96 uW | 9.97 uW | 10.19 uW | 58.1 uW | 30.1 uW | 88.2 uW |
| ff, 0.95 V, 0 C | 9.95 uW | 9.96 uW | 10.32 uW | 59.1 uW | 30.2 uW | 89.4 uW |

An idle macro draws 7.0 to 11.8 uW, because its clock buffers, delay lines and W latch toggle every
cycle and the shared inputs drive its predecoders, row latches and write-column muxes. The bank's
standby current at ff_hot is 3.634 uA against a limit of 4.2 uA (row bank_standby_leakage, `signoff
sim` of bank_leakage on the same work tree, 142 s of analysis): 0.997 uA in macro 0, which read row 3
before standby, and 0.879 uA in each of the other three.

The bank model (`model/sram1k_model.sv`) holds four macro models behind the bank controller. Each
instance draws its cells from the run's seed XORed with its bank index times an odd constant, so the
four macros do not repeat one draw (seeds 1, -1640531536, 1013904227 and -626627310 for run seed 1,
and at ss_cold the four miss maps hold 7, 10, 10 and 13 cells, all different). The controller's Icarus
bench (`make bank-logic`, row bank_logic) made 0 failures in 373,042 checks, over 4,066 reads, writes
of 1, 2, 3 and 4 pulses (3,398, 132, 174 and 132), 184 failed writes and 5,148 changes of bank, with
RD and WR of the idle macros checked every cycle. The planted fault `bank_select_from_request` takes
DOUT and DONE from the macro of the incoming address instead of the registered one, and the bench
catches it. The bank's write-cycle histograms (`make bank-histograms`, `doc/bank_write_cycles.csv`,
model) come from 10,000 random writes and a March C- over the 256 words (1,024 bits) at each corner.
Every write took one write cycle at tt, ff_hot and fs_hot. At ss_cold and sf_cold, 452 of the 10,000
random writes and 90 of the 1,280 March writes took two, and none took more (corner table of the
sign-off run of dcb2eeb; 395 and 80 with the table of the CI run of 1584c6b).

## 6. Layout and simulation cost

`layout/array.py` draws the 8T cell under the kit's logic rules and places it 16 x 16, mirrored so
that neighbours share contacts. The cell is 4.22 x 1.60 um (6.75 um2, against 7 um2 planned and the
kit's own 6T cell of 6.19 um2 under memory rules). The array with its two tap rows is 68.32 x 28.8 um
(1,968 um2). `signoff run signoff/array.toml` passes DRC, LVS, extraction, its far-cell read row and
its planted layout fault. The extracted wiring of a middle line is 10.1 fF on WBL, 12.2 fF on WBLB,
8.5 fF on RBL, 25.1 fF on WWL and 16.5 fF on RWL, against the 10, 10, 10, 7 and 7 fF of the old
estimates. The picture `doc/array_layout.png` is made by `layout/plot_array.py`.

`layout/columns.py` draws the column tile and places it 16 times as the column strip, below the
array's lower tap row, with odd tiles mirrored as the array's columns are. The tile is 4.22 x 26.55 um
(112.0 um2, against the 170 um2 planned), the read column above the write column in six rows of a PMOS
and an NMOS strip, so RBL, WBL and WBLB enter at its upper edge on the array's Metal2 tracks and
RDATA leaves at its lower edge. WSEL0..3, DIN0..3, PRE_B, RE, WDRV, VDD and VSS run along the strip on
Metal3, and each tile taps WSEL[c mod 4] and DIN[c div 4]. The strip's bounding box is 1,808.6 um2
(rows column_area and columns_area of `signoff run signoff/columns.toml`). The drawn core, the array
with the strip abutting it, is 68.32 x 55.35 um (3,782 um2, the bounding box as placed by
`layout/plot_columns.py`, which draws `doc/column_layout.png` and `doc/core_layout.png`). The row
decoder, the WWL drivers, the timer and the word check are not drawn. `signoff run
signoff/columns.toml` passes DRC (the abutted core also gave no marker in a KLayout run of the kit's
deck outside signoff), LVS and extraction of the tile and of the strip, the tile's and the strip's
own rows at every corner, and its planted fault, which swaps the two interleave indices of the select
taps and fails the strip's LVS while every tile alone still matches. Its extraction gives 34.8 fF of
wiring on WDRV, 27.9 fF on RE and 12.4 fF on PRE_B along the strip, and 1.6, 3.9 and 3.0 fF on RBL,
WBL and WBLB inside a tile.

The CI script's run on a clean clone of commit 34a9b3e, with the macro's, the bank's, the array's and
the strip's sign-off side by side on this machine's 8 cores, took 74 minutes in all. Its `make all`
took 4,434 s of wall time and 498.7 core-minutes of CPU, against an aim of 300 (the aim is on
`signoff/pending`). The macro's rows took 3,686 s and its planted faults 723 s, the bank's rows
2,470 s beside them. The array's DRC, LVS and extraction took 36, 6 and 6 s, and the column tile's
and strip's together 28, 4 and 4 s. The script prints each ngspice deck's cost from ngspice's own
accounting, as given in the table below, with the earlier CI run of commit 1584c6b, made before the
strip was drawn and with the macro's sign-off alone on the machine, beside it.

| configuration | bench | runs | time points | analysis CPU, core-minutes | longest run, s | 1584c6b, core-minutes |
|---|---|---:|---:|---:|---:|---:|
| sram256 | pattern | 6 | 136,724 | 274.5 | 2,846 | 179.1 |
| sram256 | halfselect_mc | 200 | 231,624 | 58.9 | 25 | 53.1 |
| sram256 | write_mc | 200 | 507,664 | 23.7 | 10 | 17.8 |
| sram256 | smoke | 1 | 5,440 | 12.6 | 753 | 6.9 |
| sram256 | power | 1 | 7,255 | 10.5 | 629 | 10.0 |
| sram256 | leakage (ff_hot and tt) | 2 | 805 | 3.3 | 100 | 1.7 |
| sram256 | read | 1 | 772 | 2.0 | 119 | 1.8 |
| sram1k | bank | 1 | 4,558 | 39.6 | 2,375 | not run |
| sram1k | bank_leakage | 1 | 404 | 4.0 | 241 | not run |
| columns | columns | 5 | 2,781 | 3.6 | 46 | not built |
| columns | column | 5 | 2,930 | 0.7 | 9 | not built |

The model bench is a command and prints its own CPU: 648 to 761 s of samples and 64 to 116 s of
macro write a corner, 67.8 core-minutes over the five corners (39.3 in the run of 1584c6b), since each
sample now holds the whole column tile. The pattern runs took the same number of points as before and
1.5 times the CPU. Part of that is the extracted strip, and part the bank's and the array's runs on
the same cores, which the earlier run did not have; the two shares were not separated by a run. The
planted faults rerun one row each: the model bench at sf_cold, the smoke bench at tt and the logic
bench. The flow and the logic bench take about a minute each.

The script also places the rows' runs, each with the wall time it took here, on fewer cores in the
order in which they started. That estimate of the macro's rows is 239 minutes on two cores, 120 on
four and 61 on eight, and the bank's 42, 41 and 41. Each run took its time here on a machine whose
eight cores were all busy; on two cores the runs would be shorter, by how much was not measured. On
two cores the sign-off would not fit CI's 120 minutes, and on four it would not either.

## 7. Model and controller flow

The model `model/sram256_model.sv` has the macro's pins and cycle. It takes its inputs at RE rise,
latches DOUT and DONE at CLK fall, and gives the write phase a pulse at VWWL_LOW for t_short when
FIRST is taken, or at VDD up to the next CLK rise when DONE is low. Each cell holds, for each
direction, a first-pulse and a later-pulse write time drawn from a lognormal law, or a miss. The
misses are drawn from their count in the samples, because a cell that missed the first pulse has no
first-pulse write time to fit. A pulse flips a cell whose write time fits in it, so the model decides
how many pulses each write takes. Chosen cells can be made to need exactly 1 to 4 pulses or never to
write (`weaken`), which the controller's testbench uses. A supply out of range, a WSEL that is not
one-hot, or an unknown input gives unknown outputs.

The corner table `model/sram256_corners.svh` is generated from the model bench's logs. The model
bench (`benches/model/model_bench.py`) runs at each corner through the sign-off netlist. It runs 150
fixed-seed samples of the schematic cell with its drawn storage-node wiring (`cells/bitcell_wired.spice`),
its real driver and timer, the extracted column tile and the extracted line loads. A sample is one transient from one
operating point that writes the cell four times, one clock period apart: a short pulse to 1, a VDD
pulse to 0, a VDD pulse to 1 and a short pulse to 0. A sample that misses the short pulse to 1 has
its next phase run again alone (`benches/model/write_form.sp`). The clock period that
separates the phases is read from the VCLK pulse of `benches/model/write_sample.sp`, and the bench
stops if `write_form.sp` clocks at another period or the sample's transient ends before its last phase.
The bench fits the table from the four write times of each sample. It then builds the whole macro from the sign-off netlist and the top's wiring alone and writes
one nominal cell, so the drawn array's and strip's extractions are simulated, and it prints which
array, strip and tile it took (kind, device and wiring-capacitor counts, a hash of its text). In the
sign-off run of dcb2eeb at tt these were the layouts: the array with hash 40cd654a6fc9 and 7,628
wiring capacitors, the strip with 3f58082cd1dc, 560 devices and 2,140 capacitors, and the tile with
325afdb9810e, 35 devices and 128 capacitors, with a write time of 0.486 ns. The rows
model_drawn_strip and model_drawn_tile fail when the strip or the tile was simulated as a schematic.
Last, it runs the model with the new fit and prints first_cycle_error_pct, the model's first-cycle
share against the samples', and the model's largest write-cycle count. In that run a bench cost 14
to 15 core-minutes a corner, 745 to 807 s of it in the samples, against 7.5 to 8.5 core-minutes in
the CI run of 1584c6b: each sample now also holds the tile's read column, and the run shared the
machine with the bank's bench.

The write-cycle histograms (`make histograms`, `doc/write_cycles.csv`, model) come from 10,000 random
writes and a March C- over the 64 words at each corner. Every write took one write cycle at tt,
ff_hot and fs_hot. At ss_cold and sf_cold, 474 of the 10,000 random writes and 22 of the 320 march
writes took two (corner table of the sign-off run of dcb2eeb; 273 and 14 with the table of the CI
run of 1584c6b). These two corners give the same histogram, because their cells are drawn from the
same seed and their miss counts pick the same cells.

The controller's testbench (`benches/logic`, Icarus) drives `sram_ctrl` against the model at tt with
weakened cells, with the controller's edges reaching the model 0.1 ns and then 0.8 ns after CLK. In
each run, 22 directed requests and 2,000 random ones (fixed seed) are checked against a reference
memory. Together the runs made 1,742 writes of one pulse, 66 of two, 90 of three, 66 of four and 94
that failed, and the bench fails if any of these counts is zero. The reset test checks every output
for unknown bits while reset is held and after it is released, with the registers starting unknown.

The model prints a line beginning `sram256_model warning:` whenever it is driven outside its use, and
counts it in a counter of its kind and in the total `warnings`, which a testbench reads through the
instance. The checks only watch, and the model behaves as it did without them. The kinds are listed in
the table below.

| counter | raised when |
|---|---|
| window_warnings | ROW, WSEL, DIN, RD, WR or FIRST changes outside the input window after a CLK rise (0.1 to 0.8 ns at tt, ff_hot and fs_hot, 0.1 to 2.4 ns at ss_cold and 0.1 to 1.8 ns at sf_cold, `model/sram256_window.svh`, generated from `flow/macro_window.toml` by `model/make_window.py`) |
| write_without_read_warnings | WR is high at RE rise and RD is not, so the half-selected cells would be written with a stale read-out |
| select_warnings | WSEL is not one-hot at RE rise while RD or WR is high |
| supply_warnings | VDD, VWWL_LOW or VSS leaves its range of section 4 or is not a number, once for each change of state |

Edges before the first CLK rise are not checked. A real port cannot be X or Z, and an unconnected one
reads 0 V in Icarus and Verilator. An open VDD or VWWL_LOW is therefore reported as 0 V, while an
open VSS cannot be told from a good one. The wrapper `model/sram256_pins.sv` gives the model the
scalar pins of the sram256 subcircuit (ROW0..3, WSEL0..3, DIN0..3, DOUT0..3, DONE) in its order, and
is linted with the model (`make model-lint`).

The warning testbench (`benches/logic/warning_tb.sv`, run with the controller's) drives the model at
tt, the wrapper at tt and ss_cold and the four macros of the bank model from shared inputs. Each of
its 13 cases checks that every instance's counters rose by exactly what the case provokes and no
more. One case makes only legal reads and writes, in which the wrapper's read data and cells are
compared with the model's, and must give no warning. In `make logic` (model) the cases made 1,167
checks with 0 failures, and the controller bench and reset test gave no warning. The bank's bench
(`make bank-logic`) gave none either. The rows logic_model_warnings, logic_warning_cases and
bank_logic_model_warnings hold these counts at 0. With the controller's edges moved to 1.0 ns after
CLK, the controller bench still passed its 29,867 checks, because the model takes its inputs at RE
rise, but the model gave 8,261 warnings (`logic_tb` with `+edge_delay_ns=1.0`, one run outside CI). The
warning testbench adds about 2 s on one core to the logic bench, which now takes 3.5 s.

The flow (`flow/run_flow.py`) takes the controller through the kit's stock OpenROAD flow at a 20 ns
clock with a 5% derate, at the kit's slow and fast Liberty corners, and judges the routed result one
corner at a time. Its constraints read the pairs and the output hold of section 4 from
`flow/macro_window.toml`. The kit's fast corner is held to the pair of ff_hot and its slow corner to
that of sf_cold, the tightest of the slow corners, clock tree included, and DOUT and DONE are taken
as valid from the CLK fall and held for the output hold. Each macro-side output is loaded with the
largest macro input, 21.5 fF on a WSEL pin at ff_hot (20.7 fF at ss_cold), the charge over an edge
divided by VDD on the schematic macro in standby (`flow/macro_input_cap.sp`, run as `make input-cap`
does at ff_hot and ss_cold on commit 06d638a with that deck added, 474 and 499 s of analysis). The
row decoder's delay in the slow pair comes from `make decoder-delay` (schematic). In a `make flow`
run on commit 06d638a with these constraints added, the routed controller had 190 cells and 3,262
um2 of cell area in a die of 14,676 um2, with the outputs at 0.317 to 0.359 ns (fast) and at most
0.851 ns (slow), and the worst slack 0.325 ns (slow) and 0.136 ns (fast), both hold. The flow takes
about a minute.

The bank's controller (`rtl/sram_ctrl.sv` with BANKS = 4) has a flow of its own, the bench bank_flow
of `signoff/sram1k.toml` (`flow/run_flow.py --banks 4`, also `make flow-bank`, design nickname
sram_ctrl_bank, `flow/bank_config.mk`, into build/flow_bank). Its run folder is its own, so it runs
beside the macro's flow. Each macro of the bank is an sram256 on the bank's CLK with no drawn wiring
between the macros, so the controller holds the same pairs and output hold at each macro's pins, with
ROW, WSEL, DIN and FIRST loaded by four macro inputs and each RD and WR by one. The rows
bank_flow_routed, bank_flow_slack_slow, bank_flow_slack_fast and the three bank_flow_window rows take
the macro's flow bounds, and `tests/test_flow.py` holds the window rows of both configurations to the
pairs of `flow/macro_window.toml`. In `signoff sim signoff/sram1k.toml bank_flow` with the flow and RTL
of commit 020a587, the bank's controller routed with 0 violations, 269 cells and 4,658 um2 of cell area
in a die of 19,026 um2, with the outputs at 0.321 to 0.388 ns (fast) and at most 0.917 ns (slow), and
the worst slack 0.446 ns (slow) and 0.186 ns (fast), both hold. Every row was met. The flow took 77 s
and 101 s of CPU.

## 8. Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, the sizes' reasons beside the devices |
| sizing/ | numpy scripts that build the sizing and line-load tables, and the tables (generated) |
| layout/ | the gdstk scripts of the array and of the column tile and strip, and their pictures' generators |
| crossings/ | configuration of the wire-cap against transistor crossings |
| rtl/ | the controller sram_ctrl |
| model/ | the real-number model, its scalar-pin wrapper, its corner table (generated) and their generators |
| flow/ | the controller's OpenROAD flow script, settings and constraints |
| benches/ | ngspice decks of the sign-off benches; co-simulation top, programs and make fragment in benches/cosim and mk/; the model bench in benches/model; the controller's Icarus testbench, reset test and the model's warning testbench in benches/logic |
| sram_measure/ | measurement code that the benches' post scripts run, and the datasheet's generator |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, the write-cycle histograms (generated) and the datasheet (generated, in doc/datasheet) |

## 9. Not done yet

Every part of the specification is built. `signoff/pending` holds rows of the project's own: the CI
script's CPU against its aim (section 6), the extraction's nominal wiring at the slow and fast
corners, an open item of the sign-off tool with its stand-in (`make heavy-wiring`), and the margin of
DOUT and DONE before the CLK fall at ss_cold against the cycle budget.
Of what is built, these were not done:

- The row strip of the drawn periphery (the row decoder's row stage, the RWL drivers and the WWL
  drivers on the array's row pitch) is not drawn, nor are the predecoders, the timer and the word
  check. Their findings of the design review (DR-29 for RWL, DR-30 and DR-31) have no covering test
  yet, and the planted driver fault still patches the schematic WWL driver.
- At ss_cold DOUT and DONE settle 1.33 and 1.18 ns before the CLK fall that latches them, against
  the cycle budget's 2 ns (`signoff/pending`). The slower read through the extracted strip took
  about 0.8 ns of the margin. No row holds the budget, and the read path was not resized.
- The full VDD pulse, from WEN rise to CLK rise, is 5.9 ns at ss_cold and 7.0 ns at tt on the
  column bench since WEN waits for the bit lines to settle (Design failures, entry 40), against the
  8 ns that the cycle budget planned.
- The CLK to DOUT figures at ff, 0.95 V, 0 C and the input window's smoke runs (section 4) were made
  before the column strip was drawn and were not made again. The ss_cold and sf_cold figures of the
  smoke bench with the strip are in the run history (section 5).
- The bank is not drawn beyond its four arrays: no bank layout, supply strap or wiring between the
  macros was drawn or extracted, and the bank benches take the macros' pins straight from ideal
  sources.
- The bank bench judges its rows at tt in CI. Its runs at the other four corners and at ff, 0.95 V,
  0 C are outside CI, and their power was measured again from their saved waveforms (section 5).
  Those runs predate the column strip and were not made again with it.
- The bank's program runs five writes and five reads in 20 periods. A March test over the bank was
  run on the bank model only.
- Starting from the initial conditions instead of an operating point ended the leakage bench's
  stuck operating point (Design failures, entry 19). It was not tried in the other decks, whose
  operating points finish.
- No row checks the edges of WDRV. That WDRV now rises only in the write phase was seen on saved
  waveforms of smoke and write_mc runs outside CI (design review, R3-1).
- The excursion of the released write bit lines was measured in a smoke run. Standby straight after
  a write was not simulated; the leakage bench starts from its stored state and writes nothing.
- The drawn array is judged without mismatch. The two mismatch benches use the schematic cell with
  its drawn storage-node wiring and the extracted line loads, with the extracted column tile
  (write_mc) or column strip (halfselect_mc).
- The stops of the extracted macro with 'timestep too small' came where a step spans a chain of
  switching gates (Design failures, entries 31 and 32), and ngspice did not recover from a failed
  step. That it cannot recover because a device loaded through OSDI is linearised at the failed
  iterate was read in ngspice's source, not shown by a run, and which device's iterate fails first
  was not found. The decks avoid the stops with their settings (a largest step of 0.1 ns, rshunt and,
  for the long co-simulated runs, xtrtol = 7); the circuit is unchanged. The March program with the
  tight truncation control of the smoke and power decks stopped at sf_cold as RE fell, with steps of
  16 to 54 ps, and that stop was not explained further. The smoke and power decks keep that control,
  run at tt only, and have not stopped there.
- The model's agreement with the extracted macro's nominal first-cycle write time now reads 4.2,
  6.8, 0.9, 10.0 and 2.0% at tt, ss_cold, ff_hot, sf_cold and fs_hot (sign-off run of dcb2eeb),
  against 3.8, 11.8, 1.7, 14.5 and 2.8% in the CI run of 1584c6b. The samples' drawn loads now keep
  their nominal value at every corner as the extracted wiring does (design review, DR-27), but the
  same change of commit also drew the column strip and moved WEN later, so the share of each was
  not separated by a run. The extraction's wiring itself stays nominal at the slow corners, an open
  item of the tool whose stand-in is `make heavy-wiring`.
- The pattern runs about 7.5 cycles past the end of its program at 50 MHz (at sf_cold the program
  finished at 1,810 ns of 1,960 ns), a margin for writes that take more cycles than the forced
  retry; it was kept.
- The flow's budgets on the system-side ports (inputs arriving from 0 to 4 ns after CLK, outputs
  needed 4 ns before the next edge) are the project's own choice, since the processor side is not
  specified.
- The model has no half-select disturb and no read failure, since neither the half-select nor the
  read benches showed one.
