# easel-store: sram16x16

sram16x16 is a 256-bit single-port SRAM hard macro, 16 words of 16 bits, for the SKY130 process. It is meant for
the packet-header and configuration store of a sub-GHz radio SoC, and runs from an unregulated 1.5 V to 1.95 V
rail from -40 C to 105 C. Each bit is the dual-threshold 7T cell of Ansari et al. ("A near-threshold 7T SRAM cell
with high write and read margins and low write time for sub-20 nm FinFET technologies", Section 3), with a
differential write and a single-ended read on BLB. Reads are self-timed by a replica bitline, and the sense-enable
delay has a 3-bit trim that you search once at 1.8 V and 27 C and then hold.

This release is the third cut on transistors. The column (16 cells, write driver, precharge, sense and output
capture) is drawn in Magic from the kit's device generators, passes the kit's DRC and LVS, and every macro bench
simulates it as extracted from its layout. The row decoder, the sense timing and the control are hand-written SPICE
schematics, and the top level is generated from a script. Thick-oxide pull-ups hold the cell's data at every
process, supply and temperature of the hold bench. A real-number SystemVerilog model of the macro, fitted at each
corner to block runs of the transistors, gives read access, BLB difference and hold leakage over the whole supply
and temperature range, and the trim controller has its own self-checking bench on that model, a reset test and a
run of the kit's stock OpenROAD flow. doc/datasheet.rst is the user guide for a SoC team. One row is still open
(see Results), the first passing code of the trim search, and one planted fault is not caught. This cut is not
signed off.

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
the selected RWL and the replica row rise together. Each column's capture latch holds the last word on dout.
When the replica bitline, delayed by the trim code, raises sae, a pulse on lat opens the latches, which pass the
new word to dout, and the wordline ends. The pulse ends a fixed delay after lat has risen, and the latches hold the
word from its fall. The replica bitline carries two columns' load on its two reading cells, so it falls at a
column's rate, and the latches' open window after sae covers a weak cell that the trim search does not read. The
bitlines are clamped low again once the dummy wordline has fallen at its far end. A read of the word already on
dout leaves dout still.

A write is a self-timed window that opens when clk falls. The write data pass through latches that stay closed
for the whole window, the drivers set BL and BLB first, and WWL and RWL rise after them. Outside a precharge and a
write window both bitlines of every column are held low, so you can stop the clock low for any time. A high clock
also ends any access, so the macro needs no reset pin.

## Trim procedure

Run the trim search once on each part at 1.8 V and 27 C, then hold the code on trim[2:0] over the whole supply
and temperature range. rtl/trim_search.sv is the production search. It writes 0x5555 to the 15 words other than
word 15, then tries each code from 0 upward. A code passes when 0xAAAA and then 0x5555, written to word 15, both
read back. The result is the first passing code plus one, clamped at 7, and fail is raised when no code passes.
The datasheet gives the whole procedure, with what to do when fail is raised and how to hold the code.

## Model

model/sram16x16_model.sv is a real-number model of the macro for Icarus. It holds the 256-bit array and has the
macro's pins, and it gives the read access from RWL at 50% to latched data, the BLB difference at sae and the hold
leakage against supply, temperature and trim code:

- the sense-enable delay is linear in the code, t_sae = t_sae0 + code * t_step;
- the read access is t_sae - t_rwl + max(t_lat, t_open + t_dout), the sense-enable less the decoder's RWL delay,
  plus the later of the capture's closing edge (lat falling, t_lat after sae) and dout, which follows lat's rise
  (t_open after sae) by t_dout;
- BLB of a column reading 1 falls at I / C_blb to a knee at 0.3 VDD and then on an RC tail, and a read of 1 is
  captured only when lat falls after BLB has passed the sense trip and the latch has settled;
- each quantity q is exp(q0 + q1 u + q2 dT + q3 u dT) with u = 1/V - 1/1.8 V and dT = T - 27 C.

Its parameters come from the model bench (scripts/model.py), which CI runs at every corner. It simulates the blocks
through signoff's netlist at the corner's process and at five points (1.8 V and 27 C, and 1.5 V and 1.95 V at -40 C
and 105 C): one sense_timing stepped through the codes, which drives a copy of the control's lat pulse gates
loaded like 16 columns, two extracted columns behind the row decoder, one column with a bisection of the earliest
capture, and the periphery and two columns idle for the leakage (at 27 C and 105 C
only, because at -40 C a short hold shows its settling rather than its leakage). It fits the
parameters, runs trim_search around the model at 1.8 V and 27 C, the march at the corner and a grid of 1.5 V,
1.8 V and 1.95 V by -40 C, 27 C and 105 C with the searched code, and then reads the whole transistor macro at the
corner with that code. access_error_pct, the model's read access against the transistors' in percent, is judged by
model_agreement at every corner, and the trim step rows are taken from the same sense_timing run. `make
model-sweep` sweeps the model from 1.5 V to 1.95 V and -40 C to 105 C at every corner into doc/model_sweep.rst and
doc/model_sweep.csv, whose plots are in the datasheet.

## Trim controller

tests/logic/trim_search_tb.sv puts rtl/trim_search.sv around the model. It moves the model's die_read_scale (the
read current of a weak or strong die) so that the first passing code is each of 0 to 7 or none, and checks that the
controller returns the first passing code plus one clamped at 7, raises fail only when no code passes, tries the
codes in order, and that its code reads the march back. tests/logic/trim_search_reset_tb.sv counts every unknown
output after reset. scripts/logic.py runs both in Icarus (`make logic`). scripts/flow.py takes trim_search through
the kit's stock OpenROAD flow on sky130hd (flow/) with the slow library ss_n40C_1v44, under the rail's 1.5 V, and
the fast library ff_n40C_1v95, a 5% derate and a 48 MHz clock (`make flow`), and prints the route violations and
the setup and hold slack at both corners.

