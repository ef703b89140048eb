Mismatch bench line loads
=========================

The two mismatch benches (write_mc and halfselect_mc) simulate the schematic
bitcell, so the rest of the drawn array reaches them as cparasitic loads on
the word and bit lines. Each load is the extracted wiring of the drawn array
plus the device capacitance of the cells that the bench leaves out. The
figures are made by ``python3 sizing/line_loads.py``, which writes
``sizing/tables/line_loads.csv`` and needs ``build/extracted/array.spice``
from ``signoff extract signoff/array.toml array``.

1. Derivation
-------------

The wiring of each line is the sum of the Magic wiring capacitors (``Cw``) on
its net in the capacitance-only extraction of the array. Every coupling
capacitor is counted in full, as if the other net were ground. This holds in
a write, because the neighbouring word lines are held low by their drivers
and the bit lines are driven before WEN rises. The middle line and the
largest line of each kind are given, and the largest is used.

The device capacitance is the charge that a line's source delivers over its
edge in ngspice, divided by the swing. The devices are those of the extracted
array on row 5 (word lines) or column 1 (bit lines), less the cell at row 5,
column 1, with their drawn junction areas. Every other net is held at its
level in a write of row 5 with Q = 0 in the other cells, so one access device
of each cell on the word line turns on and the other stays off. The word line
swings from 0 to VWWL_LOW, RWL and WBL from 0 to VDD, and WBLB and RBL from
VDD to 0. The benches use the ss_cold figures, which are within 0.6 fF of the
other four corners.

2. Loads
--------

The loads at ss_cold (fF) are given in the table below, against the
estimates that the benches held before the array was drawn.

.. list-table::
   :header-rows: 1

   * - Line
     - Wire, middle
     - Wire, largest
     - Of which coupling
     - Devices left out
     - Devices
     - write_mc
     - halfselect_mc
     - Old estimate
   * - WWL
     - 25.1
     - 25.1
     - 21.5
     - 30 access gates
     - 6.2
     - 31.3
     - 25.1 (wire only)
     - 13 and 7
   * - RWL
     - 16.5
     - 16.5
     - 14.5
     - 15 read-access gates
     - 4.8
     - not loaded
     - 16.5 (wire only)
     - 7
   * - WBL
     - 10.1
     - 10.1
     - 4.5
     - 15 access drains
     - 2.9
     - 13.0
     - 13.0
     - 13
   * - WBLB
     - 12.2
     - 12.2
     - 5.1
     - 15 access drains
     - 3.0
     - 15.2
     - 15.2
     - 13
   * - RBL
     - 8.5
     - 8.5
     - 7.8
     - 15 read-access drains
     - 3.8
     - not loaded
     - 12.3
     - 13

The row of 16 cells in halfselect_mc is simulated, so its word lines carry the
wire alone. The edge rows have 22.4 fF of WWL wire and the edge columns 7.8 fF
of RBL wire. Over the five corners the device figures range from 6.2 to
6.8 fF (WWL), 4.8 to 5.2 fF (RWL), 2.7 to 2.9 fF (WBL), 2.8 to 3.0 fF (WBLB)
and 3.7 to 3.8 fF (RBL).

3. Agreement with the extracted macro
-------------------------------------

The write_mc bench was compared with the macro on the extracted array at
ss_cold, without mismatch. The bench figures come from a copy of write_mc
that saves WBL, WBLB and WDRV, and the macro figures from a copy of the smoke
bench that saves WWL5, WBL1, WBLB1, WDRV and WEN of the macro. The word-line
figures are taken on the first underdriven pulse (write 0 of row 5 in the
macro). The settling runs from WDRV rise at VDD/2 until the line stays within
10 % of VDD of its level at WDRV fall, on a full swing of the same line in
the same direction. Both decks step at 0.1 ns at most, and the settling tail
is interpolated on the log of the distance to the final level. The figures
(ps) are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - write_mc, old loads
     - write_mc
     - Macro, extracted array
     - Ratio
   * - WWL rise, 10 to 90 %
     - 525
     - 1055
     - 963
     - 1.095
   * - WEN rise to WWL at VWWL_LOW - 20 mV
     - 1210
     - 1931
     - 1798
     - 1.074
   * - WWL at 10 % to VWWL_LOW - 20 mV
     - 656
     - 1316
     - 1218
     - 1.080
   * - WBL fall settling
     - 592
     - 592
     - 566
     - 1.045
   * - WBLB rise settling
     - 1140
     - 1217
     - 1193
     - 1.021

Every figure agrees within 10 %. The bench is the slower one because its
cparasitic loads follow the cap corner (1.1 at ss_cold), while the extracted
wiring capacitors of the macro do not. The same copy of write_mc with every
array load divided by 1.1 gave a WWL rise of 972 ps (ratio 1.009) and
1819 ps to VWWL_LOW - 20 mV (ratio 1.012).

The WEN edge is slower in the macro (618 ps against 480 ps, 10 to 90 %), so
the timer's lumped 85 fF on WEN in the bench is lighter than 15 word-line
drivers and their wire. The word-line figures above are taken from WEN rise
and agree, so the lumped load was left as it is.

