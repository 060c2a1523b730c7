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
schematics, and the top level is generated from a script. The cell holds its data at every process, supply and
temperature of the range through thick-oxide pull-ups.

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
sae, the master closes, the slave passes the new word to dout, and the wordline ends. The bitlines are clamped low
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

The cell pitch is 7.30 um across the column by 5.10 um along it (37.2 um2 a bit). The column is 7.30 um by
141.37 um, of which the 16 cells take 81.6 um and the periphery the rest. `signoff run signoff/sram_column.toml`
checks the column alone: the kit's DRC in KLayout and Magic, LVS against column/sram_column.sp, one row on the
extracted column (RWL of row 15 to BLB at the sense trip, benches/column_read.sp) at the five corners, and a
planted layout fault.

## Results

Every figure comes from the schematic, with the kit's corner models and estimated wire loads, in the CI run of this
release on a clean clone (`.ci/run`, commit 74c73d1, 2026-12-25), which prints every row at every corner. The
corners are tt (1.8 V, 27 C), ss_cold, fs_cold and sf_cold (1.5 V, -40 C) and ff_hot (1.95 V, 105 C). The trim
search returned code 1 at every corner.

| Figure | Specification | tt | ss_cold | fs_cold | sf_cold | ff_hot |
|---|---|---|---|---|---|---|
| March bit errors (function_tt at tt) | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, RWL at 50% to latched data (ns) | at most 4.5 | 0.714 | 1.50 | 1.12 | 0.981 | 0.517 |
| BLB difference at sae (VDD) | at least 0.3 | 0.972 | 1.009 | 0.984 | 1.011 | 0.900 |
| Write time, WWL at 50% to Q at 90% (ns) | at most 1.5 | 0.286 | 0.752 | 0.487 | 0.645 | 0.247 |
| First passing code of the search (project row) | 1 to 5 | 0 (open) | 0 (open) | 0 (open) | 0 (open) | 0 (open) |
| Power-up with a read access stuck on, bit errors (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| End of the stray access after the start of the ramp (ns) | | 1.25 | 4.74 | 2.69 | 5.37 | 0.569 |

| Figure | Specification | Result | Corner |
|---|---|---|---|
| Read access with mismatch, 10 samples | at most 4.5 ns | 1.38 ns to 1.61 ns | ss_cold |
| BLB difference at sae with mismatch, 10 samples | at least 0.3 VDD | 0.972 VDD to 1.010 VDD | ss_cold |
| Write margin, mean less 3 sigma of 40 samples | at least 300 mV | 664 mV | ss_cold |
| Hold leakage, 70% of cells storing 0 | at most 20 nA a bit (stretch 5 nA) | 5.53 nA a bit | ff_hot |
| Hold errors after 20 us with the clock stopped (project row) | 0 | 0 bits | ff_hot |
| Hold errors at fs, 1.95 V, 105 C (project row) | 0 | 0 bits | fs_cold moved to 1.95 V, 105 C |
| Read energy of one word after its inverse | at most 6 pJ | 4.19 pJ | tt |
| Trim step, smallest and largest (project rows) | 0.08 ns to 0.16 ns | 0.109 ns to 0.119 ns | tt |
| Retention at 1.2 V (stretch) | 0 bit errors | 0 bits at 0 C and at 70 C | ss_cold moved to 0 C and 70 C |

A BLB difference above 1 VDD is what the bench measured. In the read at sf_cold (1.5 V) the floating BLB of a
column reading 0 stood at 1.522 V at sae, most likely lifted by the rising RWL through the gate overlap of M2 once
the precharge was off, while BLB of a column reading 1 was down at 6 mV.

The rows that are not met yet, and the parts that are not built yet, are listed with their reasons in
signoff/pending, which CI prints.

## Running it

You need these tools on the machine, where CI finds them too: `signoff`, ngspice 45 with d_cosim, Icarus Verilog
13, Magic, Python 3 with pip, GNU make and the sky130A kit under $PDK_ROOT (`make plot` also needs KLayout's Python
module). `signoff` is the project's sign-off command.
Only its last line SIGNOFF PASS means signed off. A run that ends in SIGNOFF OPEN still has items on the pending
list.

Two commands do all the set-up on a fresh machine:

```
make march    # builds the search, then runs the march at tt and prints its bit errors
make test     # builds everything and runs the tests that CI runs
```

`make march CORNER=ss_cold` runs the march at another corner. `make signoff` runs the whole sign-off of the macro,
`make crossings` runs the shortest bench of each block at the crossings of the ranges into doc/crossings.rst, and
`.ci/run` is what CI runs: it installs what it uses, runs `make test`, sets the job count from the cores and the
memory (3 GB a job, at most 7), runs `signoff run` on each configuration in signoff/ (the macro and the drawn column)
and prints signoff/pending.

### Run time

The benches that are judged on logic levels integrate with Gear at steps of up to 1 ns (10 ns in the 20 us holds of
the leakage and retention benches), and the benches that time an edge use the trapezoidal rule at 20 ps to 50 ps.
The read bench starts its transient from the idle operating point with the array preloaded, because a DC solution
that holds 512 cell nodes by .ic took up to 14 minutes at sf_cold.

One march at ss_cold took 41 minutes on one core: 6.5 minutes for the search and 34.5 minutes for the march
(`signoff sim signoff/sram16x16.toml march --corner ss_cold -j 1`, with other runs sharing the machine). The
marches at the other corners took 31 to 44 minutes in the same way, and they set the length of the specification rows.

The CI run of this release on a clean clone with 8 cores took 79 minutes (4724 s): 54 minutes for the
specification rows and 25 minutes for the two planted faults, whose reruns of the write and read benches come after
them. That is over the 60 minutes that CI may take, and the overrun is listed in signoff/pending.

## Files

| Path | Contents |
|---|---|
| cell/sram7t_cell.sp | the 7T cell, the replica cell and the dummy cell |
| column/ | write driver, BLB precharge and sense, and the column of 16 cells |
| decoder/row_decoder.sp | 4:16 decoder, RWL and WWL drivers, dummy row |
| timing/sense_timing.sp | replica row and bitline, detector, trim line and tap select |
| control/sram_control.sp | input flops, read phases, write window, write-data latches |
| macro/sram16x16.sp | top level, generated by scripts/gen_macro.py |
| rtl/trim_search.sv | the production trim search |
| benches/ | deck benches; most are generated by scripts/gen_benches.py |
| scripts/ | the march and read benches and the code that computes their figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