## Layout

column/sram_column.tcl draws sram_column in Magic with explicit wires: the cell is drawn once and placed 16 times,
odd rows mirrored so that neighbours share their rails and well. Below the array the periphery is drawn as strips of
devices that share their source and drain contacts, in three rows. The devices on BL and BLB (the write driver's
pull-downs, cross-coupled PMOS and header, the precharge, the clamp and the sense inverter) sit at the array's end,
followed by the write driver's gating and then the capture latch with the output inverter. pre_b, blb_clr, lat and
wen cross the column on metal3, so that neighbouring columns share them by abutment. Every port is labelled on metal
in the top cell. `make layout` builds build/gds/sram_column.gds, and `make plot` draws doc/sram_column.png from it
with KLayout (doc/sram_column_plot.py), turned on its side with the array on the left.

![sram_column, drawn](doc/sram_column.png)

The cell pitch is 7.30 um across the column by 5.10 um along it (37.2 um2 a bit). The column is 7.30 um by 97.37 um
over its bounding box (`make layout` at commit fc041e6), of which the 16 cells take 81.6 um and the periphery
15.6 um. `signoff run signoff/sram_column.toml` checks the column alone: the kit's DRC in KLayout and Magic, LVS against
column/sram_column.sp, one row on the extracted column (RWL of row 15 to BLB at the sense trip,
benches/column_read.sp) at the five corners, and a planted layout fault. The same bench prints BLB's capacitance
(blb_cap_ff), the charge that a source puts into BLB from 0 V to VDD with the precharge and clamp off, over VDD, which
is the charge that the precharge puts in. In the macro's configuration, benches/sense_trip.sp sweeps BLB of one extracted column
with the precharge, clamp, capture and wordlines idle and prints the BLB level at which the sense output crosses half
of VDD (row sense_trip, at most 0.65 VDD at every corner).

## Results