4. Write figures
----------------

The write_mc bench without mismatch (``signoff sim signoff/sram256.toml
write_mc --samples 0``, schematic cell, loads of section 2) gives the figures
in the table below, beside the same bench with its old loads, rerun on the
same tree. The cell writes in the first pulse at every corner. The heavier
word line slows the write by a third to a half, and t_short is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - First-cycle write time (ns)
     - Old loads (ns)
     - t_short (ns)
     - Half of t_short (ns)
   * - tt
     - 0.55
     - 0.38
     - 3.15
     - 1.57
   * - ss_cold
     - 1.73
     - 1.16
     - 4.57
     - 2.29
   * - ff_hot
     - 0.24
     - 0.18
     - 2.48
     - 1.24
   * - sf_cold
     - 1.00
     - 0.76
     - 3.56
     - 1.78
   * - fs_hot
     - 0.35
     - 0.25
     - 3.04
     - 1.52

With 200 samples at ss_cold (``--samples 200``, schematic cell) the bench
gave 1 to 2 write cycles, and 190 samples wrote in the first cycle
(first_cycle mean 0.95, against 0.965 with the old loads). The first-cycle
write times ran from 1.18 to 3.71 ns with a mean of 1.89 ns, and t_short
from 4.04 to 5.13 ns.

The halfselect_mc bench with the loads of section 2 gave no flip at ff_hot
without mismatch, with a smallest Q - QB of 0.941 V.

The figures above were taken on the schematic cell without storage-node
wiring. The CI script's run of commit 1584c6b keeps the loads of section 2 and
takes the cell with its drawn storage-node wiring. Its figures, as the
datasheet and the README record them, are compared in the table below. Only
the runs that CI makes were compared, write_mc with 200 samples at ss_cold and
halfselect_mc with 200 samples at ff_hot. The runs without mismatch were not
made again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell without wiring
     - CI run of 1584c6b
   * - write_mc at ss_cold, samples written in the first cycle
     - 190 of 200
     - 191 of 200
   * - write_mc at ss_cold, write cycles
     - 1 to 2
     - 1 to 2
   * - write_mc at ss_cold, first-cycle write time (ns)
     - 1.18 to 3.71
     - 1.35 to 4.11
   * - write_mc at ss_cold, t_short (ns)
     - 4.04 to 5.13
     - 4.17 to 5.09
   * - halfselect_mc at ff_hot, flips
     - 0, one run without mismatch
     - 0 in 200 samples
   * - halfselect_mc at ff_hot, smallest Q - QB (V)
     - 0.941, one run without mismatch
     - 0.940 over 200 samples

With the wired cell the shortest and longest first-cycle write times are 14
and 11% longer, and t_short moved by less than 0.15 ns at either end. One
more sample wrote in the first cycle, and no sample took a third. The smallest
Q - QB over 200 samples with mismatch is 1 mV below that of the earlier run
without mismatch, so the two half-select figures do not compare like with
like, and both leave the cells far from a flip.

5. Column strip rails
---------------------

Once the column strip is drawn, WDRV, RE and PRE_B run along it as Metal3
rails, and the benches that take one column tile (write_mc, the model's
samples and the tile's own bench) load each rail with the other 15 tiles. The
figures are made by ``python3 sizing/rail_loads.py``, which writes
``sizing/tables/rail_loads.csv`` and needs ``build/extracted/columns.spice``
from ``signoff extract signoff/columns.toml columns``.

Each rail of the extracted strip is driven over the edge that it takes in a
cycle (WDRV and RE from 0 to VDD, PRE_B from VDD to 0) with every other port
at its standby level, and the charge drawn from its source, divided by the
swing, is the strip's whole load: its wiring, the 16 tiles' gates and their
Miller share. The other 15 tiles are 15/16 of it. The wiring column is the
sum of the Magic wiring capacitors on the rail, with coupling counted in
full. The figures at ss_cold (fF) are given in the table below. Over the five
corners the strip's load ranges from 104.7 to 108.4 fF (WDRV), 55.8 to
60.2 fF (RE) and 20.4 to 21.4 fF (PRE_B).

.. list-table::
   :header-rows: 1

   * - Rail
     - Wire
     - Strip, charge
     - One tile
     - Other 15 tiles
     - Bench load
     - Old estimate
   * - WDRV
     - 34.8
     - 105.6
     - 6.6
     - 99.0
     - 102
     - 85
   * - RE
     - 27.9
     - 55.8
     - 3.5
     - 52.3
     - 57
     - 60
   * - PRE_B
     - 12.4
     - 20.4
     - 1.3
     - 19.2
     - 22
     - 40

The bench load adds the run from the timer to the strip that the macro top
keeps as an estimate (WDRV and PRE_B 3 fF, RE 5 fF, which also reaches the
row decoder). The macro top had carried 10 fF on each of the three across the
macro and 5 fF on each DIN and WSEL line; the strip's extraction now holds
those runs. write_mc and the tile's bench take the loads as ``cparasitic``,
which follows the cap corner. The model's samples divide them by the kit's
cap corner factor, so they stay at their nominal value as the macro's
extracted wiring does.
