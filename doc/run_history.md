# sram256 run history

This record keeps the runs of the macro outside CI and the steps that brought its sign-off to its
present cost. The figures of the present sign-off are in the README and the datasheet.

## 1. Nominal write and crossings of the specification's range

The nominal cell, without mismatch, writes in the first pulse at every corner. The write_mc bench
without mismatch (`signoff sim` with `--samples 0` on commit 70e433c, schematic cell with the
extracted line loads, one run at each corner) gives the figures in the table below.

| corner | first-cycle write time | t_short |
|---|---:|---:|
| tt | 0.55 ns | 3.15 ns |
| ss_cold | 1.73 ns | 4.57 ns |
| ff_hot | 0.24 ns | 2.48 ns |
| sf_cold | 1.00 ns | 3.56 ns |
| fs_hot | 0.35 ns | 3.05 ns |

The crossings of the specification's range were run on the extracted array with `signoff sim`, one
bench at one corner, outside CI (`make crossings` holds the list). Their results are given in the
table below.

| run | corner | result |
|---|---|---|
| smoke | ff, 0.95 V, 0 C | 0 errors, retry in 2 write cycles, second pulse 0.973 V, RE 1.78 ns after CLK, 1.44 ns after the last input edge |
| smoke, controller edges 0.79 ns after CLK | ff, 0.95 V, 0 C | 0 errors, RE 1.79 ns after CLK, 1.01 ns after the last input edge |
| smoke | ff_hot with vdd = 0.86 | 0 errors, retry in 2 write cycles, second pulse 0.88 V |
| smoke, slow transistors, best-case wiring | ss_cold_bcs | 0 errors, retry in 2 write cycles, second pulse 0.877 V, RE 3.98 ns after CLK, 3.64 ns after the last input edge |
| smoke, fast transistors, worst-case wiring | ff_hot_wcs | 0 errors, retry in 2 write cycles, second pulse 0.972 V, RE 1.97 ns after CLK, 1.63 ns after the last input edge |
| write_mc, 200 samples | sf_cold | 1 to 2 write cycles, first-cycle yield 0.955, first-cycle write time 0.69 to 2.86 ns, t_short 3.26 to 3.93 ns |
| halfselect_mc, 200 samples, deck of commit 1584c6b | fs_hot | 0 flips, smallest Q - QB 0.939 V (0.938885 V), 220,154 points, 2,507 s of analysis; 0.938 V with the earlier deck and the cell without its storage-node wiring |
| pattern, 0.81 V, 25 MHz, deck before rshunt | ss_cold, ff_hot, fs_hot | 0 errors, 2 write cycles at most, retried pulse 0.828, 0.829, 0.826 V |
| pattern, 0.81 V, 25 MHz, deck before rshunt | sf_cold | no figure: stopped with 'timestep too small' at 3.026 us (Design failures, entry 20) |
| pattern, 0.81 V, 25 MHz, deck with rshunt = 1e12 | sf_cold | 0 errors, 2 write cycles at most, retried pulse 0.830 V (Design failures, entry 20) |
| march (March C- over words 0 to 3 of rows 0 and 15, `make march`) | sf_cold | 0 errors over 40 checked reads, 40 writes each in one write cycle, 30,056 points, 3,023 s of analysis |
| march | fs_hot | 0 errors over 40 checked reads, 40 writes each in one write cycle, 31,050 points, 2,131 s of analysis |
| smoke with the write bit lines saved | ff_hot | released bit lines from -0.131 to 1.060 V; they matter little for standby_leakage (Design failures, entry 18) |

The wire-cap crossing corners are in `crossings/passives.toml`. Only the capacitors that the
periphery's netlists place follow the wire-cap corner there; the extracted wiring of the array is a
fixed value. The first row and the two rows at 0.81 V were run on commit 6922d75, the halfselect_mc
row and the March row at fs_hot on commit 1584c6b, the March row at sf_cold on the work tree from
which commit 5b7bd71 took the March bench, and the others on commit 65daadc, whose decks and
netlists for those benches are the same as 6922d75's.

