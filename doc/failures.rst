Design failures
===============

Each failure met while building the macro is kept here with its cause and
the fix, in the order in which it was met.

1. Delay-line parameter taken as a function
-------------------------------------------

The delay stage of ``gates.spice`` first named its NMOS length ``ln``.
ngspice read ``{ln}`` as the natural-logarithm function and stopped with an
expression error at every instance. The parameter is now ``length``.

2. Delay lines slower in the timer than on their own
----------------------------------------------------

The first write timer was sized from single-stage runs in which the stage was
driven by an ideal edge and loaded by one inverter. In the macro at tt the RE
delay came out at 3.3 ns, WEN rose 2.2 ns after CLK fall and the short pulse
lasted 3.7 ns, each about 1.5 times the stage figure, because the stages are
driven by minimum clock buffers and loaded by the NAND gates after them. The
three gate-oxide loads were cut (RE 1.8 to 1.5 um square, WEN start 1.2 to
0.8 um, short pulse 2.2 to 1.9 um).

3. WDRV hold of the wrong polarity
----------------------------------

The hold that keeps the write drivers on past CLK rise first gated WDRV with
the inverted hold node, which would have driven the bit lines during the read
phase and released them during the write phase. It was found by reading the
netlist before the first simulation, and a second inverter now restores the
polarity.

4. Co-simulation outputs above bit 31
-------------------------------------

ngspice's Verilator shim tests each output bit with a shift of an ``int``, so
bits 32 to 37 of the controller's 38-bit output vector (read data bit 3,
wfail, the write-cycle count and the end flag) came out wrong. The build makes
a copy of the shim with 64-bit shifts in ``build/cosim/shim`` and puts it first
on the ngspice source path for ``vlnggen``, and fails if a 32-bit shift is left.

5. Simulation cost above the plan
---------------------------------

The plan counted 14 us of one core per device and time step. The first macro
run at tt took about 0.2 s per accepted point, three times that, because each
point needs two to three Newton iterations and the operating point with the
array's 512 initial conditions took 330 iterations. KLU cut the whole run by a
third, and the decks now use it.

6. Write drivers released before the word line fell
---------------------------------------------------

The first write_mc run at tt showed the cell written back to 0 at the end of
the fourth pulse of a write to 1. The bench changed DIN 0.3 ns after CLK rise,
as the controller may, while WWL fell only 1.15 ns after CLK rise, and the
WDRV hold of about 0.4 ns had already let the data through. In the macro the
controller never changes DIN after a pulse (the next cycle repeats the write
or verifies it), so the bench was wrong to change it there, and it now has the
controller's verify cycle with WR low. The hold was still shorter than the
word line's fall, against the plan's rule that WDRV covers WEN on both edges,
so its stage load went from 1 um to 1.1 um square with L from 0.5 um to 1 um.

7. Measurement messages read as tool errors
-------------------------------------------

The post script listed each read mismatch or failed write on a line that began
with ``error:``. The sign-off tool takes such a line as a broken script, so a
bench with a real miss reported no figure at all instead of a non-zero error
count. The lines now begin with ``miss:``.

8. Deck measures that failed in the control block
-------------------------------------------------

The power deck first computed its figure with a ``.meas ... param`` line,
which ngspice evaluated a second time after ``write`` and then reported as
failed. The leakage deck compared values with ``<`` and ``>``, which the
control language takes as redirection. Both decks now measure with ``meas``
inside the control block and compare with ``lt`` and ``gt``.

9. A weaker write driver that still wrote
-----------------------------------------

The planted fault was first a write-column pull-down drawn ten times too
long, then at 0.15/1 um and 0.15/13 um. Each still wrote the cell, in the
first pulse or in the VDD pulse after it, because the VDD pulse and the
opposite bit line carry the write, and the smoke bench writes only 0 to 1,
which the faulty pull-down never serves. The fault now slows the VDD pull-up
of the word-line driver (``l=13u`` for ``l=0.13u``), so the write whose first
pulse the bench starves cannot be finished and raises wfail.

10. t_short under 2 ns at the fastest point
-------------------------------------------

write_mc at ff, 0.95 V, 0 C gave t_short = 1.95 ns, under the 2 ns of the edge
budget. The short-pulse stage load went from 1.9 um to 2 um square, which
gives 2.10 ns there and 4.57 ns at ss_cold, inside its 5 ns.

11. Time step too small in one half-select sample
-------------------------------------------------

In the halfselect_mc crossing run at fs_hot, sample 100 of 200 stopped at CLK
fall with ngspice's 'timestep too small' on the clock node. The same deck with
reltol = 1e-4 ran through and gave no flip. The tighter tolerance costs about
half again the CPU time of each sample, so the deck keeps the default and the
case stands in the list of open items.

12. Metal1 pads too close on the diagonal
-----------------------------------------

The first array from the layout script failed KLayout's M1.b 1,024 times, four
times in every cell. The bit-line pads on the upper cell edge had been drawn
0.32 um tall to meet the Metal1 area rule, and their corners came within
0.15 um of the word-line contact pads, because the spacing had been worked out
in x and in y alone. The pads are now 0.21 um bars stretched in x, which keeps
0.19 um to the word-line pads. The same run failed pSD.c1 where the substrate
tie strips end, since their implant stopped flush with the Activ, and the
implant now runs 0.4 um past both ends of the array.

13. Bench word line twice as fast as the drawn one
--------------------------------------------------

With its estimated 13 fF load, the word line of write_mc rose from 10 to 90 %
in 525 ps at ss_cold, against 963 ps in the macro on the extracted array. The
estimate held the other cells' access gates and a short wire, while the drawn
word line carries 25 fF of wiring, most of it coupling to the neighbouring
word lines, RWL and the bit lines that cross it. The mismatch benches now
take every line load from the extraction plus the other cells' device charge
(``sizing/line_loads.py``), and the bench rises in 1055 ps.

