# easel-store: sram16x16

sram16x16 is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, for the SKY130 process. It is meant for
the packet-header and configuration store of a sub-GHz radio SoC, and runs from an unregulated 1.5 V to 1.95 V
rail from -40 C to 105 C. Each bit is the dual-threshold 7T cell of Ansari et al. ("A near-threshold 7T SRAM cell
with high write and read margins and low write time for sub-20 nm FinFET technologies", Section 3), with a
differential write and a single-ended read on BLB. Reads are self-timed by a replica bitline, and the sense-enable
delay has a 3-bit trim that you search once at 1.8 V and 27 C and then hold.

This release is the second cut on transistors. The column (16 cells, write driver, precharge, sense and output
capture) is drawn in Magic from the kit's device generators, passes the kit's DRC and LVS, and every macro bench
simulates it as extracted from its layout. The row decoder, the sense timing and the control are hand-written SPICE
schematics, and the top level is generated from a script. Thick-oxide pull-ups hold the cell's data at every
process, supply and temperature of the hold bench. Two rows are still open (see Results): the read energy and the
first passing code of the trim search. This cut is not signed off.

```
             addr[3:0] cs we     clk              trim[2:0]
                  |     |  |      |                   |
              +---v-----v--v------v---+        +------v----------------+
              |      sram_control     |rwl_en  |      sense_timing     |
              | input flops, phases,  |------->| replica row, replica  |
              | write window, latches |<-------| bitline, detector,    |
              +--+----------+------+--+  sae   | starved trim, select  |
        a_q,     |  wl_far  |      |           +-----------------------+
      wl enables v          |      | pre_b blb_clr lat wen wdata[15:0]
     +-----------+--+       |   +--v------------------------------------+
     | row_decoder  |-------+   | 16 x sram_column                      |
     | 4:16, RWL and|==========>| 16 x sram7t_cell on bl, blb           |
     | WWL drivers, |           | write_driver (bl, blb)  blb_sense     |
     | dummy row    |           +---------------------------+-----------+
     +--------------+                                       | dout[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | The rising edge captures cs, we, addr and din. The falling edge starts the access. |
| cs | input | Access enable, active high. An idle cycle moves no bitline. |
| we | input | 1 writes din, 0 reads. |
| addr[3:0] (a3..a0) | input | Word address. |
| din[15:0] | input | Write data. |
| dout[15:0] | output | Read data. The new word is captured at the sense-enable; until then dout holds the last word read. |
| trim[2:0] | input | Sense-enable delay code, 0 the shortest. Hold it static. |
| vdd, vss | supply | 1.5 V to 1.95 V. |

## Operation

A read precharges every BLB while clk is high, so hold clk high for at most 20 ns in a read cycle. When clk falls,
the selected RWL and the replica row rise together. The master of each column's output capture follows the sense
inverter while the slave holds the last word on dout. When the replica bitline, delayed by the trim code, raises
sae, the master closes, the slave passes the new word to dout, and the wordline ends. The replica bitline carries
three columns' load on its two reading cells, so sae follows a typical column's read by about half of its
discharge time, which covers a weak cell that the trim search does not read. The bitlines are clamped low
again once the dummy wordline has fallen at its far end. A read of the word already on dout leaves dout still.

A write is a self-timed window that opens when clk falls. The write data pass through latches that stay closed
for the whole window, the drivers set BL and BLB first, and WWL and RWL rise after them. Outside a precharge and a
write window both bitlines of every column are held low, so you can stop the clock low for any time. A high clock
also ends any access, so the macro needs no reset pin.

## Trim procedure

Run the trim search once on each part at 1.8 V and 27 C, then hold the code on trim[2:0] over the whole supply
and temperature range. rtl/trim_search.sv is the production search. It writes 0x5555 to the 15 words other than
word 15, then tries each code from 0 upward. A code passes when 0xAAAA and then 0x5555, written to word 15, both
read back. The result is the first passing code plus one, clamped at 7, and fail is raised when no code passes.

## Layout

column/sram_column.tcl draws sram_column in Magic with explicit wires: the cell is drawn once and placed 16 times,
odd rows mirrored so that neighbours share their rails and well, with the write driver, precharge, clamp, sense
inverter and output capture below the array in rows of devices joined by metal3 tracks and metal4 risers. Every
port is labelled on metal in the top cell. `make layout` builds build/gds/sram_column.gds, and `make plot` draws
doc/sram_column.png from it with KLayout (doc/sram_column_plot.py), turned on its side with the array on the left.

![sram_column, drawn](doc/sram_column.png)

The cell pitch is 7.30 um across the column by 5.10 um along it (37.2 um2 a bit). The column is 7.30 um by 141.50 um
over its bounding box, of which the 16 cells take 81.6 um and the periphery the rest. `signoff run
signoff/sram_column.toml` checks the column alone: the kit's DRC in KLayout and Magic, LVS against
column/sram_column.sp, one row on the extracted column (RWL of row 15 to BLB at the sense trip,
benches/column_read.sp) at the five corners, and a planted layout fault.

## Results

Every figure below comes from the CI run of commit 324a36b on a clean clone (`.ci/run`, 2026-12-26, 8 cores), which
prints every row at every corner. In every whole-macro bench the column is the netlist extracted from its layout
(Magic, wiring capacitance) and the row decoder, sense timing and control are their schematics; signoff's table calls
such a mixed run "on the schematic". The cell-level rows (write margin, hold) run on the cell and decoder schematics.
The corners are tt (1.8 V, 27 C), ss_cold, fs_cold and sf_cold (1.5 V, -40 C) and ff_hot (1.95 V, 105 C). The trim
search returned code 1 at every corner.

| Figure | Specification | tt | ss_cold | fs_cold | sf_cold | ff_hot |
|---|---|---|---|---|---|---|
| March bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, RWL at 50% to captured data (ns) | at most 4.5 | 1.880 | 3.944 | 2.913 | 2.832 | 1.458 |
| BLB difference at sae (VDD) | at least 0.3 | 0.957 | 0.998 | 0.968 | 1.000 | 0.904 |
| dout bits moving in a repeated read (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Write time, WWL at 50% to Q at 90% (ns) | at most 1.5 | 0.513 | 1.253 | 0.788 | 1.222 | 0.442 |
| First passing code of the search (project row) | 1 to 5 | 0 (open) | 0 (open) | 0 (open) | 0 (open) | 0 (open) |
| Power-up with a read access stuck on, bit errors (project row) | 0 | 0 | 0 | 0 | 0 | 0 |

| Figure | Specification | Result | Where |
|---|---|---|---|
| Read access with mismatch, 10 samples | at most 4.5 ns | 3.892 ns to 4.132 ns | ss_cold |
| BLB difference at sae with mismatch, 10 samples | at least 0.3 VDD | 0.965 VDD to 0.995 VDD | ss_cold |
| Write margin, mean less 3 sigma of 40 samples | at least 300 mV | 757 mV | ss_cold (cell schematic) |
| Hold leakage, 70% of cells storing 0 | at most 20 nA a bit (stretch 5 nA) | 8.01 nA a bit (stretch missed) | ff_hot |
| Hold errors after 20 us with the clock stopped (project rows) | 0 | 0 bits at ff_hot, 0 bits at fs, 1.95 V, 105 C | ff_hot; fs_cold moved to 1.95 V, 105 C |
| Q of a stored 0 in a settled hold (project row) | at most 100 mV | 11.7 mV at worst | fs, 1.95 V, 105 C; every process at 1.5 V and 1.95 V, -40, 27 and 105 C |
| QB of a stored 1 in a settled hold (project row) | at most 100 mV | 8.1 mV at worst | fs, 1.95 V, 27 C; the same points |
| The same with mismatch, 40 samples at each end | at most 100 mV | Q 30.1 mV, QB 85.2 mV at worst | fs_cold moved to 1.95 V, at -40 C and 105 C |
| Read energy, the worse of 0x5555 after 0xAAAA and 0xFFFF after 0xFFFF | at most 6 pJ | 10.56 pJ (open) | tt |
| Read errors of the energy bench (project row) | 0 | 0 bits | tt |
| Trim step, smallest and largest (project rows) | 0.08 ns to 0.16 ns | 0.102 ns to 0.119 ns | tt |
| Retention at 1.2 V (stretch) | 0 bit errors | 0 bits at 0 C and at 70 C | ss_cold moved to 0 C and 70 C |
| Column area, bounding box (reported) | | 1032.9 um2 | drawn column |
| RWL of row 15 to BLB at 0.5 VDD, column alone (project row) | at most 2.4 ns | 0.47 ns to 0.90 ns (fs_cold) | extracted column, five corners |

In that run the planted faults were caught: the broken BLB strap of the layout by LVS, the trim step starved too
long by trim_step_max, and the precharge gate without its inversion by the energy bench's read errors. The hold
leakage rose from 5.56 nA a bit (CI run of commit 3741871) to 8.01 nA a bit with the wider pass gate of the output
capture and the replica bitline of three columns; the two changes have not been simulated apart.

The rows marked open are not met, and they are listed with their reasons in signoff/pending, which CI prints with
the parts that are not built yet. The read energy is over its limit after three attempts at cutting it
(doc/design_notes.rst).
doc/crossings.rst holds the shortest bench of each block at the crossings of the supply and temperature ranges.

## Running it

You need these tools on the machine, where CI finds them too: `signoff`, ngspice 45 with d_cosim, Icarus Verilog
13, Magic, Python 3 with pip, GNU make, the sky130A kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME
with openroad and Yosys (`make plot` also needs KLayout's Python module). `signoff` is the project's sign-off command.
`make plots` installs matplotlib (requirements-plots.txt) to draw the datasheet's plots of the model sweep; CI draws
no plot, so it does not install it.
Only its last line SIGNOFF PASS means signed off. A run that ends in SIGNOFF OPEN still has items on the pending
list.

Two commands do all the set-up on a fresh machine:

```
make march    # builds the search, then runs the march at tt and prints its bit errors
make test     # builds everything and runs the tests that CI runs
```

`make march CORNER=ss_cold` runs the march at another corner. `make results VALUES=... RUN="..."` writes the
datasheet's results tables (doc/datasheet_results.rst) from the spec/values.csv of a signoff run, and
`make plots RUN="..."` draws the datasheet's plots from doc/model_sweep.csv. RUN names the run that made the input. `make signoff` runs the whole sign-off of the macro,
`make crossings` runs the shortest bench of each block at the crossings of the ranges into doc/crossings.rst, and
`.ci/run` is what CI runs: it installs what it uses, runs `make test`, sets the job count from the cores and the
memory (3 GB a job, at most 7), runs `signoff run` on each configuration in signoff/ (the macro and the drawn column)
and prints signoff/pending.

### Run time

The benches that are judged on logic levels integrate with Gear at steps of up to 1 ns (up to 100 ns inside the
20 us holds of the leakage and retention benches, and within 1 ns through their accesses), and the whole-macro
benches that time an edge use the trapezoidal rule at steps of up to 50 ps. Reads that need no 20 ns precharge (the
read, energy, power-up, leakage and retention benches) hold clk high for 5 ns.
The read bench starts its transient from the idle operating point with the array preloaded, because a DC solution
that holds 512 cell nodes by .ic took up to 14 minutes at sf_cold. Each march and read run, mismatch samples too,
runs its own trim search, and no bench takes another's results. The long transients (the search, march, read,
leakage, retention and power-up benches) run with ngspice's device bypass, which skips the model evaluation of a
device whose voltages moved less than the tolerances since its last one: on the read bench at tt it took the search
from 6.7 to 4.8 minutes and the read from 1.7 to 1.5 minutes, and moved access_ns from 1.8811 to 1.8796 ns, and on
the leakage bench at ff_hot it moved leak_na_per_bit from 8.0105 to 8.0098 nA (`signoff sim`, extracted column).
`.ci/run` and the Makefile set `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, so that glibc backs ngspice's heap, about
2.7 GB of model cards for a whole-macro run, with transparent huge pages: on the read deck at tt that took the
analysis from 84 s to 70 s with every measure the same to the last digit (plain ngspice with signoff's start-up
file, two runs side by side).

The CI run of commit 324a36b on a clean clone took 3328 s (55 minutes) on 8 cores with 7 jobs, within the 60
minutes that CI is allowed: 3311 s for the macro's sign-off, of which 3028 s for its specification rows and 283 s
for its two planted circuit faults, which run after them, and 8 s for the drawn column; the install, the build and
the tests took the other few seconds. It ended in SIGNOFF OPEN for the macro, with only rows of signoff/pending
failing, and SIGNOFF PASS for the column. Each job's time below runs from the start to the end of its simulation in
that run, on one core beside six others.

| Bench | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| march (search, then 64 cycles) | 5 | 123.0 | 26.7 |
| read (search, then three reads), with 10 mismatch samples | 15 | 118.2 | 8.5 |
| leakage | 2 | 20.2 | 10.2 |
| retention | 2 | 20.0 | 10.0 |
| powerup | 5 | 18.7 | 5.1 |
| hold (cells and decoder) | 110 | 15.5 | 1.3 |
| write | 5 | 13.7 | 3.0 |
| energy | 1 | 5.4 | 5.4 |
| trim | 1 | 3.7 | 3.7 |
| write margin (cell) | 40 | 0.3 | 0.0 |
| fault reruns (energy at tt, trim at tt) | 3 | 7.8 | 4.7 |

The time of a run varies with the machine: clean-clone runs of this commit's tree made earlier on 2026-12-26, on
commits of an earlier session that were lost before they landed, took 2787 s and 2721 s with huge pages, and 3014 s
and 3540 s without them, every one with the same figures to the last digit. Earlier runs, before device bypass,
took 3739 s (commit 9228043) and 4390 s (commit 121f2b8). The machine's used memory peaked at 20.3 GB of 23 with
seven whole-macro simulations at once, about 2.9 GB each, sampled every 5 s during the run of commit 324a36b.
`.ci/run` therefore gives each job 3 GB and starts at most 7.

## Files

| Path | Contents |
|---|---|
| cell/sram7t_cell.sp | the 7T cell, the replica cell and the dummy cell |
| column/sram_column.tcl | the Magic layout of the column, built by `make layout` |
| column/ | write driver, BLB precharge and sense, and the column of 16 cells |
| decoder/row_decoder.sp | 4:16 decoder, RWL and WWL drivers, dummy row |
| timing/sense_timing.sp | replica row and bitline, detector, trim line and tap select |
| control/sram_control.sp | input flops, read phases, write window, write-data latches |
| control/kit_cells.sp | the kit's standard cells with junction areas, generated by scripts/gen_kit_cells.py |
| macro/sram16x16.sp | top level, generated by scripts/gen_macro.py |
| rtl/trim_search.sv | the production trim search |
| tests/logic/ | the Icarus testbenches of trim_search, run by scripts/logic.py |
| flow/ | the stock OpenROAD flow's configuration, constraints and corner report for trim_search, run by scripts/flow.py |
| benches/ | deck benches; most are generated by scripts/gen_benches.py |
| scripts/ | the march and read benches and the code that computes their figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/datasheet.rst | the datasheet, with its results tables generated by scripts/datasheet_tables.py and its plots drawn by doc/plots.py |
| doc/ | the design review, the design notes, the crossings of the ranges and the plot of the column |

## License

easel-store is licensed under the Apache License, Version 2.0 (LICENSE). The files of the SKY130 kit that it uses carry the same license.