## 2. Transient settings of the co-simulated decks

The tran settings of the co-simulated decks were compared on the 98-cycle pattern at tt (schematic
array), as given in the table below. The write times are those of two cells over six writes.

| setting | points | analysis | write times against the tight run |
|---|---:|---:|---|
| tight: 0.1 ns step, reltol 1e-4 | 77,021 | 4,719 s | reference |
| 0.1 ns step (previous decks) | 38,048 | 2,315 s | +1 to +3.5% |
| 1 ns largest step | 28,123 | 2,140 s | +1 to +3.5% |
| 0.1 ns step, xtrtol 7 | 22,930 | 1,543 s | +2.5 to +8.6% |
| 1 ns largest step, xtrtol 7 | 12,149 | 1,140 s | +5 to +14% |

The 1 ns step with xtrtol 2, 3 or 7, and a 0.5 ns step with xtrtol 7, stopped with 'timestep too
small' at tt or at other corners, and the 1 ns step alone stopped at sf_cold and fs_hot on the
extracted macro. The decks therefore keep a step of period/200 (0.1 ns at 50 MHz, 0.2 ns for the
25 MHz stretch). On the extracted macro this step too stopped at sf_cold, when a Newton iterate went
NaN, until the pattern deck put 1 Tohm from every node to ground (rshunt = 1e12, Design failures,
entry 20). The smoke and power decks keep the trtol of 1 that ngspice sets in a deck with d_cosim
devices, since the smoke bench's timing figures are edge times. The pattern deck, whose figures are
errors, write-cycle counts and the plateau of the retried pulse, sets xtrtol = 7, ngspice's default
trtol, with the step of period/200 and rshunt; at tt, sf_cold and fs_hot on the extracted array it
ran to the end of each run at 50 MHz and at 0.81 V in 22,342 to 24,290 points and 1,852 to 1,957 s
of analysis, with the same errors and write cycles as the earlier deck (Design failures, entry 30).

## 3. Cutting the sign-off's CPU

Against the CI run of commit 359af3d (5,055 s, 450.2 core-minutes), the cut is 116 core-minutes:

- halfselect_mc at the default reltol with rshunt, its 0.1 ns largest step and its stop at its last
  check: 53.1 core-minutes against 102.5, all 200 samples at ff_hot with 0 flips (Design failures,
  entry 32);
- the model bench with one transient from one operating point a sample: 39.3 core-minutes against
  60.1 (Design failures, entry 34);
- the planted model fault aimed at a row of sf_cold alone: one model-bench run, 442 s for the three
  faults against 786 s;
- the long runs first in the locked order of the rows, so that the stretch pattern no longer runs
  almost alone at the end: 2,449 s of rows against 4,199 s.

The six pattern runs took 21,622 to 23,910 points and 1,746 to 1,836 s of analysis each. They take
179 of the 334 core-minutes and bound the figure: their step is held at 0.1 ns, since a 1 ns largest
step stopped with 'timestep too small' at sf_cold (Design failures, entry 31) and a 0.2 ns step took
the same CPU in fewer points (entry 35), and their length and count are the locked rows'. A 0.2 ns
largest step in halfselect_mc took 28% fewer points and 12% less CPU, but one of 200 samples stopped
(entry 32).

## 4. Input window and output timing

The output hold is the fastest RE, 1.78 ns after CLK at ff, 0.95 V, 0 C (crossing run smoke_ff_cold),
less 0.25 ns, rounded down to 0.1 ns. At the fastest point, with the controller's edges placed 0.79 ns
after CLK, RE rose 1.79 ns after CLK, 1.01 ns after the last input edge, and smoke passed (crossing run
smoke_ff_cold_late, extracted array). With the controller's edges 2.39 ns after CLK at ss_cold, RE
rose 4.02 ns after CLK, 1.64 ns after the last input edge, and smoke passed with 0 errors over 4
checked reads and the retry in 2 write cycles (crossing run smoke_ss_cold_window_late, extracted
array, on the work tree of commit 9a7aa1e with the result sampling of Design failures, entry 22). With
the edges 0.15 ns after CLK at ss_cold, smoke also passed (smoke_ss_cold_window_early). The sf_cold
pair comes from smoke at sf_cold and at sf_cold with best-case wiring (RE 3.078 and 3.076 ns after
CLK, crossing runs smoke_sf_cold and smoke_passives) and from the row decoder deck at sf_cold
(0.731 ns, `make decoder-delay`, schematic), run on commit 5aaa5ce with the sf_cold_bcs corner added
to the crossing corners. With the controller's edges 1.77 ns after CLK at sf_cold, RE rose 3.13 ns
after CLK, 1.37 ns after the last input edge, and smoke passed with 0 errors over 4 checked reads and
the retry in 2 write cycles (crossing run smoke_sf_cold_window_late, extracted array, commit 5aaa5ce).

