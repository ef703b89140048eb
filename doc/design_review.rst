Design review
=============

The plan of the macro was read for faults twice, from the specification and
the plan alone: once before any circuit was drawn and once while the first
circuit was built. Each finding below gives the
failing case, its severity, the fix taken into the design and the test or run
that covers it. The last column says whether that test exists in this tree
now. No limit of the specification was eased for any fix.

1. Findings on the plan
-----------------------

The findings of the first reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR-1
     - Standby leakage above 2 uA at ff_hot if the write bit lines and RBL
       are held at VDD across every cell.
     - blocking
     - Off-current tables per W and L at ff_hot come first. The write drivers
       are released outside WDRV, RBL is precharged only from CLK rise to RE
       rise, and minimum-length NMOS is used where the table shows it leaks
       least.
     - ``sizing/ioff.py``; the leakage bench at ff_hot (row
       standby_leakage), with three stored patterns.
     - yes
   * - DR-2
     - A nominal cell does not write in the underdriven first pulse at
       sf_cold, so the model has no first-cycle write time there.
     - blocking
     - Cell pull-up weakened by length (L = 0.3 um) from the write-margin
       sweep at sf_cold. The t_short line is NMOS-limited, and the VWWL_LOW
       pull-up of the driver is 2 um wide.
     - ``sizing/write_margin.py``; write_mc without mismatch at all five
       corners (recorded in the README); write_mc with 200 samples at
       ss_cold (row write_mismatch); the model bench at sf_cold.
     - yes, and the 200-sample crossing run at sf_cold was run once (1 to 2
       write cycles); the model bench runs at sf_cold in CI
   * - DR-3
     - CI cost under-counted; a 10 ps print step alone would take hours.
     - serious
     - Every macro deck steps tran at 0.1 ns or more and sets
       ``.options acct``. Delay lines are single NMOS-limited stages.
       Mismatch benches keep one cell or one row with cparasitic column
       loads.
     - smoke and pattern print accepted points and analysis seconds; the CI
       log times the whole sign-off run.
     - yes
   * - DR-4
     - What a write cycle is was not defined, so a write of four pulses could
       not be told from a failed one.
     - minor
     - A write cycle is one read and one WWL pulse, and a write of N write
       cycles occupies N + 1 clock cycles. The pattern prints clock cycles
       per write.
     - The controller's Verilator bench with a stub macro that needs 1, 2, 4
       pulses or never writes (``make ctrl-test``); the logic bench around
       the model later.
     - yes, both
   * - DR-5
     - The fastest point is ff at 0.95 V and 0 C, where the RE delay set at
       ff_hot leaves little margin over the last address edge.
     - minor
     - The RE line is sized for at least 1.5 ns at ff, 0.95 V, 0 C, and the
       input window is 0.1 to 0.8 ns.
     - A crossing run of smoke at ff, 0.95 V, 0 C, and the read bench there,
       which gives RE 1.83 ns after CLK.
     - run once outside CI, met
   * - DR-6
     - A failed write looked like a four-pulse write and passed.
     - minor
     - The errors figure counts writes that raised wfail, and such a write
       counts as five write cycles.
     - ``tests/test_transactions.py``; the planted fault
       ``tests/faults/weak_wwl_driver.patch``, which must fail
       function_typical.
     - yes

2. Findings of the second reading
---------------------------------

The second reading worked cases through the plan without simulation. Each case
was then run on the shortest bench that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R2-1
     - No whole-macro run exercises the retry, because nominal cells always
       write in the first pulse. A timer whose DONE input is tied high, or a
       miswired HI, would pass every macro bench.
     - serious
     - smoke and pattern lower the bench's VWWL_LOW to 0.2 V across the
       second write's first pulse. That write must take exactly two write
       cycles with a second pulse at VDD, and every word of the row must
       read back correctly.
     - Rows retry_typical, retry_typical_vdd_pulse, retry_pattern and
       retry_pattern_vdd_pulse of the project's configuration, with
       function_typical and pattern_readback.
     - yes
   * - R2-2
     - All-0 and all-1 arrays let the floating write bit lines settle at the
       cells' own level, which hides the bit-line leakage of a mixed array.
     - serious
     - The leakage bench adds an array with eight rows of each value, enters
       standby through a read of a 1 and an idle cycle, and reports the
       worst settled current. The read column has a low-side keeper, so a
       discharged RBL is held low in standby and the sense input never
       floats.
     - The leakage bench at ff_hot (row standby_leakage).
     - yes
   * - R2-3
     - Nothing holds the routed controller to the 0.1 to 0.8 ns input window.
       A late ROW lets RE open the old row, and the wrong read-out is then
       written back into the half-selected cells.
     - serious
     - The flow's constraints must bound every macro-side controller output
       to 0.1 to 0.8 ns after the external CLK rise, clock tree included.
     - The flow bench (rows flow_slack_slow and flow_slack_fast).
     - not built yet; listed in ``signoff/pending`` as flow_input_window

