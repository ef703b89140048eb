# sram256

sram256 is a 256-bit, bit-interleaved 8T SRAM macro on IHP SG13G2 (sg13_lv devices only) for the
data scratchpad of a low-voltage sensing processor. Every cell writes at 0.9 V, interleaving
included, through adaptive write word-line (WWL) pulse width and voltage modulation. The first write
cycle gives a short WWL pulse at the underdrive rail VWWL_LOW (VDD - 150 mV). A cell that has not
flipped gets a WWL pulse at VDD for the whole write phase in the next cycle, at most four pulses in
all. The half-selected columns of the row are written back with their own read-out, so a
half-selected cell is rewritten with its own value. The macro works from 0.86 to 0.95 V and 0 to 85 C at 50 MHz.

The circuits are hand-written SPICE sized from gm/ID, delay, off-current and write-margin tables that
numpy scripts build from ngspice sweeps. The write-cycle controller is synthesisable SystemVerilog and
runs inside ngspice through d_cosim and Verilator.

## 1. Block diagram

The macro top `sram256` only wires the blocks below. The controller is not part of the macro.

```
 bench clock ──► write_timer ──RE,PRE_B,WDRV,WEN,HI──────────────────────────────┐
 controller ──ROW[3:0]──► row_decoder ──RWL[15:0]──────────►┌──────────────┐     │
 (SystemVerilog,           │  SEL[15:0]                     │  array       │     │
  d_cosim)                 └──► wwl_driver x16 ──WWL[15:0]─►│  16 x 16 8T  │     │
   ▲  WSEL,DIN,RD,WR,FIRST              ▲ VDD / VWWL_LOW    └─┬──────┬─────┘     │
   │                                                  RBL[15:0]  WBL,WBLB[15:0]  │
   │                                   read_column x16 ◄──┘      └── write_column x16
   └──── DOUT[3:0], WRITE_DONE ◄── word_check ◄── RDATA[15:0] ────────► (write-back)
```

The blocks and their device counts are listed in the table below. Each is one file in `cells/`.
`gates.spice` holds the static gates that the periphery blocks share.

| block | count | devices each | function |
|---|---:|---:|---|
| bitcell | 256 | 8 | 8T cell, read stack RBL-RA(RWL)-RD(QB)-VSS |
| array | 1 | 2,048 | 16 x 16 cells with cparasitic word-line and bit-line loads |
| row_decoder | 1 | 208 | static 4-to-16 from two 2-to-4 predecoders, RWL gated by RE |
| wwl_driver | 16 | 33 | row latch, VDD or VWWL_LOW pull-up chosen by HI, NMOS pull-down |
| read_column | 16 | 15 | RBL precharge, high and low keepers, skewed sense, read latch |
| write_column | 16 | 20 | CS ? DIN : RDATA, WBL and WBLB drivers released outside WDRV |
| word_check | 1 | 182 | word mux, XOR against DIN, DONE and DOUT latches |
| write_timer | 1 | 94 | RE delay, precharge pulse, WDRV, WEN with t_short, HI |
| sram256 | 1 | 3,620 | the macro |

## 2. Results

Every figure below is from the schematic, with estimated wire loads, simulated by `signoff sim` on
one bench at one corner (section 3 gives the command). None is from an extracted layout, since the
array is not drawn yet. The results are given in the table below.

| row | limit | figure | corner | run |
|---|---|---|---|---|
| function_typical (smoke.errors) | 0 | 0 | tt | smoke bench |
| retry_typical (write cycles of the starved write) | 2 | 2 | tt | same bench run |
| retry_typical_vdd_pulse | >= 0.84 V | 0.90 V | tt | same bench run |
| read_access | <= 10 ns | 1.66 ns | ss_cold | read bench |
| write_mismatch (200 samples) | 1 to 4 | 1 to 2 | ss_cold | write_mc bench |
| first_cycle_yield (stretch) | >= 0.9 | 0.965 | ss_cold | same bench run |
| standby_leakage | <= 2 uA | 0.99 uA | ff_hot | leakage bench |
| active_power | <= 100 uW | 58.7 uW | tt | power bench |
| pattern_readback, pattern_write_cycles | 0, 1 to 4 | 0, 2 | each of the five | pattern bench |
| retry_pattern, retry_pattern_vdd_pulse | 2, >= 0.84 V | 2, 0.87 V or more | each of the five | same bench runs |
| pattern_low_supply (stretch, 0.81 V, 25 MHz) | 0 | 0 | each of the five | same bench runs |
| halfselect_mismatch (200 samples) | 0 flips | 0 flips, smallest Q - QB 0.934 V | ff_hot | halfselect_mc bench |