CLK to DOUT and CLK to DONE were measured on the smoke bench's waveforms, from the CLK rise to the last
DOUT or DONE edge before the CLK fall (`sram_measure.post` with `--timing`). The runs were `signoff
sim signoff/sram256.toml smoke --corner ss_cold` and `--corner ff_hot --at temp=0` on commit 06d638a
with DOUT and DONE added to the smoke deck's saved nodes (runs smoke_ss_cold and smoke_ff_cold,
extracted array, controller edges at the deck's cosim_delay of 200 ps), and the sf_cold row comes from
the sf_cold run above. Every run gave 0 errors over 4 checked reads and the retry in 2 write cycles.

## 5. Slow corners with heavier drawn wiring

Signoff writes the wiring capacitors of a drawn cell's Magic extraction at their nominal values at
every corner, while the kit's cparasitic loads follow the corner's cap key (1.1 at wcs). The slow
corners of the extracted macro therefore see nominal drawn wiring. `make heavy-wiring` stands in for
them outside CI. It runs the read and smoke benches at ss_cold and sf_cold with `signoff sim`, then
runs each of those decks again, by signoff's own command line, with every wiring capacitor of every
extracted cell scaled by 1.1 (7,628 capacitors of the array in each deck). A deck with no such
capacitor, a stopped run or a failed measure makes the target fail.

The target was run on the tree of commit 6e917b4, whose uncommitted changes touched only the README,
the CI script and the open items, with the array and the column strip extracted and the other blocks
schematic. Its figures are given in the table below, and `doc/heavy_wiring.csv` holds every figure of
the four benches with its row and verdict.

| bench | corner | figure | nominal wiring | wiring x 1.1 | row and limit |
|---|---|---|---:|---:|---|
| read | ss_cold | read access | 1.687 ns | 1.790 ns | read_access, at most 10 ns |
| read | sf_cold | read access | 1.190 ns | 1.259 ns | read_access (set at ss_cold), at most 10 ns |
| smoke | ss_cold | errors, retried write's cycles, its plateau | 0, 2, 0.86 V | 0, 2, 0.86 V | rows set at tt: 0, 2, at least 0.84 V |
| smoke | ss_cold | CLK to DOUT, CLK to DONE | 8.67, 8.82 ns | 8.85, 8.98 ns | none |
| smoke | sf_cold | errors, retried write's cycles, its plateau | 0, 2, 0.86 V | 0, 2, 0.86 V | rows set at tt: 0, 2, at least 0.84 V |
| smoke | sf_cold | CLK to DOUT, CLK to DONE | 6.33, 6.50 ns | 6.45, 6.61 ns | none |

The heavier wiring slows the read by 6.1% at ss_cold and 5.9% at sf_cold and CLK to DOUT by about
2%, and leaves the RE delay and the input margin within 0.2%. Every write of the smoke bench
completes, the starved one by its VDD retry in the second cycle. Each deck had 9,768 extracted wiring
capacitors scaled (7,628 of the array and 2,140 of the strip). An earlier run of the target on commit
189c13f, with the array alone extracted, gave read access of 1.471 and 1.029 ns nominal and 1.543
and 1.080 ns heavier, and the same smoke results. The target takes about 23 minutes of wall time on
two cores (about 46 core-minutes of CPU in the earlier run, build included).