3. Findings of the first runs
-----------------------------

Faults found in simulation after the readings, and the review of the first
circuit's runs, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R3-1
     - WDRV turns on in the read phase of every first write cycle, because
       the hold took the live request W, which rises with FIRST while the
       hold is still high. The write columns drive stale read-out onto the
       half-selected bit lines, and would write it into a row if the hold
       ever overlapped a raised WWL. The same gate released the bit lines
       before WWL fell when WR dropped after a write's last pulse.
     - serious
     - W is latched while CLK is low, and the hold takes the latched
       request, so it only extends a WDRV that the write phase turned on.
     - smoke at tt, and write_mc at ss_cold and at ff, 0.95 V, 0 C, each
       run once with WDRV saved; the power bench at tt (row active_power).
     - runs outside CI; no row checks WDRV's edges
   * - R3-2
     - A halfselect_mc sample at fs_hot stopped with 'timestep too small'
       when a Newton iterate went NaN at the write phase's first edges, so
       the sample had no figure. At ff_hot the same would void the locked
       row.
     - serious
     - The deck runs at reltol = 1e-4, with KLU and a 1 ns largest step to
       hold down the cost.
     - halfselect_mc with 200 samples at ff_hot (row halfselect_mismatch)
       and at fs_hot.
     - yes; the fs_hot run is outside CI
   * - R3-3
     - When WDRV falls, the released write bit lines are kicked past the
       rails by the drivers' gate-drain coupling. A bit line below VSS
       raises the access leakage of every unselected cell on it.
     - minor
     - None taken. At ff_hot on the extracted array the lines reach -0.131
       and 1.060 V and relax on leakage; the leakage bench never writes and
       takes its figure 1.8 us after its last clock edge (design failure 18).
     - A copy of the smoke deck that saves every bit line, run once at
       ff_hot outside CI.
     - run outside CI; no row
   * - R3-4
     - The pattern was 72 cycles long, against the specification's pattern
       of about 100.
     - minor
     - 98 cycles: 28 writes and 28 reads over rows 5 and 10, alternating
       data, its complement, all ones and all zeros, so every column of
       both rows is written in both directions while the other words of
       the row are half-selected.
     - The pattern bench at every corner (rows pattern_readback and
       pattern_write_cycles) and at 0.81 V, 25 MHz (stretch row).
     - yes
   * - R3-5
     - CI took 81 minutes against a 30-minute aim; the stretch pattern ran
       only after the five others.
     - serious
     - The tran settings were chosen from side-by-side runs against a tight
       reference; the settings that halve the pattern's cost stopped with
       'timestep too small' on the extracted macro, so they were not taken.
       The sign-off tool starts runs in row order, so the stretch pattern,
       the last row, starts after every mismatch sample.
     - A timed CI run; each bench's points and CPU time, and the CI wall
       time, in the README (section 5).
     - yes; the aim is not reached
   * - R3-6
     - No stability or start-up row was stated for the macro.
     - minor
     - None needed: the macro has no feedback amplifier and no self-biased
       block. The README says so.
     - no run applies
     - n/a
   * - R3-7
     - The wire-cap corner was never crossed with the transistor corner.
     - minor
     - Two corners outside the sign-off (slow transistors with best-case
       caps, fast transistors with worst-case caps). The extracted wiring
       is a fixed capacitance that does not follow the cap corner; the
       periphery's estimated loads do.
     - smoke at both corners, ``make crossings`` (run smoke_passives),
       outside CI.
     - run outside CI
   * - R3-8
     - The README gave RE at least 1.0 ns after the latest address edge
       that the input window allows, where 0.95 ns had been seen.
     - minor
     - Measured with the controller's edges 0.79 ns after CLK at ff,
       0.95 V, 0 C: RE rose 1.79 ns after CLK, 1.01 ns after the last
       input edge, and smoke passed. The README gives this figure.
     - smoke with cosim_delay = 650 ps, ``make crossings`` (run
       smoke_ff_cold_late), outside CI.
     - run outside CI