The nominal cell, without mismatch, writes in the first pulse at every corner. The write_mc bench
without mismatch (`--samples 0`, schematic) gives the figures in the table below. The last corner is
a crossing of the specification's range, taken as ff_hot with temp = 0.

| corner | first-cycle write time | t_short | half of t_short |
|---|---:|---:|---:|
| tt | 0.38 ns | 3.15 ns | 1.58 ns |
| ss_cold | 1.16 ns | 4.57 ns | 2.29 ns |
| ff_hot | 0.18 ns | 2.48 ns | 1.24 ns |
| sf_cold | 0.76 ns | 3.56 ns | 1.78 ns |
| fs_hot | 0.25 ns | 3.05 ns | 1.53 ns |
| ff, 0.95 V, 0 C | 0.20 ns | 2.10 ns | 1.05 ns |

RE rises 1.83 ns after CLK at ff, 0.95 V, 0 C and 4.02 ns after it at ss_cold (read bench, schematic),
so DOUT and DONE are held for at least 1.8 ns after CLK rise, and RE rises at least 1.0 ns after the
latest address edge that the input window allows. The underdriven word line is within
0.01 mV of VWWL_LOW half-way through t_short at ss_cold (write_mc bench).

The crossings of the specification's range were run once outside CI, each with `signoff sim` on the
schematic. Their results are given in the table below.

| run | corner | result |
|---|---|---|
| smoke | ff, 0.95 V, 0 C (ff_hot with temp = 0) | 0 errors, retry in 2 write cycles |
| smoke | ff_hot with vdd = 0.86 | 0 errors, retry in 2 write cycles |
| write_mc, 200 samples | sf_cold | 1 to 2 write cycles, 95% in the first |
| halfselect_mc, 200 samples | fs_hot | 0 flips in 199 samples; sample 100 stopped with ngspice's 'timestep too small' and gave 0 flips when rerun by hand with reltol = 1e-4 |
| pattern at 0.81 V and 25 MHz | each of the five | 0 errors |

The leakage bench holds three macros in standby after a read of a 1 and an idle cycle. At ff_hot
(schematic) the all-0 array draws 0.83 uA, the all-1 array 0.92 uA and the array with eight rows of
each value 0.99 uA, which is the figure judged.

## 3. Quick start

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
list of open items, `signoff/pending`, which CI prints on every run. This first cut ends `SIGNOFF OPEN`.

One bench at one corner, as the figures of section 2 were made, with `--samples 0` for a mismatch
bench without mismatch and `--at temp=0` or `--at vdd=0.86` for the crossings:

```
make sim BENCH=smoke CORNER=tt
signoff sim signoff/sram256.toml write_mc --corner ss_cold --samples 0
```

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
| VDD, VSS | supply | | 0.86 to 0.95 V |
| VWWL_LOW | supply | | underdrive rail, VDD - 0.15 V, from the bench |

The controller's outputs must settle at the macro's inputs 0.1 to 0.8 ns after the external CLK rise
at every corner, clock-tree delay included, and the flow that hardens the controller must constrain
them so. RE opens the read path a fixed delay after CLK, so a later ROW would read the old row and
write its data back into the half-selected cells. A write of N write cycles takes N + 1
clock cycles, because the read that confirms a pulse comes in the next cycle. The cycles are given
in the table below.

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

## 5. Simulation cost

The macro has 3,620 devices. In the CI run of `signoff run` on a clean clone, the smoke bench at tt
took 5,631 accepted points and 444 s of ngspice analysis time, and the pattern bench at tt 27,852
points and 2,077 s. One write_mc sample at ss_cold took 5.5 s and one halfselect_mc sample at ff_hot
18.5 s.

The whole `signoff run` took 4,870 s (81 minutes) of wall time on 8 cores in CI on a clean clone,
which misses the 30-minute aim. The five pattern runs take about 31 minutes side by side. The tool
then runs the low-supply stretch pattern, whose cycle is twice as long, alone for about 50 minutes.

## 6. Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block, the sizes' reasons beside the devices |
| sizing/ | numpy scripts that build the sizing tables, and the tables (generated) |
| rtl/ | the controller sram_ctrl |
| benches/ | ngspice decks of the sign-off benches; co-simulation top, programs and make fragment in benches/cosim and mk/ |
| sram_measure/ | measurement code that the benches' post scripts run |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review and design failures |

## 7. Not done yet

The array is not drawn, so every figure is from the schematic. The real-number model of the macro,
the controller's logic bench and reset test, its OpenROAD flow, the datasheet, and the faults that
guard them are not built. The pattern bench runs about 70 clock cycles, not 100, to keep CI inside its
time limit. Every open item is listed with its reason in `signoff/pending`.
