# Sizing tables

The transistors of the sram256 macro are sized from a small set of tables. Each table comes
from ngspice runs of the SG13G2 PSP models (`cornerMOSlv.lib`) on schematic netlists. None
of them includes wiring or extracted layout. Every table is generated, so none is edited by
hand. The whole set is rebuilt by

    python3 sizing/build_tables.py

which runs the five scripts below, two at a time, and takes about one minute on two cores.
It needs `PDK_ROOT` pointing at the kit and `ngspice` on the path.

## 1. Corners

Every script uses the corners below.

| corner  | model section | VDD (V) | temperature (C) | VWWL_LOW (V) |
|---------|---------------|--------:|----------------:|-------------:|
| tt      | mos_tt        | 0.90    | 27              | 0.75         |
| ss_cold | mos_ss        | 0.86    | 0               | 0.71         |
| ff_hot  | mos_ff        | 0.95    | 85              | 0.80         |
| sf_cold | mos_sf        | 0.86    | 0               | 0.71         |
| fs_hot  | mos_fs        | 0.95    | 85              | 0.80         |

## 2. Tables

The following tables are written to `sizing/tables/`. Each CSV file begins with comment lines
that give the command that made it and the meaning and unit of every column.

| file                       | script            | content                                                    |
|----------------------------|-------------------|------------------------------------------------------------|
| `gmid_nmos.csv`            | `gmid.py`         | ID per um and gm/ID against VGS, W = 1 um, VDS = VDD/2      |
| `gmid_pmos.csv`            | `gmid.py`         | the same for the PMOS, in magnitudes                       |
| `gmid_on_current.csv`      | `gmid.py`         | on current per um at abs(VGS) = abs(VDS) = VDD             |
| `ioff_ff_hot.csv`          | `ioff.py`         | off current at ff_hot for three widths and six lengths     |
| `delay.csv`                | `delay.py`        | FO4 delay and NMOS-limited delay stages at five corners    |
| `write_margin_sf_cold.csv` | `write_margin.py` | bitcell write trip and flip time over L_pu and W_ax        |
| `write_margin_corners.csv` | `write_margin.py` | the same two figures for the drawn bitcell at five corners |
| `sense_trip.csv`           | `sense_trip.py`   | read-column sense trip, keeper against the cell, read of 0  |
| `storage_wiring.csv`       | `storage_wiring.py` | extracted wiring on Q and QB of the drawn cells            |
| `line_loads.csv`           | `line_loads.py`   | word and bit line loads of the drawn array                 |
| `rail_loads.csv`           | `rail_loads.py`   | WDRV, RE and PRE_B loads of the drawn column strip         |

`line_loads.csv` and `storage_wiring.csv` are read from the drawn array's capacitance-only
extraction, and `rail_loads.csv` from the column strip's, so `make tables` does not rebuild them:
`make storage-wiring` extracts the array and writes the second, and `make rail-loads` extracts the
strip and writes the third (about three core-minutes). The cell's tables above are of the drawn cell without wiring. From
`storage_wiring.csv`, `wired_cell.py` writes `cells/bitcell_wired.spice`, the drawn cell's devices
with 0.450 fF from Q and 0.545 fF from QB to VSS and 0.072 fF from Q to QB, which the mismatch
benches and the model's samples take; `make build` writes it again and fails on a stale copy.

The gm/ID tables cover L of 0.13, 0.2, 0.3, 0.5, 1 and 2 um. Current is swept in 5 mV steps
and tabulated every 50 mV, and gm/ID is the numerical derivative of ln(ID) on the fine sweep.

## 3. Test circuits

### 3.1 Off current

Gate, source and bulk are tied and the drain sits 0.95 V away. The drain current is almost
all subthreshold channel current, because the bulk carries about 1e-5 of it. The rows with an
empty width give the largest nA per um of the three widths, which is the figure to use for a
leakage budget.

### 3.2 Delay

The FO4 inverter (NMOS 0.3/0.13, PMOS 0.6/0.13) is driven by an identical inverter at fan-out 4
and drives four copies of itself, each loaded by a 4x inverter. Rise and fall are named after
the output edge and measured at 50 % of VDD.

The NMOS-limited stage is an inverter whose pull-down is one NMOS of W = 0.15 um with L of 0.5,
1, 2 or 4 um, and whose pull-up is a PMOS of 0.6/0.13. Its output carries an NMOS gate
capacitor (2 x 2 or 4 x 4 um, source, drain and bulk on VSS) and a minimum inverter. The stage
input comes from a minimum inverter. The delay runs from the stage input rise at 50 % to the
minimum inverter output rise at 50 %. The rows named `nmos_limited_x2` chain two stage and
inverter pairs, which is the way such stages are used for delay lines of 1 to 5 ns.

### 3.3 Write margin