4. Findings on the drawn array
------------------------------

The findings on the drawn array and its sign-off are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R4-1
     - The array's configuration, of kind analog, could not include the
       macro's limits file, so it had no locked corners.
     - minor
     - The array's own limits file holds its corners, and the project
       keeps an equal copy of it.
     - ``signoff run signoff/array.toml``, whose lock check compares the
       copies.
     - yes
   * - R4-2
     - The extraction gives wiring only, while the mismatch benches need
       each line loaded as in the macro, with the other cells' devices.
     - minor
     - ``sizing/line_loads.py`` adds the device capacitance of the other
       cells on each line to the extracted wiring (doc/line_loads.rst).
     - write_mc at ss_cold against the extracted macro: WWL rise 1.095,
       WBL settling 1.045 of the macro's, each within 10%.
     - run outside CI
   * - R4-3
     - A layout fault aimed at a macro row would stop the run rather than
       fail it, since the macro decks set initial conditions on storage
       nodes inside the array.
     - minor
     - The planted layout fault (the Via1 from the cells' WBL contacts to
       the Metal2 bit line left out) is aimed at LVS in the array's
       configuration, with the GDS rebuilt.
     - ``tests/faults/missing_wbl_via.patch``, a fault of the array's
       configuration that must fail LVS.
     - yes
   * - R4-4
     - On the extracted array, the pattern at sf_cold stops with 'timestep
       too small' at 1.721 us, and at 0.81 V, 25 MHz at 3.026 us, so its
       rows have no figure at that corner.
     - serious
     - A Newton iterate goes NaN; the device that starts it was not found.
       Of the deck settings tried (design failure 20), rshunt = 1e12 ran
       both runs at sf_cold through; the pattern deck now sets it, and the
       four pattern rows are judged again.
     - The pattern bench at sf_cold, in CI; the 0.81 V, 25 MHz run at
       sf_cold among the crossings.
     - yes

5. Findings on the model and the controller flow
------------------------------------------------

The faults found in the plan of the model, its bench and the controller's
flow are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R5-1
     - The model bench's macro write would simulate the schematic array,
       since the macro top's own include lines bring it back, so the model
       would be compared with the schematic.
     - serious
     - The bench lists every leaf block, builds the macro from the sign-off
       netlist and the top's wiring alone, finds the storage nodes by name
       and prints the array's kind, device and wiring-capacitor counts and
       a hash of its text.
     - The model bench at tt with and without the schematic key: array
       signature 40cd654a6fc9 (7,628 wiring capacitors) against d2251816a3c9
       (none), macro write time 0.487 ns against 0.315 ns.
     - run outside CI
   * - R5-2
     - Cells that miss the first pulse have no first-cycle write time, so a
       fit to the crossing times alone would put almost every write in one
       pulse.
     - serious
     - The model holds the misses of each corner and direction as a count
       of its 150 samples.
     - Row model_first_cycle_share at every corner, in CI.
     - yes
   * - R5-3
     - A model drawn from the corner's statistics gives almost only
       one-pulse writes, so the controller's bench could not reach three or
       four pulses or a failed write.
     - serious
     - The model can weaken chosen cells to need 1 to 4 pulses or never
       write.
     - Row logic_bench, which also fails if any pulse count or the failed
       write is not reached; the planted fault
       ``tests/faults/wfail_after_three_pulses.patch``.
     - yes
   * - R5-4
     - The 0.8 ns output bound cannot be met at the kit's slow Liberty
       corner and is not needed there.
     - serious
     - 0.1 to 0.8 ns at the fast Liberty corner, and at the slow one the
       RE delay at ss_cold less the decoder's delay and a margin (2.4 ns,
       derived in ``flow/constraint.sdc``).
     - Rows flow_window_fast_early, flow_window_fast_late and
       flow_window_slow_late; smoke outside CI with the controller's edges
       at each bound.
     - yes
   * - R5-5
     - A planted slip in the driver, column or timer moves the block samples
       and the extracted macro alike, so model_agreement would not catch it.
     - minor
     - The planted model fault is aimed at the model's own row of the
       largest write-cycle count at the slow corners, where a first pulse
       can miss.
     - ``tests/faults/timer_first_slip.patch``, which must fail
       model_retry_write_cycles, a row of sf_cold alone (design
       failure 34).
     - yes