14. Bench loads heavier than the extraction at ss_cold
------------------------------------------------------

With the extracted loads, the word-line rise of write_mc was still 9.5 %
slower than the macro's at ss_cold. The cparasitic loads follow the cap
corner (1.1 at ss_cold), while Magic's wiring capacitors in the extracted
array are plain capacitors that do not. The same bench with its array loads
divided by 1.1 agreed within 1.2 %. The benches keep cparasitic, so they
stay the slower of the two, and the macro's extracted wiring reads 10 %
light at the worst-case cap corner.

15. Bit-line settling stuck on the time step
--------------------------------------------

The first comparison of bit-line settling gave 535.1 ps for two write_mc runs
whose WBLB loads differed by 10 %. The settling time was taken at the last
time point outside the band, and the deck steps at up to 0.1 ns on the slow
tail. The crossing of the band is now interpolated on the log of the distance
to the final level.

16. WDRV pulse at the start of every write
------------------------------------------

In the smoke bench at tt (schematic), WDRV was high from 91.15 to 92.04 ns
and from 131.13 to 132.04 ns, in the read phase of each write's first cycle,
with no word line up. Every write column drove its bit lines, the
half-selected ones with a read-out latched in an earlier cycle. The hold gate
took the live write request W with the delayed clock H1T, and W rises with
FIRST about 0.6 ns after CLK rise, while H1T is still high. The same gate
ended WDRV as soon as WR fell after a write's last pulse. In write_mc the bit
lines were then released before WWL fell below 10% of VDD, by 0.02 ns at ff,
0.95 V, 0 C and by 0.53 ns at ss_cold. W is now latched while CLK is low, and
the hold takes the latched request, so it only extends a WDRV that the write
phase turned on. In the same runs WDRV now rises only in the write phases
(101.17, 141.18 and 161.18 ns in smoke) and falls 0.60 ns after WWL at ff,
0.95 V, 0 C and 1.09 ns after it at ss_cold. The power bench at tt reads
55.2 uW against 58.8 uW. The latch loads CLKB and CLKI, so WDRV rises up to
40 ps later and leads WEN by 0.34 ns at ss_cold (0.37 ns before).

17. NaN iterate behind the half-select stop
-------------------------------------------