The bitcell is read from `cells/bitcell.spice`. It starts from Q = 1 with WBL at 0 and WBLB at
VDD. The write trip is the WWL voltage at which Q and QB cross in a DC sweep of WWL in 1 mV
steps. The flip time runs from WWL at 50 % of a 20 ps step to VWWL_LOW until Q and QB cross,
and is left empty when the cell does not flip within 10 ns.

The variants are copies of the drawn cell with only the pull-up length and the access width
changed. The drawn sizes are read from the cell, and their row in the sf_cold grid is simulated
from the cell itself. A copy at the drawn sizes is run as well and must agree with the cell
within 2 mV, or the script fails. Every cell runs in its own deck. A DC convergence recovery
at one cell's trip point re-solves the whole circuit and can upset other bistable cells in the
same netlist.

### 3.4 Sense trip

The read column is read from `cells/read_column.spice` with its precharge off and its latch
closed. Three cells from `cells/bitcell.spice` sit beside it, each on its own ammeter: the
selected cell reading 0, the selected cell reading 1, and an unselected cell holding 0, whose
leak is counted 15 times. In the closed-loop sweep and the transient only the cell reading 0
is on RBL. Each cell is held in its state by its write access (WWL at VDD, write bit lines driven), because
ngspice runs gmin stepping at the fold of the sense loop, and a free cell then settled at its
metastable point. Besides the five corners, the script runs the crossings ss at 0.86 V, 85 C
and ff at 0.95 V, 0 C, which take the line loads of ss_cold and ff_hot.

The trip is the RBL voltage at which SO crosses VDD/2 while RBL is forced and swept in 1 mV
steps. The keepers take their gates from SO, so the same sweep gives every current of the
closed loop. A read of 0 would stall wherever the keeper sources more than the cell sinks at an
RBL above the trip, so the table gives the smallest ratio of the two there. A second sweep
closes the loop and raises RWL from a precharged RBL, and a transient ramps RWL to VDD in 150 ps
on RBL loaded by its drawn line (`line_loads.csv`).

The DC trip lies at 50 to 58% of VDD at every point. In the transient at ss_cold, SO reaches
VDD/2 0.56 ns after RBL passes the trip, when RBL is already at 0.194 V, so the RBL level that
a read bench shows at the SO crossing lies well below the DC trip. The main figures of
`sense_trip.csv` are given in the table below.

| corner  | trip (V) | swing to trip | smallest cell-to-keeper ratio | RWL to SO (ns) | RBL at SO = VDD/2 (V) |
|---------|---------:|--------------:|------------------------------:|---------------:|----------------------:|
| tt      | 0.480    | 47%           | 9.0                           | 0.63           | 0.256                 |
| ss_cold | 0.461    | 46%           | 6.5                           | 1.27           | 0.194                 |
| ff_hot  | 0.514    | 46%           | 13.3                          | 0.37           | 0.332                 |
| sf_cold | 0.496    | 42%           | 5.7                           | 0.91           | 0.280                 |
| fs_hot  | 0.474    | 50%           | 14.3                          | 0.46           | 0.253                 |
| ss_hot  | 0.469    | 45%           | 9.1                           | 1.02           | 0.228                 |
| ff_cold | 0.502    | 47%           | 9.9                           | 0.40           | 0.299                 |

No read of 0 stalls at any point, since the cell outdrives the keeper at least 5.7 times at
every RBL above the trip.

## 4. Model behaviour to note

The tables show three effects of the SG13G2 models that go against first-order intuition.

| effect                                  | example (script, corner)                                                   |
|-----------------------------------------|----------------------------------------------------------------------------|
| NMOS on current peaks near L = 0.2 um   | 152.6 uA/um at L = 0.13 and 165.6 uA/um at L = 0.2 (`gmid.py`, tt)          |
| NMOS off current is lowest at L = 0.13 | 1.5 nA/um at L = 0.13 and 11.1 nA/um at L = 0.5, W = 1 um (`ioff.py`, ff_hot) |
| narrow NMOS is stronger per um          | 7.7 uA at W = 0.15 and 6.5 uA at W = 0.2 for L = 0.13, VGS = 0.71 V (sf_cold) |

The last effect is why the write trip in `write_margin_sf_cold.csv` is not monotonic in W_ax.
An access device of 0.15 um writes more easily than one of 0.2 um. The narrow-width figure
comes from a single operating point run by hand with the same model, not from a table script.

## 5. Failure behaviour

A script exits non-zero and leaves its tables untouched when ngspice is missing or exits with
an error, when its log reports an error, a convergence failure or a time step that is too
small, when an output file is missing or malformed, when a sweep or transient ends short of
its stop point, or when a delay crossing, the write testbench's initial state, a sense-trip
crossing or a cell state held through the sense sweeps is missing. `build_tables.py` exits
non-zero when any script fails. Decks, logs and raw outputs are kept under `build/sizing/`, one folder per
run.