6. Findings on the signed-off macro
-----------------------------------

The signed-off macro was read again, with its runs, before the bank of four
arrays was planned. The findings of that reading that bear on the macro are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R6-1
     - The schematic bitcell had no storage-node wiring, while the drawn
       cell carries 0.52 fF on Q and 0.62 fF on QB, 0.07 fF of each from
       Q to QB. write_mc, halfselect_mc and the model's samples therefore
       wrote a faster cell than the drawn one, which would explain the
       model's 11.7 and 12.0% disagreement with the extracted macro at
       ff_hot and fs_hot.
     - serious
     - The schematic benches take ``cells/bitcell_wired.spice``, the drawn
       cell's devices with its extracted storage-node wiring as estimated
       wire load: 0.450 fF from Q and 0.545 fF from QB to VSS and 0.072 fF
       from Q to QB, the means over the 256 cells of the drawn array
       (``sizing/storage_wiring.py``). The drawn cell itself carries no wire
       load, since LVS of the array fails a schematic that holds ideal
       elements; ``make build`` writes the wired copy again from the drawn
       cell and fails if the committed one differs.
     - Rows model_agreement at every corner, write_mismatch and
       first_cycle_yield at ss_cold and halfselect_mismatch at ff_hot, in
       CI. With the wiring the first-pulse write of the samples is 10 to
       19% longer, and model_agreement moved from 7.3, 2.1, 11.7, 3.4 and
       12.0% to 3.8, 11.8, 1.7, 14.5 and 2.8% at tt, ss_cold, ff_hot,
       sf_cold and fs_hot, and the share of the model bench's 150 samples
       written by the first pulse, both ways, from 1, 0.980, 1, 0.977 and 1
       to 1, 0.977, 1, 0.977 and 1 (``make model-bench`` on the work tree of
       commit f39da9a, then the CI script's run of commit 1584c6b, which
       gave the same figures). write_mc's first-cycle yield at ss_cold, the
       only corner where it runs, went from 0.965 to 0.955 over 200 samples
       (the CI runs of commits 359af3d and 1584c6b). The slow corners now
       read high, against a limit of 15%. The likely cause, not checked by a run, is that the benches'
       wire loads follow the cap corner, 1.1 at ss_cold and sf_cold, while
       the extracted array's do not (design failure 14).
     - yes
   * - R6-2
     - The retried-pulse figure was the peak of WWL in the second pulse,
       which read the 20 mV gate-drain kick as WEN falls (0.8796 V on the
       0.86 V supply in smoke at ss_cold), not the level that the rows were
       written for.
     - serious
     - The figure is the mean of WWL from 3 ns after WEN rise to 1 ns
       before the next CLK rise, inside the pulse. The rows and their
       0.84 V limit are unchanged.
     - Row retry_typical_vdd_pulse at tt and retry_pattern_vdd_pulse at
       every corner, in CI; post-script tests on a kicked plateau whose mean and
       peak differ (``tests/test_waves.py``, ``tests/test_transactions.py``,
       ``tests/test_post.py``). The smoke bench, run with ``signoff sim``
       outside CI: 0.900000 V at tt against a peak of 0.921421 V, and
       0.860000 V at ss_cold against 0.8796 V.
     - yes
   * - R6-3
     - The reasoning beside the sense inverter said that its skew raised
       the trip point, and gave the keeper a 1:10 ratio, with no trip
       figure behind either.
     - margin
     - ``sizing/sense_trip.py`` sweeps the sense inverter's trip in DC at
       every corner and at ss at 85 C and ff at 0 C. The trip lies at 0.461
       to 0.514 V (42 to 50% of the swing to cover), and the cell outdrives
       the keeper at least 5.7 times (sf_cold) at every RBL above the trip.
       The sizes stay; the comments beside the sense inverter and keeper
       now give these figures.
     - The sizing table ``sizing/tables/sense_trip.csv`` (``make
       tables``); row read_access at ss_cold, in CI.
     - yes
   * - R6-4
     - The sign-off took 450 core-minutes (5,055 s on eight cores), about
       225 minutes on a two-core machine against CI's 120.
     - blocking
     - halfselect_mc at the default reltol with rshunt and its stop at its
       last check, the model bench with one operating point a sample, the
       planted model fault aimed at a row of one corner, and the locked
       rows ordered so that the longest runs start first. halfselect_mc
       keeps the 0.1 ns largest step of the other decks, since with a 1 ns
       one 2 of 200 samples stopped (design failure 32).
     - The per-bench table of the CI script's run of commit 1584c6b in the
       README, section 5: 334.4 core-minutes and 2,945 s, against 450.2
       and 5,055 s before. The aim of 300 core-minutes is not reached and
       stands in the list of open items: the six pattern runs take 179 at
       their 0.1 ns step (design failures 31 and 35).
     - yes