Every figure below comes from the CI run of commit 6242071 on a clean clone (`.ci/run`, 2026-12-27, 8 cores), which
prints every row at every corner. In every whole-macro bench the column is the netlist extracted from its layout
(Magic, wiring capacitance) and the row decoder, sense timing and control are their schematics; signoff's table calls
such a mixed run "on the schematic". The cell-level rows (write margin, hold) run on the cell and decoder schematics,
and the model rows on the real-number model. The corners are tt (1.8 V, 27 C), ss_cold, fs_cold and sf_cold (1.5 V,
-40 C) and ff_hot (1.95 V, 105 C). The trim search returned code 1 at every corner, on the transistors and on the
model. doc/datasheet_results.rst holds every row at every corner, generated from the same run's values.csv by
scripts/datasheet_tables.py.

| Figure | Specification | tt | ss_cold | fs_cold | sf_cold | ff_hot |
|---|---|---|---|---|---|---|
| March bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, RWL at 50% to latched data (ns) | at most 4.5 | 1.522 | 3.130 | 2.308 | 2.359 | 1.220 |
| BLB difference at sae (VDD) | at least 0.3 | 0.870 | 0.953 | 0.854 | 0.964 | 0.787 |
| Model against transistors, read access (%) | at most 15 | 0.598 | 0.970 | 0.474 | 1.018 | 2.195 |
| Model's worst read access over 1.5 V to 1.95 V, -40 C to 105 C (ns, project row) | at most 4.5 | 2.265 | 3.160 | 2.399 | 2.383 | 1.772 |
| Model's worst BLB difference over the same grid (VDD, project row) | at least 0.3 | 0.826 | 0.855 | 0.786 | 0.866 | 0.677 |
| Falling clk pin to latched data (ns, reported) | | 3.033 | 6.612 | 4.572 | 5.336 | 2.524 |
| dout bits moving in a repeated read (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Write time, WWL at 50% to Q at 90% (ns) | at most 1.5 | 0.511 | 1.247 | 0.786 | 1.182 | 0.442 |
| First passing code of the search (project row) | 1 to 5 | 0 (open) | 0 (open) | 0 (open) | 0 (open) | 0 (open) |
| Power-up with a read access stuck on, bit errors (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| Sense trip, BLB level at half-VDD output (VDD, project row) | at most 0.65 | 0.523 | 0.533 | 0.608 | 0.480 | 0.534 |

The model's grid rows come from a 3 by 3 grid of 1.5 V, 1.8 V and 1.95 V and -40 C, 27 C and 105 C with the
searched code. `make model-sweep` on a 50 mV and 5 C grid gave the same worst figures (doc/model_sweep.rst,
parameter files of the model bench runs of commit 7958cbe, whose circuits are those of 6242071).

| Figure | Specification | Result | Where |
|---|---|---|---|
| Read access with mismatch, 10 samples | at most 4.5 ns | 3.320 ns at worst | ss_cold |
| BLB difference at sae with mismatch, 10 samples | at least 0.3 VDD | 0.734 VDD at worst | ss_cold |
| Write margin, mean less 3 sigma of 40 samples | at least 300 mV | 663.9 mV | ss_cold (cell schematic) |
| Hold leakage, 70% of cells storing 0 | at most 20 nA a bit (stretch 5 nA) | 4.861 nA a bit (stretch met) | ff_hot |
| Hold errors after 20 us with the clock stopped (project rows) | 0 | 0 bits at ff_hot, 0 bits at fs, 1.95 V, 105 C | ff_hot; fs_cold moved to 1.95 V, 105 C |
| Q of a stored 0 in a settled hold (project row) | at most 100 mV | 11.66 mV at worst | fs, 1.95 V, 105 C; every process at 1.5 V and 1.95 V, -40, 27 and 105 C |
| QB of a stored 1 in a settled hold (project row) | at most 100 mV | 8.11 mV at worst | fs, 1.95 V, 27 C; the same points |
| The same with mismatch, 40 samples at each end | at most 100 mV | Q 30.06 mV, QB 85.25 mV at worst | fs_cold moved to 1.95 V, at -40 C and 105 C |
| Read energy, the worse of 0x5555 after 0xAAAA and 0xFFFF after 0xFFFF, each dout driving one sky130_fd_sc_hd__buf_1 input and no wire | at most 6 pJ | 5.829 pJ | tt |
| Read errors of the energy bench (project row) | 0 | 0 bits | tt |
| Trim step, smallest and largest (project rows) | 0.08 ns to 0.16 ns | 0.1137 ns to 0.1200 ns | tt (sense timing block run of the model bench) |
| Retention at 1.2 V (stretch) | 0 bit errors | 0 bits at 0 C and at 70 C | ss_cold moved to 0 C and 70 C |
| Trim controller's bench on the model, failed checks | 0 | 0 | RTL and model |
| Trim controller's reset test, unknown outputs | 0 | 0 | RTL |
| Trim controller's flow: route violations | 0 | 0 | sky130hd, stock flow |
| Trim controller's flow: setup and hold slack, slow | at least 0 ns | 1.808 ns and 1.084 ns | ss_n40C_1v44, 48 MHz, 5% derate |
| Trim controller's flow: setup and hold slack, fast | at least 0 ns | 8.791 ns and 0.214 ns | ff_n40C_1v95 |
| Column area, bounding box (reported) | | 710.8 um2 | drawn column |
| RWL of row 15 to BLB at 0.5 VDD, column alone (project row) | at most 2.4 ns | 0.364 ns to 0.701 ns (fs_cold) | extracted column, five corners |

The write margin row is mean less three sigma of the 40 samples. The README of the previous cut gave 757 mV there,
which is the nominal run's figure that signoff also prints, not the statistic.

In that run four of the five planted faults were caught: the broken BLB strap of the layout by LVS, the trim step
starved too long by trim_step_max (on the model bench's sense timing run, whose steps set the model's t_step), the
precharge gate without its inversion by the energy bench's read errors, and the search's clamp at 7 dropped by the
controller's bench. The starving device drawn at minimum length was not caught: it shortened the steps at tt to
0.0877 ns to 0.0971 ns, still above the 0.08 ns of trim_step_min, so it stands in signoff/pending as a miss.

The rows marked open are not met, and they are listed with their reasons in signoff/pending, which CI prints with
the parts that are not built yet. The energy bench also prints each block's share of the worse read, which gate
nothing. It splits the supplies in copies of the top level and the control that it writes in its run folder. The
table gives the shares of the toggling read at tt before and after the column's periphery was redrawn around the
capture with one clock (`signoff sim signoff/sram16x16.toml energy --corner tt -j 1 --samples 0`, extracted column,
the other blocks as schematics, on commits 9db53f1 and 1e961ca). The design notes give each change and the runs
between them.

| Share of a read at tt | Figure | Before (pJ) | After (pJ) |
|---|---|---|---|
| 16 columns | columns_pj | 6.422 | 2.969 |
| capture clock lat and its driver | capture_clock_pj | 1.046 | 0.367 |
| precharge driver (pre_b) | precharge_driver_pj | 0.281 | 0.176 |
| clamp driver (blb_clr) | clamp_driver_pj | 0.360 | 0.253 |
| clock, input flops and the rest of the control | control_rest_pj | 0.508 | 0.497 |
| replica and sense timing | timing_pj | 1.196 | 0.829 |
| decoder, RWL and dummy row | decoder_pj | 0.744 | 0.738 |
| read energy | read_pj | 10.556 | 5.829 |

The clean-clone CI run of this cut took 48 minutes (see Run time), within the 60 minutes that the project allows.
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

`make march CORNER=ss_cold` runs the march at another corner, and `make logic` and `make flow` run the trim
controller's benches. `signoff sim signoff/sram16x16.toml BENCH --corner CORNER` runs one bench at one corner, and
it also runs the mismatch samples of every row that has them at the default job count, so add `-j 1 --samples 0`
while you work on a bench that has such rows (read, hold, write margin), or the samples of the read bench, whole
macros of about 2.9 GB each, can exhaust the machine's memory. `make model-sweep` writes the model sweep from the
model bench's runs. `make results VALUES=... RUN="..."` writes the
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

The CI run of commit 6242071 on a clean clone took 2867 s, about 48 minutes, on 8 cores with 7 jobs: 2849 s for
the macro's sign-off, of which 2600 s for its specification rows and 248 s for its four planted circuit and logic
faults, which run after them, and 8 s for the drawn column. It ended in SIGNOFF FAIL for the macro, because the
planted fault of the trim's starving device at minimum length was not caught and was not yet on the pending list,
and SIGNOFF PASS for the column; its only failing row, first_code, is pending. The clean-clone CI run of commit
bf3a817, with that fault on the pending list and the same circuits, took 2931 s, about 49 minutes, and ended in
SIGNOFF OPEN for the macro and SIGNOFF PASS for the column, with exit 0. The table gives each bench's
simulation time in that run, summed from the ngspice times in its runs' logs (for the flow, from its files), each
run on one core beside six others.

| Bench | Runs | Core-minutes | Longest run (minutes) |
|---|---|---|---|
| march (search, then 64 cycles) | 5 | 105.3 | 23.3 |
| read (search, then three reads), with 10 mismatch samples | 15 | 96.4 | 6.6 |
| model (block runs, fit, model in Icarus, one transistor read) | 5 | 17.9 | 3.8 |
| leakage | 2 | 14.5 | 7.3 |
| retention | 2 | 14.4 | 7.3 |
| powerup | 5 | 13.9 | 3.6 |
| write | 5 | 11.2 | 3.4 |
| hold (cells and decoder) | 110 | 10.2 | 0.7 |
| energy | 1 | 4.2 | 4.2 |
| flow (stock OpenROAD flow, two threads) | 1 | 1.1 | 1.1 |
| sense trip | 5 | 0.9 | 0.2 |
| write margin (cell) | 40 | 0.3 | 0.0 |
| logic (Icarus) | 1 | 0.0 | 0.0 |

The clean-clone CI runs of the previous cut took 72 minutes (commit 2d66f37) and 80 minutes (commit 2e6f9fa), with
40 devices in each column's periphery against 30 now. The design notes record the integration
settings that were tried earlier to shorten the runs and why none is used. `.ci/run` gives each job 3 GB and starts
at most 7, because seven whole-macro simulations at once peaked at 20.8 GB of 23 in the run of commit 2e6f9fa.

## Files

| Path | Contents |
|---|---|
| cell/sram7t_cell.sp | the 7T cell, the replica cell and the dummy cell |
| column/sram_column.tcl | the Magic layout of the column, built by `make layout` |
| column/ | write driver, BLB precharge and sense, and the column of 16 cells |
| decoder/row_decoder.sp | 4:16 decoder, RWL and WWL drivers, dummy row |
| timing/sense_timing.sp | replica row and bitline, detector, trim line and tap select |
| control/sram_control.sp | input flops, read phases, write window, write-data latches |
| control/kit_cells.sp | the kit's standard cells of the control with junction areas, generated by scripts/gen_kit_cells.py |
| macro/sram16x16.sp | top level, generated by scripts/gen_macro.py |
| rtl/trim_search.sv | the production trim search |
| model/ | the real-number model of the macro and the testbench that runs its search, march and sweep |
| tests/logic/ | the Icarus testbenches of trim_search, run by scripts/logic.py |
| flow/ | the stock OpenROAD flow's configuration, constraints and corner report for trim_search, run by scripts/flow.py |
| benches/ | deck benches; most are generated by scripts/gen_benches.py |
| benches/bench_cells.sp | the kit cells that drive and load a bench, renamed, with junction areas, generated by scripts/gen_kit_cells.py |
| scripts/ | the march, read, energy, model, logic and flow benches, the model sweep, and the code that computes their figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/datasheet.rst | the datasheet, with its results tables generated by scripts/datasheet_tables.py and its plots drawn by doc/plots.py |
| doc/ | the design review, the design notes, the crossings of the ranges, the model sweep and the plots |

## License

easel-store is licensed under the Apache License, Version 2.0 (LICENSE). The files of the SKY130 kit that it uses carry the same license.