The sample of entry 11 was run alone (seed 100, fs_hot, on the netlist
before entry 16's latch, which moves every later mismatch draw). ngspice
stopped at 20.69 ns, 0.6 ns after CLK fall, where RE falls and H1T rises
into the WDRV chain that turns on the 16 column drivers. The node it named,
clk, is only the first node of its list. With the clock source moved to the
end of the deck the same stop named FIRST, and with that source moved too,
the timer's CLKB. After the stop every node and device held NaN, so a
Newton iterate of the step after 20.69 ns had gone NaN. No smaller step
recovered from it, and neither did a limit of 100 iterations or KLU. Which
device gave the first NaN was not found. At the default reltol of 1e-3 the
steps across these edges were 60 to 90 ps, and RE fell from 0.95 to 0.2 V in
two of them. At reltol = 1e-4 they are 15 to 30 ps and the sample ran with
no flip. A small change anywhere in the deck (1 fF on clk, RCLK at 210 ohm,
0.12 ns clock edges) also let it run, so none of these was taken as a fix.
The deck now sets reltol = 1e-4, and uses KLU and a 1 ns largest step to win
back part of the cost. The decks were compared on seeds 1 to 3 at ff_hot
(schematic, one core each), as given in the table below. The new deck's
margins are within 0.03 mV of the tight reference, where the old deck's read
0.4 to 1.4 mV high.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Deck
     - Analysis a sample
     - Smallest Q - QB, seeds 1 to 3
   * - reltol 1e-3, 0.1 ns largest step (before)
     - 17.6 s
     - 0.9348, 0.9356, 0.9355 V
   * - reltol 1e-4, 0.1 ns largest step (reference)
     - 30.4 s
     - 0.9339, 0.9352, 0.9341 V
   * - reltol 1e-4, KLU, 1 ns largest step (now)
     - 22.1 s
     - 0.9339, 0.9352, 0.9341 V

With the new deck, and the line loads held before entry 13, all 200 samples
ran at fs_hot and at ff_hot with no flip
and a smallest Q - QB of 0.931 V and 0.933 V.

18. Released write bit lines beyond the rails
---------------------------------------------

When WDRV falls, the write drivers of the released bit lines turn off, and
their gate-drain capacitance kicks the lines past the rails. Later clock edges
kick the floating lines again, by coupling paths that were not traced. A copy of
the smoke deck that also saves every WBL, WBLB and WDRV, run once outside CI
at ff_hot on the extracted array (``signoff sim`` smoke at ff_hot, 0.95 V, 85 C),
gives a lowest released bit line of -0.131 V (WBL of eight columns at 152.9
ns) and a highest of 1.060 V, 0.11 V above VDD (WBL4 and WBL12 at 190.5 ns,
just after a CLK rise). Over the 240 ns after the first write, the worst line
spends 97 ns below -20 mV, and the worst 96 ns above VDD + 20 mV, with WDRV
low. The kicks relax on the cells' leakage: at the end of the run, 168 ns
after the last WDRV fall, the low lines sit at -0.025 to 0.072 V and the high
ones at 0.85 to 0.98 V. A line below VSS raises the access leakage of the
cells on it that store a 1 on that side while it lasts. The leakage bench
never writes, and takes its figure 1.8 us after its last clock edge, so the
excursion does not reach standby_leakage. After a write, standby current can
stay above that figure until the lines have relaxed; how long that takes was
not measured past the 168 ns of this run. The excursion also costs energy
after each write cycle, which the power bench includes. No change was made.

19. Leakage operating point that did not finish
-----------------------------------------------

With the extracted array, the leakage bench, which holds three macros, stayed
in ngspice's dynamic gmin stepping for its whole 40 minutes at ff_hot and gave
no figure (a ``signoff sim`` run of the bench alone). One extracted macro alone took about 300 s of CPU to finish
its operating point in the same deck, on a loaded machine, so three did not
finish at all. Why the extracted netlist makes the operating point so much
harder than the schematic was not found. The deck now skips the operating
point (``uic``) and starts from its initial conditions: the stored data, and
0 V on every other node. The read of row 3 in the first cycle still checks
that the stored data were kept. Run by hand from the stopped run's deck with
``uic`` added, the bench took 342 s of CPU and gave 0.997 uA at ff_hot
(0.837, 0.947 and 0.997 uA for all 0, all 1 and the mixed array), against
0.99 uA on the schematic before.

20. Pattern run at sf_cold that stops
-------------------------------------

On the extracted array, the pattern at sf_cold stops with 'timestep too small'
and gives no figure. In the CI script's run on a clean clone of commit 6922d75
it stopped at 1.721 us, 1.04 ns after the CLK fall of cycle 86, where the
write phase begins; the steps before it were 20 to 75 ps, and then collapsed
to 1.25e-22 s with no node or device named. The stretch pattern at sf_cold
(0.81 V, 25 MHz, a run of ``make crossings``) stopped the same way at 3.026
us, 6 ns after a CLK rise. The CI run of commit e2a4c41 stopped at the same
1.72104 us, so the stop repeats. The other four corners, and the stretch at
tt, ran to the end with no error. The stop looks like that of entry 17 (a
Newton iterate that goes NaN), but which device gives it was not found, and
the extracted netlist has no node that is held by capacitors alone.

Three deck settings were tried at sf_cold:

1. A 1 ns largest step with the default reltol of 1e-3 (the decks before
   commit 65daadc) stopped at sf_cold and at fs_hot.
2. A step of period/200 (0.1 ns at 50 MHz), the deck now in CI, stopped at
   sf_cold as above.
3. reltol = 1e-4, the setting that ended entry 17's stop, once with a 1 ns
   largest step and once with the step of period/200 (``signoff sim`` of the
   pattern at sf_cold, one run each, outside CI). Both were run at a low
   priority beside a CI run, and both were ended by the bench's 120-minute
   limit after about 70 minutes of CPU each, before they wrote any result. A
   whole pattern run at the default reltol takes 49 to 53 minutes of CPU at
   the other corners, so at reltol = 1e-4 a pattern run costs at least 30%
   more, and whether it passes 1.721 us is not known. Six pattern runs at that
   cost would push the CI run, already 106 minutes long, past 120 minutes.
   The same two runs, started again at full priority, were stopped by hand
   after 33 minutes of CPU, with no result, when the working session ended.

More runs followed, each on one core at full priority, on a copy of commit
70e433c whose pattern deck differed only in its options line (``signoff sim``
of the pattern at sf_cold, or ngspice alone on the deck that it generated):

4. itl4 = 100, ten times the default limit of Newton iterations at a time
   point, stopped at the same 1.72104 us.
5. The deck then in CI, with ``show all`` after the run, stopped at the same
   time. After the stop the current of every device, PSP transistors,
   capacitors, resistors and sources alike, read NaN, so a Newton iterate
   had gone NaN, as in entry 17, although ngspice named no node here. Which
   device gave the first NaN was not found.
6. rshunt = 1e12, a 1 Tohm resistor from every node to ground, ran through.
   At 0.86 V and 50 MHz: 0 errors over 28 checked reads, 28 writes of at
   most 2 write cycles, the retried write in 2 cycles with a second pulse of
   0.880 V, 35,285 points and 2,795 s of analysis, less than the 2,900 s that
   the old deck took to reach its stop. The stretch at 0.81 V and 25 MHz also
   ran through: 0 errors, at most 2 write cycles, second pulse 0.830 V,
   38,452 points, 3,037 s.
7. reltol = 3e-4 was stopped by hand after 57 minutes of CPU, by a mistake
   in which process was ended, before it reached 1.721 us; it gave no result.
8. reltol = 1e-4 with the step of period/200 ran to the end in 5,774 s of
   analysis and 73,245 points, twice the cost of the rshunt run, but with 25
   errors. Those errors came from its copy's co-simulation build, not from
   the macro: that copy's path held a capital, so its controller library was
   built with the stock shim (entry 21), and the controller's outputs went
   wrong at 90 ns, the first write. With the same library, the rshunt deck
   went wrong at the same point, and with a correct one the reltol deck did
   not, in runs of the first 150 ns. The run therefore gives no figure, and
   does not show whether reltol = 1e-4 avoids the stop. A second run, with a
   1 ns largest step, used the same library and was stopped.

The rshunt deck was set against the deck without it, at tt on the extracted
array (``signoff sim`` of the pattern at tt, which runs the row at 50 MHz and
the stretch, against the CI script's run on a clean clone of commit e2a4c41):

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Run at tt
     - Without rshunt (CI)
     - With rshunt = 1e12
   * - 0.9 V, 50 MHz: errors, most write cycles
     - 0, 2
     - 0, 2
   * - 50 MHz: retried pulse, points
     - 0.921421 V, 36,419
     - 0.921444 V, 36,377
   * - 0.81 V, 25 MHz: errors, retried pulse, points
     - 0, 0.827292 V, 37,676
     - 0, 0.827295 V, 37,662

At sf_cold, up to the old deck's stop at 1.721 us, every saved controller
signal of the two decks agreed at every 50 ps, and the retried pulse of WWL5
peaked at 0.8794 V in both.

The pattern deck now sets rshunt = 1e12. Why the shunt keeps the iterate
finite was not shown: the likely reading is that it bounds the Newton update
of the nodes that only off transistors hold, such as released write bit lines
and the nodes inside off stacks, which conduct least at sf_cold. The run at
sf_cold took about as long as the old deck's runs at the other corners. Its effect on the figures is small by
construction: with a 10 fF line the shunt's time constant is 10 ms, 5,000
times the length of the pattern, so a floating line drifts by at most 0.1 mV
a microsecond, and a node held by an on transistor has tens of microsiemens
against the shunt's 1 pS.
The four pattern rows (pattern_readback, pattern_write_cycles and the
project's retry_pattern and retry_pattern_vdd_pulse) are judged again in CI
at every corner with this deck, and are no longer open items. In the CI
script's run on a clean clone of commit 0bc5ee2 (extracted array) the pattern
at sf_cold ran to its end with 0 errors over 28 checked reads, at most 2 write
cycles and a retried pulse of 0.880 V, in 35,285 points and 3,099 s of
analysis.

21. Co-simulation built with the stock shim
--------------------------------------------

The build copies ngspice's d_cosim shim with 64-bit shifts (entry 4) and
pointed vlnggen at the copy with a ``set sourcepath`` line in a .spiceinit.
ngspice lowercases the values of ``set``, quoted or not, so in a checkout
whose path held a capital (``/work/expA``) the copy's folder was not found and
vlnggen compiled the stock shim without a word. The controller's outputs above
bit 31 then came out wrong: in the pattern at sf_cold the write-cycle count
read 5 and the finished flag rose at the first write, and the run ended with 25
errors (entry 20, run 8). The CI runs and the crossings were built in paths
without capitals; their vlnggen logs name the copy. The build now copies the
shim into vlnggen's own folder, which is first on ngspice's sourcepath, and
fails if vlnggen's log shows that another shim was compiled. Built so in the
same path with the capital, the library gave the right controller outputs over
the first 150 ns of the pattern at sf_cold.

22. Smoke results read before a late controller had changed them
----------------------------------------------------------------

The smoke run at ss_cold with the controller's edges at the slow corner's
bound (cosim_delay 2.25 ns, edges 2.39 ns after CLK) printed 4 errors and a
retry of 1 write cycle. The macro was not at fault. The measurement read the
controller's registered results 2 ns after each CLK rise, and they pass
through the same co-simulation delay, so every result was read one cycle
late. Read again from the same waveforms 3 ns after each edge, the run gave 0
errors over 4 checked reads and the retry in 2 write cycles. The results hold
for the whole cycle, so they are now read 5 ns after the edge.

23. Logic bench scoreboard updated too early
--------------------------------------------

With requests back to back, a write taken on the edge where the previous
write ended updated the bench's reference memory before the finished write's
row had been checked, and the first logic bench reported 60 false mismatches.
The reference memory is now updated after that edge's checks.

24. Row decoder measures evaluated twice
----------------------------------------

The deck that measures the row decoder's address-to-select delay at ss_cold
first had a ``.control`` block with ``run``. ngspice then evaluated the
measures a second time, and the derived ones (the largest of several delays)
printed ``failed`` with "insertnumber: fails". Without the ``.control`` block
each measure is evaluated once.

25. Known bits taken as unknown by the model
--------------------------------------------

The model first tested its inputs with ``$isunknown``. In Icarus 13 it
returned true on concatenations of known bits (``{1'b1, 1'b1, 1'b1}``), so
every cycle counted as a bad input and each write made its cells unknown. The
model now tests for unknown bits with ``(^value) === 1'bx``.

26. Model storage reset after the bench had filled it
-----------------------------------------------------

The model drew its cells' write times at time 0 and cleared the storage in
the same block, which could run after the testbench's ``fill``, so reads
returned X. The storage now starts unknown by its declaration, and the draw
leaves it alone.

27. Model samples too costly over a whole cycle
-----------------------------------------------

The first sample deck of the model bench ran each pulse over a whole clock
cycle and took 5.4 to 6.8 s a sample. A largest step of 0.5 or 1 ns cut the
points but moved the first-pulse write time by -6 to -15% against a reference
run (0.02 ns step, reltol 1e-4). The deck now starts late in the read phase
with the timer's write-request latch set by ``.ic``. Its write times agree
with the whole-cycle run within 0.1%, at 4.3 s a sample.

28. Model runs emptied by the next corner's run
-----------------------------------------------

Separate ``signoff sim`` calls of the model bench share one output folder and
empty it, so a corner started later deleted an earlier corner's logs, from
which the corner table is fitted. Each corner's run now has its own folder
(``--out build/model/CORNER``, as ``make model-bench`` does).

29. CI over its two-hour limit with the model fault
---------------------------------------------------

The CI script's run of commit 8f6dcd8 took 7,830 s of wall time on this
machine, over the 7,200 s that the CI service allows, so its landing was
stopped during the planted faults. The rows had ended at 5,638 s; the faults
took 2,150 s more. The sign-off tool runs the three planted faults side by
side and gives each 8 // 3 = 2 cores. The model fault was aimed at
model_write_cycles, a row at all five corners, so its re-run took the model
bench five times in three rounds of about 715 s each. The fault is now aimed
at a new project row, model_slow_write_cycles: at ss_cold and sf_cold, the
corners where block samples miss the first pulse, no model write may take a
third cycle. Under the fault those two corners read 5 (the CI run of
8f6dcd8), and its re-run takes two model-bench runs, one round on its two
cores. The row model_write_cycles still holds every corner to 1 to 4 in the
rows' run. In the CI script's run of commit 79180c6 the fault was caught by
the new row (5 at both corners), the faults took 779 s and the whole run
6,620 s.

30. CI over its two-hour limit at landing
-----------------------------------------

The CI script's run of commit 79180c6 took 6,620 s on this machine, but its
run on the CI service did not finish within 7,200 s: it was stopped during
the planted faults, after the rows' table had been printed. That machine
was at least 9% slower than this one, where earlier landings had run 1 to
4% slower. The wall time follows the order in which the sign-off tool
starts runs: the five pattern runs hold five of the eight cores for about
3,000 s, the 400 mismatch samples share the other three, and the stretch
pattern at 0.81 V, 25 MHz starts only after them, at about 2,700 s, and
runs about 3,000 s more.

ngspice lowers the truncation-error tolerance trtol from its default of 7
to 1 in a deck that holds d_cosim devices, and its option xtrtol sets it
again. The pattern deck now sets xtrtol = 7. On the schematic array at tt
this setting had cut a pattern run from 38,048 to 22,930 points and from
2,315 to 1,543 s of analysis (README, section 5), but it was not taken then,
because it moved the write times of two cells by +2.5 to +8.6% against a
tight run, where the deck kept moved them by +1 to +3.5%. None of the
pattern's figures is an edge time: they are read-back errors, write-cycle
counts and the peak of the retried pulse, which is a plateau at VDD. The
smoke and power decks keep trtol at 1, since the smoke bench's timing
figures are edge times.

The new deck was run with ``signoff sim`` of the pattern at tt, sf_cold and
fs_hot on the extracted array, each corner with its run at 0.81 V and
25 MHz, six runs side by side on the eight cores, outside CI. Each ran to
its end, as given in the table below. The earlier figures are those of the
CI script's run of commit 79180c6 at 50 MHz, of that run at tt for 0.81 V,
and, at 0.81 V, of the rshunt run at sf_cold (entry 20) and of the crossings
run before rshunt at fs_hot (README, section 2). In the CI script's run of
commit 79180c6 the six runs of the old deck took 215,401 points in all, and
the longest took 3,206 s.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 15 15

   * - Run
     - Errors, most write cycles
     - Retried pulse, earlier deck and now
     - Points
     - Analysis
   * - tt, 50 MHz
     - 0, 2
     - 0.921444, 0.919975 V
     - 22,575
     - 1,852 s
   * - tt, 0.81 V, 25 MHz
     - 0, 2
     - 0.827, 0.830 V
     - 23,910
     - 1,921 s
   * - sf_cold, 50 MHz
     - 0, 2
     - 0.879512, 0.879130 V
     - 22,342
     - 1,874 s
   * - sf_cold, 0.81 V, 25 MHz
     - 0, 2
     - 0.830, 0.826 V
     - 24,290
     - 1,957 s
   * - fs_hot, 50 MHz
     - 0, 2
     - 0.971331, 0.968545 V
     - 22,952
     - 1,873 s
   * - fs_hot, 0.81 V, 25 MHz
     - 0, 2
     - 0.826, 0.827 V
     - 23,891
     - 1,879 s

The pattern at ss_cold and ff_hot was not run with the new deck before the
CI script's run. In the CI script's run of commit 359af3d on a clean clone,
all six pattern runs had 0 errors and at most 2 write cycles, with retried
pulses of 0.919975, 0.880923, 0.971681, 0.87913 and 0.968545 V at tt,
ss_cold, ff_hot, sf_cold and fs_hot (0.880 and 0.973 V at ss_cold and
ff_hot with the earlier deck), and 0.830 V at 0.81 V. They took 137,250
points in all and 1,881 to 2,011 s each, the rows 4,199 s, and the whole run
5,055 s on this machine.

31. Stops of the extracted macro where a step spans a gate cascade
------------------------------------------------------------------

The pattern deck with a 1 ns largest step (``.tran {period/200} {98*period}
0 1n``, xtrtol = 7 and rshunt = 1e12 as in CI) stops at sf_cold with
'timestep too small' at 104.037 ns, timestep 1.25e-21 s, 'cause unrecorded'.
A copy of this deck with only its ``.tran`` line changed, and ``show all``
after the run, was run with ``signoff sim`` at sf_cold on the extracted
array twice (once with ``delmin = 0.15n`` added, which changed nothing): both
stopped at the same time, after 404 time points and 150 to 158 s of analysis,
and after the stop every device read NaN.

The saved waveforms give the state at the stop. The first write of the
pattern had taken its short pulse: WEN stood at VDD, WWL5 had settled at
0.712 V on the 0.71 V underdrive rail and the cell had flipped. The accepted
steps had grown in the quiet pulse, 0.13, 0.17, 0.19, 0.20, 0.28, 0.30, 0.41
and 0.47 ns, and the next one tried was about twice the last. In a run of
the same deck that also saved the timer's nodes, the slow node of the short
pulse (S1) stood at 0.40 V and SE had just begun to rise at the stop, so the
chain that ends the short pulse was about to switch: SE, the NAND2 to SX, the
NAND4 to WEN0, WE1, WE2 and WEN, which drives 85 fF and the 16 word-line
drivers. A step of 0.8 ns spans the whole chain, so its Newton solve starts
with every stage at its old level and must find the new level of seven
gain stages at once. ngspice named no node.

Why a smaller step does not recover was read in ngspice's source, not shown
by a run. After a failed Newton solve, the transient analysis cuts the step
by eight and solves again. ngspice's built-in device models then start from a
prediction made from their stored charges and voltages, but a device loaded
through OSDI, as the kit's PSP transistors are, is linearised at the last
iterate of the failed solve. Once one solve has diverged, every retry starts
from the diverged voltages, and the step falls to 1e-21 s. The stop of entry
17 (halfselect_mc, where H1T switches the WDRV chain of the 16 column
drivers) and that of entry 20 (the pattern, at a write phase's start) came
at the same kind of point, where a chain of gates switches inside one step.

The fix is in the decks: every deck of the macro keeps its largest step at
period/200 (0.1 ns at 50 MHz), shorter than every stage of the chain. In the
March run at sf_cold below, from VDD/2 to VDD/2: S1 to SE 0.44 ns, SE to SX
0.35, SX to WEN0 0.20, WEN0 to WE1 0.14, WE1 to WE2 0.10, WE2 to WEN 0.29
and WEN to the word line 0.45 ns, 1.1 ns from SE to WEN. The circuit is not
changed: the chain is the timer's, and a step that spans it is a setting of
the deck. The co-simulated decks that run traffic also keep rshunt = 1e12
(entry 20).

A March C- over words 0 to 3 of rows 0 and 15 (``benches/march.sp``,
``make march``, the program in ``benches/cosim/programs/march.txt``) was run
at sf_cold with the pattern deck's settings except its truncation control:
trtol at the 1 that ngspice sets in a deck with d_cosim devices, as in the
smoke and power decks (``signoff sim`` of a copy of the bench with its
xtrtol removed and the suspects saved, outside CI). It stopped with
'timestep too small' at 1.62103 us, timestep 1.25e-22 s, 'cause unrecorded',
after 29,661 points and 3,042 s of analysis. The stop came 1.0 ns after the
CLK fall of the write cycle of ``W 03 F`` that follows ``R 03`` in the
element down (r0, w1), as RE fell (0.17 V at the stop): RE closes the 16
read latches and its NAND2 gates release the read word line, so 16 latches,
16 NAND2 gates and RWL0's driver switch together. Coupling from that edge
had lifted SEL0, RWL0, the sense node SO and the latches' inner node 6 to
19 mV above VDD. The accepted steps were 16 to 54 ps, so here the stop did
not come from a step spanning the chain; which device's iterate failed first
was not found, and ngspice again did not recover. With xtrtol = 7, the
pattern deck's setting, the same program at sf_cold ran to its end (0
errors over 40 checked reads, 40 writes each in one pulse, 30,056 points and
3,023 s of analysis), and at fs_hot, with ``signoff sim`` on the work tree of
commit 1584c6b (changes to documents only), also to its end (0 errors over
40 checked reads, 40 writes each in one pulse, 31,050 points and 2,131 s of
analysis). The March bench keeps the pattern deck's settings.
The smoke and power decks keep trtol at 1, since the smoke bench's figures
are edge times; both run at tt only, where they have not stopped.

32. Half-select samples that stopped at the default reltol
----------------------------------------------------------

halfselect_mc ran at reltol = 1e-4 with a 1 ns largest step (entry 17) and
on to 95 ns, 5 ns past its last check, at 1,653 to 1,765 points a sample.
Each setting below was run with ``signoff sim`` of the bench at ff_hot, 200
samples, on the schematic row without the storage-node wiring of the
design review's R6-1, side by side on the machine's eight cores, outside
CI. The reference is the deck then in CI: 0 flips, a smallest Q - QB of
0.93943 V, 340,521 points and 7,143 s of analysis in all (35.7 s a sample on
the loaded machine).

1. The default reltol with rshunt = 1e12, KLU, the 1 ns largest step and the
   run ended at 90 ns: 198 samples ran with 0 flips, at about 580 points
   and 17 s a sample, and their margins were within 0.22 mV of the
   reference on the 158 samples compared. Two samples stopped with
   'timestep too small', seed 29 at 52.106 ns and seed 53 at 22.803 ns.
   In each the steps had grown in a quiet stretch, and the stop came where
   the timer switches. Seed 29 stopped 2.11 ns after a CLK rise, where RE
   rises (2.06 ns after CLK at ff_hot in the model bench's macro run),
   after steps of 0.07 to 0.15 ns. Seed 53 stopped 2.80 ns after a CLK
   fall, with the short pulse on its plateau and its end due about 3.9 ns
   after CLK fall (WEN 1.47 ns after CLK fall, and a pulse of 2.44 ns); the
   last steps had grown to 0.26 and 0.50 ns, so the next, about twice the
   last, reached the pulse's end. These are the stops of entry 31.
2. Those two samples again, from their run folders, with ngspice alone: a
   0.1 ns largest step ran them in 1,151 and 1,149 points, a 0.2 ns one in
   824 and 804, and reltol = 1e-4 with the 1 ns step in 1,488 and 1,498.
   Their margins were 0.940999, 0.941007 and 0.941004 V for seed 29 and
   0.940673, 0.940703 and 0.940606 V for seed 53, against 0.941004 and
   0.940606 V in the reference.
3. The default reltol with rshunt = 1e12, KLU, the 0.1 ns largest step of
   the other decks and the run ended at 90 ns, the deck now in CI:
   all 200 samples ran with 0 flips, a smallest Q - QB of 0.939572 V and
   every margin within 0.25 mV of the reference (0.08 mV higher on
   average), in 230,823 points (1,127 to 1,173 a sample) and 3,617 s of
   analysis, about half the reference's time on the same machine. The
   largest step, not the tolerance, is what the stops called for: the steps
   that crossed the timer's switching were the long ones of entry 31.
   In the CI script's run of commit 1584c6b, on the cell with its
   storage-node wiring, it gave 0 flips over 200 samples and a smallest
   Q - QB of 0.939977 V, in 230,837 points and 53.1 core-minutes.
4. The deck of item 3 with a 0.2 ns largest step, on the cell with its
   storage-node wiring, against that CI run (``signoff sim`` at ff_hot,
   200 samples, 7 at a time, outside CI): 199 samples ran with 0 flips and
   margins within 0.15 mV of the CI run's (0.01 mV lower on average), in
   164,687 points against 229,681 and 2,789 s of analysis against 3,171 s
   for the same samples, 28% fewer points and 12% less time. Sample 34
   stopped with 'timestep too small' at 40.550 ns, ngspice naming the node
   clk, so the deck keeps the 0.1 ns step.

The deck of item 3 was also run at fs_hot, where a sample of an earlier
netlist had stopped at the default reltol (entry 17), on commit 1584c6b with
``signoff sim``, 200 samples, outside CI: all 200 ran, with 0 flips and a
smallest Q - QB of 0.938885 V, in 220,154 points and 2,507 s of analysis.

33. Storage-node wiring in the drawn cell fails LVS
---------------------------------------------------

The storage-node wiring of the drawn cell (design review, R6-1) was first
added to ``cells/bitcell.spice`` as three ``cparasitic`` loads. The array's
LVS (``signoff run signoff/array.toml --only lvs``) then failed: the array's
schematic held 768 ideal elements, three in each cell, which cannot be drawn.
The drawn cell is unchanged, and ``sizing/wired_cell.py`` writes
``cells/bitcell_wired.spice``, its devices with the three loads, which the
mismatch benches and the model's samples take. The loads are the means over
the 256 cells of the capacitance-only extraction (``sizing/storage_wiring.py``,
``sizing/tables/storage_wiring.csv``): 0.5225 fF in all on Q and 0.6171 fF on
QB, 0.0724 fF of each from Q to QB.

34. Model samples that took four operating points each
------------------------------------------------------

The model bench ran each block sample as four transients of 13.5 ns, one a
pulse form, each from its own operating point (entry 27), and its planted
fault ran it again at ss_cold and sf_cold. A sample is now one transient from
one operating point, 73.5 ns long, that writes the cell four times, one
clock period apart: a short pulse to 1, a VDD pulse to 0, a VDD pulse to 1
and a short pulse to 0. Each phase is read over the same 13.5 ns window as
before, and each starts from the opposite value. Only a short pulse to 1 that
misses leaves the next phase's start wrong; the bench then runs that phase
alone from its own operating point (``benches/model/write_form.sp``) and
prints the count as form_reruns.

The new bench was run with ``signoff sim`` at the five corners on the
schematic cell without the wiring of the design review's R6-1, two corners at
a time beside other runs, outside CI, and set against the corner table then
committed, which the old bench had fitted. The misses of every form and
model_agreement (7.29, 2.11, 11.73, 3.42 and 11.96% at tt, ss_cold, ff_hot,
sf_cold and fs_hot) came out the same as in the CI script's run of commit
359af3d. The median of the short pulse to 1, which still starts from the
operating point, was the same to four digits at every corner; that of the
short pulse to 0, now the fourth phase, moved by at most 0.11%, the
later-pulse medians by at most 0.35%, t_short by at most 0.15% and the full
pulse by at most 0.57%. The log-normal sigmas moved by -2.5 to +1.2%, except that
of the VDD pulse to 0 at fs_hot, 0.0607 before and 0.0673 now (+11%): that
phase now starts 20 ns after the short pulse to 1 has written the cell, with
the bit lines and the timer where that write left them, and no longer from an
operating point of its own. Samples missing the short pulse to 1 took the
rerun 4 times at ss_cold and 4 times at sf_cold, and at no other corner. The
samples took 409 to 466 s of CPU a corner on the loaded machine, against
618 to 684 s in the CI script's run of commit 359af3d.

The planted timer fault (``tests/faults/timer_first_slip.patch``) is now
aimed at a project row of sf_cold alone, model_retry_write_cycles (at most 2
write cycles), so that its rerun is one model-bench run instead of two. Under
the fault the model wrote with up to 5 cycles at sf_cold in the CI run of
commit 359af3d, and again in the CI script's run of commit 1584c6b, where the
rerun took 7.2 core-minutes and the three faults 442 s of wall time.

35. Pattern with a wider largest step
-------------------------------------

The six pattern runs take about 43% of the sign-off's CPU, with most of
their points at the 0.1 ns largest step. A 0.2 ns largest step was tried at
sf_cold on the extracted array, beside the deck in CI, both with ``signoff
sim`` of the pattern on the same loaded machine, outside CI. Both ran to
the end with the same figures: 0 errors over 28 checked reads, 28 writes of
at most 2 write cycles (2.03571 a write on average), and a retried pulse of
0.86 V. The wider step took 15,291 points against 22,342, but 2,001 s of
analysis against 2,009 s: each point took about half as much CPU again, as
the Newton solves of the longer steps took more iterations. The 1 ns step
of entry 31 stopped. The pattern deck keeps the step of period/200.


36. Bank runs that crawled behind 0 V supply taps
-------------------------------------------------

The first bank netlist read each macro's current through a 0 V source in
series with its VDD and its VWWL_LOW, inside the bank. From the arrays'
initial conditions, the bank bench at tt and the standby bench at ff_hot
both ran into their time-outs (60 and 40 minutes). Run by hand on the
standby deck at ff_hot, the first 60 ns did not finish in over a minute
with the taps, and took 6 min 40 s even with initial conditions given on
the tapped nodes, while the same deck without the taps ran 300 ns in 224
points and 89 s. Why the series sources slow the solve so much was not
traced. The bank now gives each macro's VDD and VWWL_LOW pins of their own,
and the benches drive each from its own source to ground. The standby deck
ran its first 60 ns in 200 points and 82 s that way, at the speed of the
untapped deck.


37. Wire ends and pad notches in the first column tile
------------------------------------------------------

The first column tile from ``layout/columns.py`` failed KLayout's M1.b 17
times. Every wire was drawn half its width past both end points, so a wire
that ended on a gate contact stood 0.02 um past the contact's Metal1 and came
within 0.165 um of the next drain bar. Where a via's 0.29 um pad sat on a
0.20 um wire less than 0.18 um from a taller pad of the same net, the steps
between them left notches under 0.18 um. Drawing the wires only to their end
points broke the outer corners of L-shaped joins instead (M1.a and M2.a).
The wires keep the extension and stop short of a contact they end on, and a
via pad near a pad of its own net is widened to cover both. The same run
failed Cnt.c four times, as the first contact of each N+ tap stood 0.02 um
inside its Activ. The tap contacts now start 0.20 um in.

38. Area of isolated via pads in the column tile
------------------------------------------------

The same first run found 12 Metal1, 7 Metal2 and one Metal3 shapes of the
tile under the minimum areas (0.09, 0.144 and 0.144 um2). Each
was a via pad with no wire of its own, on a gate contact or on a single
diffusion contact. These pads are now drawn longer, towards the side with
the most room. The Metal3 pad on the WDRV gate contact of the driver row,
which joined nothing, was replaced by a Via1 alone.

39. Column faults seen in the tile alone or in the strip alone
--------------------------------------------------------------

The tile failed NW.c at its left edge, where the PMOS strip of the sense row
began 0.27 um from the edge and the n-well stopped at the edge. Inside the
strip a mirrored neighbour's well covers it, but the strip's two end tiles
failed in the same place, so the sense row moved 0.04 um right. The strip
failed M1.e 28 times, and the tile did not: the Metal1 VSS straps at the
shared edge of two mirrored tiles join into one 0.40 um line, so the
wide-line space of 0.22 um applies to the WDRV inverter's source bar, which
ran 0.18 um from the strap for 1.2 um. The inverter moved 0.04 um right.
When the gap of the LE inverter row grew by 0.20 um, the WDRV input contact,
placed at a fixed height, came within 0.08 um of the VSS rail and its via
stack above it, and the WDRV track within 0.17 um of the VSS track (M1.b,
M2.b, M3.b and V2.b in the tile). The strip's WSEL0 track came within
0.19 um of the VDD track (M3.b). The input contact now follows the
rail, and the select tracks were moved down by 0.20 um.


40. WEN rose before the bit lines settled
-----------------------------------------

The column tile's own bench (``signoff sim signoff/columns.toml column``,
schematic tile, every corner) times the write bit lines from WDRV rise until
both are within 10% of VDD of their new levels, against WEN rise. WEN rose
0.35 to 0.45 ns after WDRV at every corner, before either line had settled,
so the margin ran from -0.80 ns at ss_cold to 0.02 ns at ff_hot against the
0.5 ns that the cycle budget asks for. The timer counted WEN's delay from CLK
fall as if WDRV rose there, while WDRV rises about 1.2 ns after CLK fall at
tt, through the W latch and the taper that drives 16 columns, and the WBL
pull-up through two 1.2 um PMOS in series takes 1.15 ns to settle at
ss_cold. The written cells never showed it, because the word line itself
takes about a nanosecond to rise. The WEN start stage now has L = 3 um in
place of 1 um, and WEN rises 1.5 to 2.0 ns after WDRV. On the schematic tile
the margin became 0.89 to 1.28 ns at the five corners, where a stage of
L = 2 um gave 0.03 ns at ss_cold. On the extracted tile, with the rail loads
taken from the extracted strip, it is 0.65 ns at ss_cold and 0.90 to
1.16 ns at the other corners, and 0.68 ns at ss_cold at the strip's far
tile. The full VDD pulse, from WEN rise to CLK rise, is
shorter by the same amount, 5.9 ns at ss_cold and 7.0 ns at tt on the
column bench, where the cycle budget planned 8 ns. The retried writes of
the smoke, pattern and model benches take this shorter pulse.


41. Bank power window that ended one point late
-----------------------------------------------

The bank deck's power measures took their window as written-out times,
``from=270n to=390n``, because the ``.control`` block takes no ``.param``.
The window now comes from the period through ``.csparam power_from`` and
``power_to``. In ``signoff sim`` of the bank at tt, the deck as it was and
the new deck ran the same 4,578 points with the same figures but for power:
76.682 uW with the written-out window and 76.741 uW with the derived one.
ngspice reads ``390n`` as a value a rounding step above the time point at
the CLK rise of 19.5 periods, so the average ran on to the next point,
10 ps later (the log shows ``to= 3.900100e-07``). The derived window ends
on that point (``to= 3.900000e-07``), which is the window that the deck's
note gives. The 76.68 uW of earlier runs was measured with the late end.


42. Output margin before CLK fall lost to the drawn strip
---------------------------------------------------------

With the column strip extracted, the smoke bench at ss_cold (nominal runs of
``make heavy-wiring`` on the tree of 6e917b4) read CLK to DOUT 8.67 ns and
CLK to DONE 8.82 ns, so the outputs settle 1.33 and 1.18 ns before the CLK
fall that latches them, against the 2 ns margin of the cycle budget. With the
schematic columns they had settled 2.1 and 1.9 ns before it (smoke_ss_cold,
commit 06d638a). RE rose 4.13 ns after CLK against 3.98 ns then, the read
bench's access grew from 1.47 to 1.69 ns, and the rest came on the way from
RDATA to the word check's latches, through the wiring that the strip's
extraction now holds. The read path was not resized, so the shortfall
stays an open item in ``signoff/pending``.