7. Findings on the bank plan
----------------------------

The plan of the 1-kbit bank was read against the macro's timer, decoder,
word check, driver and controller before the bank was built. Its findings
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R7-1
     - One DOUT and one DONE pin for the whole bank would tie the four
       macros' output latches together. A read of macro 1 after a write to
       macro 0 would set DONE1's pull-down against DONE0's pull-up near
       VDD/2, at the controller's input threshold.
     - serious
     - Each macro's DOUT and DONE on pins of their own, 20 in all, selected
       inside the controller by the bank registered with the request.
     - The bank bench reads macros 0 and 1 straight after a write to
       another macro and samples every macro's DOUT and DONE before each
       CLK rise (row bank_output_levels, tt in CI, the other corners by
       ``make bank-corners``).
     - yes
   * - R7-2
     - An idle macro is not quiet: its clock buffers, delay lines with
       their gate capacitors and W latch toggle every cycle, and the shared
       inputs drive its predecoders, row latches and write-column muxes.
     - serious
     - Budget of about 7 uW an idle macro, the bank held to the macro's
       100 uW with each macro's share printed.
     - Row bank_power at tt in CI, each macro's power from its own supply
       sources.
     - yes
   * - R7-3
     - A whole-bank run costs about 0.34 s a point, so a long program and an
       operating point of four extracted macros would exceed the bank's 30
       core-minutes in CI.
     - serious
     - At most 20 periods from the arrays' initial conditions at the
       pattern deck's tolerances; the standby bench with the mixed pattern
       alone.
     - One timed bank run before its rows were fixed; the README's
       per-bench table.
     - yes
   * - R7-4
     - The macro model read its seed from the run's plusargs in every
       instance, so the bank model's four macros drew the same cells.
     - minor
     - Each instance's seed is the run's seed XORed with its bank index
       times an odd constant; index 0 keeps the run's seed.
     - The bank model bench compares the four macros' miss maps, row
       bank_logic.
     - yes
   * - R7-5
     - The input window and the output hold were given differently by the
       datasheet, the README and the flow's constraints.
     - serious
     - One setup and hold pair at CLK for each corner and one output hold,
       read by the datasheet and the flow alike, with a measured CLK-to-DOUT
       and CLK-to-DONE.
     - Smoke runs at the window's edges and at ss_cold and ff, 0.95 V,
       0 C, and the bank bench at the same two points, all outside CI.
       The pairs and the output hold are kept in one file that the
       controller's flow and the datasheet both read.
     - yes
   * - R7-6
     - The model was silent when misused: unconnected supplies gave
       unknown outputs with no message, WR without RD wrote stale read-out
       into the half-selected cells, and a late ROW skipped the read.
     - minor
     - The model warns on an input outside the window, WR without RD, a
       supply out of range or unconnected and WSEL not one-hot, and counts
       each kind; a wrapper gives the macro's scalar pin names. The
       supplies are real-valued ports, so an open VDD or VWWL_LOW reads as
       0 V and is reported, while an open VSS cannot be told from a good
       one.
     - A logic-bench case for each kind, rows logic_model_warnings,
       logic_warning_cases and bank_logic_model_warnings.
     - yes


