sram16x16 datasheet
===================

sram16x16 is a 256-bit single-port SRAM hard macro for the SKY130 process (sky130A), organized as 16 words of 16
bits. It is meant for the packet-header and configuration store of a sub-GHz radio SoC and runs from an unregulated
rail. Each bit is the dual-threshold 7T cell of Ansari et al. ("A near-threshold 7T SRAM cell with high write and
read margins and low write time for sub-20 nm FinFET technologies", Section 3), which writes through both bitlines
and reads single-ended on BLB. A read is self-timed by a replica bitline, and the delay to the sense-enable has a
3-bit trim that you search once on each part and then hold.

This datasheet describes the third cut of the macro on transistors, which is not signed off. Each figure names the
run that made it and whether it comes from the model, the schematic or the extracted column. In every whole-macro
run the column (16 cells, write driver, precharge, sense and output capture) is the netlist extracted from its
layout, and the row decoder, sense timing and control are their schematics. Where a figure is not available yet,
this datasheet says so.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - The rising edge captures cs, we, addr and din. The falling edge starts the access.
   * - cs
     - input
     - Access enable, active high. A cycle with cs low moves no bitline.
   * - we
     - input
     - 1 writes din, 0 reads.
   * - addr[3:0]
     - input
     - Word address (a3 to a0 in the netlist).
   * - din[15:0]
     - input
     - Write data.
   * - dout[15:0]
     - output
     - Read data. dout changes only when the new word is captured at the sense-enable and then holds it through
       writes and idle cycles until the next read.
   * - trim[2:0]
     - input
     - Sense-enable delay code, 0 the shortest. It must be held static.
   * - vdd, vss
     - supply
     - 1.5 V to 1.95 V.

The macro has no reset pin, because a high clock ends any access.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (vdd)
     - 1.5 V to 1.95 V
   * - Junction temperature
     - -40 C to 105 C
   * - Trim search
     - 1.8 V and 27 C, once on each part

The macro is simulated at five corners: tt (1.8 V, 27 C), ss_cold, fs_cold and sf_cold (1.5 V, -40 C) and ff_hot
(1.95 V, 105 C). In this kit fs has slow NMOS and fast PMOS, and sf the reverse. The shortest bench of each block
has also been run once at the other crossings of the supply and temperature ranges (the project's page "Crossings
of the ranges").

Operation
---------

In a read cycle every BLB is precharged to VDD while clk is high. When clk falls, the selected read wordline (RWL)
and the replica row rise together. The replica bitline, delayed by the trim code, raises the sense-enable (sae),
which ends the wordline and opens each column's output latch for a short pulse. The latch passes the sensed bit to
dout while it is open and holds it from the pulse's end until the next read. The bitlines are then clamped low
again. A read of the word already on dout leaves dout still.

A write is a self-timed window that opens when clk falls. The write data pass through latches that are closed for
the whole window, the drivers set BL and BLB, and the wordlines rise after them. Outside a precharge and a write
window both bitlines of every column are held low, so you can stop the clock low for any time.

The diagram below shows a read. The write cycle has the same clock, and its window opens at the falling edge.

.. code-block:: text

                        high phase                 low phase
                    <- at most 20 ns ->|<------------------------------>|
                     __________________                                  ____
      clk     ______|                  |________________________________|
                    ^                  ^
                    cs, we, addr and   access starts
                    din are captured
                     __________________
      BLB     ______|    precharged    |\___________________________________
                                         a column reading 1 falls, and every
                                         BLB is clamped low after the access
                                          _______
      RWL     ___________________________|       |__________________________
                                                 _
      sae     __________________________________| |_________________________

      dout    ===== last word read ==================X===== new word =========
                                       |<----------->|
                                          clk_to_dout

Clock phases
------------

Hold clk high for at most 20 ns in a read cycle, because the precharged BLB works against the leakage that holds
the unselected cells. The march holds exactly that limit in each of its reads. The low phase must last until the
access is over, which the return of the BLB clamp marks: a rising clock ends any access that is still running, and
the clamp returns only after the output capture has taken the word (a read) or the write window has closed and the
dummy wordline has fallen (a write). The read and write benches measure that time from the falling clk pin at every
corner (rows read_cycle and write_cycle, reported, extracted column).

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Phase
     - Limit
     - Figure and run
   * - High, read
     - at most 20 ns
     - The march read every word with a 20 ns high phase, and the read and power-up benches with 5 ns, at all
       five corners (CI run of commit 6242071 on a clean clone, extracted column). A minimum high phase was not measured.
   * - High, write
     - not set
     - Every bench writes with a 5 ns high phase. A minimum was not measured.
   * - Low, read
     - at least read_cycle
     - 3.944 ns at tt, 8.666 ns at ss_cold, 3.197 ns at ff_hot, 5.752 ns at fs_cold and 7.339 ns at sf_cold (read bench, CI run of commit 6242071 on a clean clone, extracted column).
   * - Low, write
     - at least write_cycle
     - 5.698 ns at tt, 4.471 ns at ff_hot and 8.150 ns at fs_cold (write bench, CI run of commit 6242071 on a clean clone, extracted column). At ss_cold (11.97 ns) and sf_cold (10.60 ns) the bench's next rising clock, 10 ns after the fall, ended the write window before it closed by itself, so these two figures show the bench's low phase, not the window. The cell had been written by then (write time 1.247 ns and 1.182 ns from WWL), and the march wrote and read back every word at both corners.

Every bench at the five corners holds clk low for 10 ns in each read and write, and with it the march wrote and read
back every word at each corner (CI run of commit 6242071 on a clean clone, extracted column). The trim search ran with a 5 ns low phase at 1.8 V and
27 C. Keep the low phase at or above the longest of these figures with margin, for example 10 ns as in the benches.

In every bench the inputs change 1 ns after the previous falling clock edge and then hold until 1 ns after the
falling edge of their own cycle, with 0.1 ns edges. Setup and hold times were not measured.

Clock to output
---------------

dout is valid clk_to_dout after the falling clk pin (row clk_to_dout, reported). The read access (row
read_access) is the part of it from RWL at 50%, which the trim sets. 

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_cold
   * - clk falling at 50% to latched data (clk_to_dout)
     - 3.033 ns
     - 6.612 ns
     - 2.524 ns
     - 4.572 ns
     - 5.336 ns
   * - RWL rising at 50% to latched data (read_access)
     - 1.522 ns
     - 3.130 ns
     - 1.220 ns
     - 2.308 ns
     - 2.359 ns

These figures come from the read bench in the CI run of commit 6242071 on a clean clone (extracted column, the other blocks as schematics), with the
trim code 1 that the search returned at every corner. At tt the falling clk pin leads RWL by 1.510 ns.

The read bench reads word 15 after word 14, which holds the inverse word, so that every dout bit toggles, and
clk_to_dout_ns is measured on that read. The bench drives each input pin through a kit buffer
(sky130_fd_sc_hd__buf_2) supplied at VDD, which is fed by a piecewise-linear source with 0.1 ns edges. The clock is
taken at the macro's clk pin, the buffer's output, and not at the source. Each dout bit drives the input of a kit
buffer (sky130_fd_sc_hd__buf_1). The dout edges are the same edges that the read access uses, each taken after the
latch has opened, and the figure is the later of the slowest of the 16 and the latch's closing edge, less the clock
edge.

Holding data
------------

Both pull-ups of the cell are the kit's thick-oxide PMOS (pfet_g5v0d10v5, W = 0.84 um, L = 0.8 um), whose
gate-induced drain leakage is far below that of a thin-oxide device. A stored 0 holds Q low through the wide access
device into BL, and a stored 1 holds QB low through the two access devices into BLB, with both bitlines held low.
The hold needs no bias network, and it holds at every process, at both ends of the supply range and at -40 C, 27 C
and 105 C. The figures below come from the CI run of commit 6242071 on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 25 20

   * - Figure
     - Limit
     - Result
     - Source
   * - Q of a stored 0 in a settled hold, worst point
     - at most 100 mV
     - 11.7 mV (fs, 1.95 V, 105 C)
     - schematic of cell and decoder
   * - QB of a stored 1 in a settled hold, worst point
     - at most 100 mV
     - 8.1 mV (fs, 1.95 V, 27 C)
     - schematic of cell and decoder
   * - The same with mismatch, 40 samples at fs, 1.95 V, -40 C and 105 C
     - at most 100 mV
     - Q 30.1 mV, QB 85.2 mV
     - schematic of cell and decoder
   * - Bit errors after 20 us with the clock stopped low
     - 0
     - 0 at ff_hot, 0 at fs, 1.95 V, 105 C
     - extracted column
   * - Hold leakage at ff_hot, 70% of cells storing 0
     - at most 20 nA a bit
     - 4.861 nA a bit (the stretch goal of 5 nA is met)
     - extracted column
   * - Bit errors with the supply at 1.2 V, ss, 0 C and 70 C (stretch)
     - 0
     - 0
     - extracted column

No wake time is needed after power-up. The power-up bench starts the supply at 60% of VDD with a read access stuck
on and the replica bitline low, ramps it to VDD in 8 ns, and clocks the macro from 10 ns. The macro ends the stray
access by itself, takes a write at the first clock, and reads the four words that it wrote back (0 bit errors at
all five corners, CI run of commit 6242071 on a clean clone, extracted column). Note that the bench does not start
the supply from 0 V.

Trim procedure
--------------

The replica bitline tracks a real column over process, supply and temperature, and the trim code adds a delay to
the sense-enable in equal steps, from code 0 (the shortest) to code 7. You search the code once on each part at
1.8 V and 27 C and then hold it on trim[2:0] over the whole supply and temperature range. rtl/trim_search.sv is the
production search.

1. Hold rst_n low, then release it and raise start. Clock trim_search on the inverse of the macro's clk, so that
   its outputs change at the falling edge of clk and are steady at the next rising edge. In the read and march
   benches the search runs with a 10 ns clock period and a 5 ns high phase. Clock it at 48 MHz or less, the clock
   at which its layout is signed off (see below). A search runs once for each rise of start, so lower start after
   done before you start another.
2. The search writes 0x5555 to the 15 words other than word 15, the word farthest from the sense.
3. For each code from 0 upward it writes 0xAAAA to word 15 and reads it, then writes 0x5555 to word 15 and reads it.
   A code passes only when both words read back, so every column reads both a 1 and a 0.
4. The result on code[2:0] is the first passing code plus one step of guard, clamped at 7, and done is raised.
   trim[2:0] of the search carries the code under test while it runs and the result once done is raised, so it can
   drive the macro's trim pins directly.

When no code passes, fail is raised and the search ends with done. code[2:0] and trim[2:0] are then 7 after a
search started from reset, but a search started again without a reset keeps the previous search's result there, so
judge every search by fail, not by its code, and treat the part as failed when fail is raised.

trim_search keeps its result in its flops only until rst_n falls or the supply is lost. If you search at
production test, store the code and drive it on trim[2:0] from power-up on, at every supply and temperature of the
range. Note that trim[2:0] of the search returns to code 0 whenever rst_n is low.

The starved delay line scales with gate delay, so the step in nanoseconds grows where the gates are slow. The steps
below come from the model bench's run of sense_timing stepped through the codes (schematic of sense_timing).

.. list-table::
   :header-rows: 1

   * - Condition
     - Step
     - Run
   * - tt, 1.8 V, 27 C (the specification's 0.08 ns to 0.16 ns)
     - 0.1137 ns to 0.1200 ns, smallest and largest of the seven
     - CI run of commit 6242071 on a clean clone
   * - ss, 1.5 V, 105 C
     - 0.2406 ns, the mean of the seven (codes 0 and 7 only were run)
     - CI run of commit 6242071 on a clean clone
   * - ss, 1.5 V, -40 C (ss_cold)
     - 0.2418 ns to 0.2459 ns, smallest and largest of the seven
     - CI run of commit 6242071 on a clean clone

With the code searched at each process, every read row of the five corners is met (CI run of commit 6242071 on a clean clone, extracted column). In
this cut the search passes at code 0 at every process and returns code 1, so the project row that asks code 0 to
fail and the first passing code to lie between 1 and 5 is not met (see Open items).

Trim controller
~~~~~~~~~~~~~~~

trim_search is checked in Icarus on the real-number model by a self-checking testbench. It sets the model's die
read current so that the first passing code is each of 0 to 7 or none, and checks the returned code, the fail
flag, the order of the codes tried and a march at the returned code (row logic_bench, 0 failed
checks). A reset test counts every unknown output after reset (row logic_reset, 0 unknown outputs).
The kit's stock OpenROAD flow takes it to a routed layout on sky130hd, timed at the slow library ss_n40C_1v44,
under the rail's 1.5 V, and the fast library ff_n40C_1v95, with a 5% derate and a 20.8 ns (48 MHz) clock. Each
input is given half a period and each output half a period, and dout two cycles, because the search reads dout a
cycle after the read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 1.808 ns
     - 8.791 ns
   * - Hold slack
     - 1.084 ns
     - 0.2141 ns
   * - Route violations
     - 0
     -

These figures come from the CI run of commit 6242071 on a clean clone (RTL through the stock flow).

Results
-------

Read energy is given with each dout driving one sky130_fd_sc_hd__buf_1 input and no wire. Wire on dout is charged
from the macro's supply and adds to it.

.. include:: datasheet_results.rst

Model curves
------------

The real-number model (model/sram16x16_model.sv) gives read access, BLB difference and hold leakage against supply,
temperature and code. Its parameters are fitted at each corner to block runs of the transistors at five points of
supply and temperature, and at every corner its read access is compared with a read of the whole transistor macro
at the corner with the code that the search around the model returned (row model_agreement, at most 15%, see
Results). The plots below are drawn by ``make plots`` from the model sweep (doc/model_sweep.csv, written by ``make
model-sweep`` from the parameter files of the model bench's runs at commit 7958cbe), and each plot's title names
that run. Below 27 C the model's leakage is extrapolated from block runs at 27 C and 105 C, because a short hold at
-40 C shows the settling of the cells rather than their leakage, so the leakage curves under 27 C are estimates.

.. figure:: plot_access_vs_supply.png

   Read access from RWL to dout against supply at each corner's own temperature, with the searched code (model).

.. figure:: plot_blb_vs_code.png

   BLB difference at sae against the trim code at each corner's own supply and temperature (model).

.. figure:: plot_leakage_vs_temp.png

   Hold leakage against temperature at each corner's own supply, with the searched code (model).

Layout
------

Only the column is drawn. It is placed 16 times across the macro, and the top level is generated from a script and
has no layout yet, so no area of the macro is given. The cell pitch is 7.30 um across the column by 5.10 um along
it (37.2 um2 a bit). The column is 7.30 um by 97.37 um over its bounding box (710.8 um2), of which the 16 cells
take 81.6 um and the periphery 15.6 um. It passes the kit's DRC and LVS (``signoff run signoff/sram_column.toml``,
commit 1e961ca).

.. figure:: sram_column.png

   sram_column as drawn in Magic, turned on its side with the array on the left (drawn from build/gds/sram_column.gds
   by ``make plot``).

Open items
----------

The following rows are not met or not built in this cut. They are listed in signoff/pending, and no release is cut
while one stands.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - First passing code of the search
     - Code 0 passes at 1.8 V and 27 C at every process, so the search returns code 1. The output latches stay
       open for a pulse after sae, which leaves them time to take the word even at code 0.
   * - Write timing chain
     - The delay cells of the write window have slow internal edges at -40 C. At ss_cold and sf_cold the window
       outlasts the 10 ns low phase of the benches, whose rising clock then ends it. A chain with sharper edges is
       due in the next revision of the control.
   * - Setup and hold times, minimum phases
     - Not measured. Every bench changes the inputs 1 ns after the falling clock, with 0.1 ns edges, and holds
       clk low for 10 ns.