8. Findings on the bank as built and on the drawn periphery
-----------------------------------------------------------

The landed macro and bank were read with their runs, together with the plan
for the periphery strips. The findings that bear on the column strip, and
the two that bear on the row strip, are listed in the table below. The row
strip is not drawn yet, so its two findings have no covering test in this
tree.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - DR-27
     - model_agreement at the slow corners compared two wire models. The
       model's block samples loaded their lines with ``cparasitic``,
       which follows the cap corner (1.1 at wcs), while signoff writes the
       extracted wiring of the macro at its nominal value at every corner.
       At sf_cold that made about half of the 14.5% against 15%.
     - serious
     - The samples' drawn loads are divided by the kit's cap corner factor,
       so both sides take the nominal wiring. The extraction's nominal
       capacitance at the slow and fast corners is an open item of the
       tool, and the slow-corner read and smoke on the extracted macro with
       every extracted wiring capacitor 10% heavier stand in for it
       (``make heavy-wiring``, outside CI).
     - Row model_agreement at every corner, before and after; the
       heavy-wiring runs in ``doc/heavy_wiring.csv``.
     - yes
   * - DR-28
     - A CS rail across 16 abutted column tiles would join WSEL0..3, so
       every column would select its own read-out in a write, while each
       tile's own LVS passes.
     - blocking
     - Four WSEL and four DIN tracks run along the column strip and tile c
       taps WSEL[c mod 4] and DIN[c div 4]. The strip is a cell with a
       16-tile schematic, so its LVS checks every tap.
     - LVS of ``columns``, and the planted fault
       ``strip_select_swapped``, which swaps the two indices and must fail
       that LVS.
     - yes
   * - DR-29
     - Lines that crossed a tile were ports of no cell: WBL and WBLB over a
       read column placed first, RWL over the WWL driver.
     - serious
     - The column tile holds the read column above the write column, so
       RBL, WBL and WBLB all enter at its upper edge. The row tile, which
       holds the row's whole word-line drive, is for the row strip.
     - LVS of ``column`` and ``columns``, and rows column_read,
       column_write_settle, columns_far_read and columns_far_write_settle
       on the loaded lines. The row tile: not drawn.
     - column strip yes, row strip no
   * - DR-30
     - The planted driver fault would patch a schematic that the drawn row
       strip replaces.
     - blocking
     - Patch the row tile's script with the schematic and rebuild, or move
       the fault to a block that stays schematic.
     - The fault's rerun in CI, once the row strip is drawn. The driver is
       still a schematic, so ``weak_wwl_driver`` is still caught by smoke.
     - no
   * - DR-31
     - A two-row tile would leave the mismatch and model benches on
       schematic blocks.
     - serious
     - A pair's schematic is two instances of the single row, and the
       benches take the pair. For the column tile, the benches that take
       one column instantiate ``column`` and simulate its extraction.
     - The model bench prints which drawn cells it simulated as layout,
       and its rows model_drawn_strip and model_drawn_tile fail unless the
       strip and the tile were extracted. Every bench's post step names
       the extracted cells of its run in its log.
     - column tile yes, row tile no
   * - DR-32
     - Control-wire loads counted twice: the macro top's 10 fF on RE,
       PRE_B and WDRV stood for runs that the strip now draws, while the
       one-tile benches' loads for the other tiles did not gain the drawn
       rails.
     - minor
     - The macro top keeps the runs from the timer to the strip (RE 5 fF,
       PRE_B and WDRV 3 fF) and drops the DIN and WSEL estimates. The
       one-tile benches take the other 15 tiles from the extracted strip at
       ss_cold: WDRV 99 fF, RE 52 fF and PRE_B 19 fF, plus the timer's
       runs (``sizing/rail_loads.py``).
     - The wire-load tables of ``doc/line_loads.rst``, with the extraction
       each figure comes from.
     - yes
