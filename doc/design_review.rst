Design review
=============

The plan of sram16x16 was reviewed before design work started, by reading the requirements and the plan and working
concrete cases through them, and nothing was simulated in that review (R1 to R15). The first cut was reviewed again
against its CI runs (R16 to R21), and the plan's first answer to R16, a hold bias on the WWL rest level, was
reviewed by hand and with two cell decks of a few seconds (R22 to R26). The drawn column and its CI runs were read
again (R27 to R30), and then the plan that answers R27 for the read energy (R31 to R35). Each finding below changed
the plan, and no limit of the specification was eased. The last column names the bench or project row that now
covers the case. A row marked pending in ``signoff/pending`` is not met yet, and this table does not claim that it
is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sense-enable closed the output latch and released the BLB clamp at once. The clamp (0.42/0.15 NMOS)
       emptied a column reading 0 within about 0.12 ns while the latch was still open, so every 0 read as 1.
     - high
     - The latch is transparent from the RWL rise until sae and then holds until the next read. dout holds
       through writes and idle cycles.
     - march (reads of 0 after reads of 1), read bench (every dout bit toggles)
   * - R2
     - In back-to-back writes of opposite data, the din flops changed 0.27 to 0.30 ns after the clock and moved
       BL and BLB while the previous WWL was still high, so the old word was overwritten.
     - high
     - A write is a self-timed window from the falling clock edge. Data reach the drivers through latches that
       are closed for the window, and the drivers release only after the dummy wordline has fallen at its far end.
     - march, write bench
   * - R3
     - The clamp did not wait for RWL to fall. A cell reading 0 saw BLB pulled low through M2 (about 0.21 mA)
       against M3 (about 0.08 mA) and flipped after its value was latched. One read of each word hid it.
     - medium
     - blb_clr waits for the dummy wordline's far end to fall, and the march reads every word twice in each
       polarity.
     - march
   * - R4
     - With the clock stopped low after a write, BL stayed at VDD. Q of an unselected cell storing 0 has no
       pull-down, and the leakage of M5 charged it within microseconds. After a write of 0, nothing returned BLB
       low until the next read.
     - high
     - Bitlines are driven only inside the write window and precharged only in a read's high phase, and are held
       low at every other time. A read holds clk high for at most 20 ns.
     - leakage bench, 20 us with the clock stopped low, then every word read back (hold_errors)
   * - R5
     - At fs, 1.95 V and 105 C a stored 0 drifted to 1 in hold, because a minimum-length M5 out-leaked M4 about
       two to one.
     - high
     - At fs, 1.95 V and 105 C the off current of M4 is at least ten times that of M5, and that of M7 and M2
       together ten times that of M3. M3 and M5 are long-channel HVT devices.
     - project row hold_errors_fs_hot (leakage bench at fs, 1.95 V, 105 C)
   * - R6
     - The sense trip follows VDD less the PMOS threshold, about 0.59 VDD at the search condition and 0.45 VDD at
       ss, 1.5 V, -40 C. A replica falling k times faster than a column absorbed only 1/k of that shift, so the
       held code missed at ss_cold and sf_cold.
     - high
     - The replica bitline is loaded like k columns, so it falls at a real column's rate, and its detector is a
       copy of the sense inverter with its load. The sense trip stays between 0.5 and 0.6 VDD at every corner.
     - read and march at every corner, read mismatch rows at ss_cold
   * - R7
     - Binary-weighted starving footers made the delay go as one over the current, so the steps grew with the
       code and the guard step shrank to about half its plan at a first pass of 1 or 2.
     - medium
     - Eight equal steps of 0.08 ns to 0.16 ns at tt, from a tap select over equal current-starved cells.
     - trim bench, project rows trim_step_min and trim_step_max
   * - R8
     - The search could run on the bench side, measuring dout at sae, so the controller's RTL never met the
       transistor macro and a dout that reverts after sae would pass.
     - medium
     - The march and read benches run the controller's RTL in ngspice's d_cosim, driving the macro through kit
       buffers and sampling dout on its own clock edge.
     - march and read benches
   * - R9
     - Mismatch rows at tt passed almost by construction. The search pattern made only odd columns read 1, the
       fail flag and first code had no figure, and a repeated read showed no access edge.
     - medium
     - Mismatch rows run at ss_cold. Each code passes only when 0xAAAA and then 0x5555 read back from the target.
       search_fail and first_code are printed and bounded. The read bench reads the target after its inverse.
     - read mismatch rows, project rows search_fail and first_code
   * - R10
     - In this kit sf has fast NMOS and slow PMOS, and fs the reverse, so the planned corners left the slow-NMOS
       write at low supply and cold untested.
     - medium
     - Corners are tt, ss_cold, ff_hot, fs_cold and sf_cold, all skews at 1.5 V and -40 C, and fs at 1.95 V and
       105 C is reached by a project row.
     - write bench at every corner
   * - R11
     - The hold budget left out the replica and dummy cells and the kit cells of the periphery, and summed to
       5.1 uA against 5.12 uA.
     - medium
     - The array gets 3.3 uA and the periphery 1.6 uA, itemised, and the storage nodes of dummy cells are tied.
     - leakage bench at ff_hot
   * - R12
     - Read energy came to 5.5 to 6.3 pJ against 6 pJ, from flops clocked every cycle, a 45 fF BLB and the
       toggling outputs.
     - medium
     - The din flops are clocked only on writes, BLB stays at or under 35 fF, and energy is taken on a read after
       its inverse.
     - energy bench
   * - R13
     - The sign-off run needed 370 to 500 core-minutes, not 210, because each march is two whole-macro
       transients and faults rerun their rows at every corner.
     - medium
     - A budget of 450 core-minutes, within 60 minutes on 8 cores, and circuit faults aimed at the write and read
       benches, never the march.
     - CI time recorded in the README
   * - R14
     - Access time taken at dout can pass although the data are latched late. The output latch is transparent
       until sae, so dout follows the sense inverter before the trimmed edge, and the figure hardly depends on
       the code.
     - high
     - Access time is taken to latched data: the later of the slowest dout at 50% and the closing edge of the
       output latch, and every dout edge must follow the latch's opening at sae.
     - read bench (read_access and its mismatch row), model bench (the same measure on its transistor read)
   * - R15
     - With no reset pin, the read loop could lock at power-up. If the state that holds rwl_en comes up set, the
       replica is never precharged, its detector stays tripped, and no new edge makes an sae pulse, so rwl_en
       stays high through later clocks.
     - high
     - clk high forces rwl_en and wwl_en low and clears the done state, and the done state is set by the level of
       sae, not its edge. The replica bitline is precharged whenever rwl_en is low.
     - powerup bench, starting with rwl_en set and the replica bitline low (project row powerup)
   * - R16
     - A stored 0 was held only by the off current of M4 into the grounded BL. The kit's pfet_01v8_hvt pull-up
       leaks 0.3 pA to 1.6 pA through gate-induced drain leakage, nearly flat with temperature, while M4 sinks
       about 0.0007 pA at -40 C. In a DC hold Q of a stored 0 settled at 0.17 V to 0.90 V at -40 C, and a 3 ns
       read at ss, 1.95 V, -40 C then pulled QB down to about 1.08 V. Every hold bench lasted 20 us, so none saw
       it.
     - critical
     - The pull-ups are thick-oxide pfet_g5v0d10v5 devices, whose gate-induced drain leakage is negligible at
       these supplies, so M4 and M7 hold their nodes at every temperature. A hold bias on the WWL rest level was
       the other candidate and was not built.
     - hold bench, cells on idle rows through the row decoder settled for 1000 s from their stored states at
       gmin 1e-18, at every corner, at 1.5 V and 1.95 V and at -40, 27 and 105 C (project rows hold_q0 and
       hold_qb1), and its mismatch rows; the same bench on the first cell is in the design notes
   * - R17
     - The hold rule of R5 was not met at fs, 1.95 V and 105 C (a ratio under 2), and the matching of M4 against
       M5 put some of the 256 cells out of it. The hold_errors rows passed because they run without mismatch and
       for 20 us.
     - high
     - R5 is replaced by a rule on the DC hold itself: Q of a stored 0 and QB of a stored 1 stay at or under
       0.1 V in the macro's idle state at every process, supply and temperature, with mismatch.
     - hold bench mismatch rows at both ends of the temperature range
   * - R18
     - dout fell to 0 at the start of every read, because the output latch opened while BLB was still
       precharged, so a read of 1 after 1 pulsed every dout low for about 0.5 ns. The energy pattern was not the
       worst one, and the energy bench did not judge its own read.
     - medium
     - dout comes from one latch in each column, opened by a pulse on lat from sae and shut at the pulse's end,
       so dout holds the last word until sae. The energy bench takes the worse of 0x5555 after 0xAAAA and 0xFFFF
       after 0xFFFF and judges the word it reads.
     - read bench (a second read of the same word, with a dout glitch figure), energy bench (read_errors)
   * - R19
     - The kit's standard cells in the control and in the bench drivers had no junction areas, because the kit's
       SPICE gives only w and l, so the control's timing was optimistic and its junction leakage was missing.
     - medium
     - The kit cells are simulated from a generated copy of the kit's netlist with junction areas
       (control/kit_cells.sp and benches/bench_cells.sp, written by scripts/gen_kit_cells.py), which gives every
       device its own diffusion and so overstates the junctions that series devices share.
     - every macro bench
   * - R20
     - A whole-macro ngspice run takes about 2.7 GB. Eight at once took about 22 GB of 24 GB, and a run with two
       more simulations beside it lost 16 runs to the out-of-memory killer.
     - high
     - CI sets the job count from the available memory as well as the cores, at 3 GB a job and at most 7.
     - CI script, peak memory in the README
   * - R21
     - CI took 79 minutes on 8 cores, and 99 minutes in a rerun, against a budget of 60. The marches and the
       fault reruns of the read bench at five corners set the length.
     - high
     - The march reads each word once in each polarity, the read-disturb case moves to the read bench, and the
       planted circuit faults aim at rows that run at one corner, in blocks that stay schematic.
     - CI run time in the README
   * - R22
     - (Hold bias) A falling WWL puts about 46 fC into a shared WWL rest node, and a bare diode sinks only about
       1.7 nA near its bias, so the node stays high for tens of microseconds after writes and settles near
       0.69 V under sustained writes, where half-selected cells are disturbed.
     - high
     - No hold bias is built. The WWL drivers return to VSS, so no rest node takes the write charge.
     - hold bench (WWL of idle rows through the row decoder)
   * - R23
     - (Hold bias) The off PMOS of each idle WWL driver leaks about 93 pA into the rest node at ff, 1.95 V,
       105 C, which would raise the cells' currents 11 to 14 times.
     - medium
     - No hold bias is built, so the drivers' leakage goes to VSS.
     - leakage bench at ff_hot
   * - R24
     - (Hold bias) The pull-up leaks 1.6 pA at 1.95 V, so a 30 pA reference leaves too little ratio for the
       worst of 256 cells, and a reference of off replicas of M5 tracks the cell's leakage badly.
     - high
     - No reference is needed. The thick-oxide pull-ups remove the leakage that the reference had to beat, and the
       hold is judged with mismatch at both ends of the temperature range.
     - hold bench mismatch rows
   * - R25
     - A hold bench that wired WWL to its rest level directly would pass a decoder whose drivers still return
       to VSS.
     - high
     - The hold bench holds cells on idle rows through the real row decoder.
     - hold bench
   * - R26
     - (Hold bias) At power-up a rest node charged from about 40 pA would take milliseconds to reach its level,
       while a newly written 0 drifts within a millisecond.
     - medium
     - No hold bias is built, so the hold needs no wake time after power-up.
     - powerup bench (writes and reads from the first clock)
   * - R27
     - A read took 10.56 pJ at tt on the extracted column against 6 pJ. The periphery was drawn as a strip of
       eight device rows 60 um long under the 7.3 um column, so its local nets ran tens of micrometres, lat carried
       about 300 fF over the 16 columns, three capture clock phases toggled in every column on every read, and BLB
       carried about 52 fF. Attempts that moved single nets saved at most 0.14 pJ.
     - high
     - The periphery is redrawn compact (15.6 um) around a capture with one clock, BLB is at about 40 fF, the
       replica bitline carries two columns' load, and the energy bench prints each block's share so that the
       budget can be checked line by line.
     - energy bench (read_pj and read_errors at tt, and the shares of the columns, the capture clock, the precharge
       and clamp drivers, the rest of the control, the sense timing and the decoder); 5.8285 pJ at tt (``signoff
       sim ... energy --corner tt``, extracted column, commit 1e961ca)
   * - R28
     - Code 0 passes the search at every process, so the search returns 1 and the trim decides nothing, while sae
       fires with BLB already 0.90 to 1.00 VDD apart. Centring the trim would let the search calibrate away the
       replica's margin for a weak cell that it never reads.
     - medium
     - first_code stays pending until the rest of the specification stands. Its next attempt must keep the margin
       for a weak cell that the search can't see, and show it with the read mismatch rows at ss_cold.
     - project row first_code (pending); read mismatch rows at ss_cold
   * - R29
     - The cell is 7.30 by 5.10 um, larger than the kit's flip-flop and ten to eighteen times the kit's SRAM cells,
       and its length along BLB sets most of BLB's wire and every wordline's length.
     - medium
     - Kept for the next revision. A smaller cell is drawn once the specification stands.
     - column_area (reported)
   * - R30
     - CI took about 53 minutes on 8 cores before the model bench and the flow were added, against a budget of 60.
     - medium
     - Each stage reports its clean-clone CI time and finds the time for the benches that it adds in those benches
       or in the longest runs, never in a row's corners or samples.
     - run-time table in the README; ci_time is pending
   * - R31
     - The first read-energy plan cut the replica, the decoder and the control by amounts that no rule backed. Only
       pre_b and blb_clr of the control reach the columns, and the replica bitline swings about 1.7 V because the
       replica wordline stays high until rwl_en falls.
     - critical
     - Lines without a rule are carried at their measured values. Ending the replica wordline at the detector was
       tried twice and not kept, because the row falls only after the bitline has passed the trip by most of its
       swing. The replica bitline carries two columns' load instead of three, since the capture's open window
       after sae now covers a weak cell, which cuts its charge by a third.
     - energy bench shares (timing_pj, precharge_driver_pj, clamp_driver_pj, control_rest_pj); both cut-offs of
       the replica row and the two-column load are in the design notes
   * - R32
     - The capture clock was a column port with no bound on its wire, so it cost 0.71 to 0.87 pJ a read, and the
       output stage toggled on every read without a budget line.
     - high
     - The capture clock carries at most about 2.5 fF of wire a column (2.48 fF extracted), with one local
       inverter, and the output stage is counted with the columns.
     - energy bench share capture_clock_pj (0.367 pJ at tt, commit 1e961ca); extracted wire of lat in the model
       bench's copy of the columns' lat load
   * - R33
     - A switch in the sense inverter's stack saves about 1.6 fJ a column, costs about 0.27 pJ in its window net,
       and as a copy in the detector would fire sae before any BLB had fallen or lower the trip.
     - high
     - No switch is placed in the sense inverter's stack.
     - none needed; the built inverter has none
   * - R34
     - BLB at or under 40 fF can't be reached by wire alone: the devices on it take about 19.5 fF and the couplings
       inside the array about 13 fF.
     - medium
     - BLB is budgeted at 42 fF, the sense inverter goes to half width, and the replica's load is derived again
       from the new extraction. The redrawn array end leaves BLB at 39.75 fF at tt, of which the array's own wire
       is about 20.4 fF, not the 13 fF assumed.
     - column read bench (blb_cap_ff beside blb_fall_ns; 39.75 fF at tt and 40.81 fF at fs_cold on the extracted
       column, ``signoff run signoff/sram_column.toml``, commit fc041e6); the replica's wire of 1.44 fF a cell
       comes from the same extraction
   * - R35
     - The plan's trip window of 0.5 to 0.6 VDD can't be met, since the built inverter's trip spreads over 0.13 VDD
       across the corners and no width ratio narrows it.
     - medium
     - The trip must be at or under 0.65 VDD at every corner, with the detector a copy of the sense inverter, and a
       project row prints it.
     - sense trip bench and row sense_trip at every corner (0.480 VDD at sf_cold to 0.608 VDD at fs_cold with the
       half-width inverter, commit 1e961ca); the detector is the same subcircuit with copies of the latch's data
       gates

No block needs a stability or start-up row for an amplifier or a bias network, because the macro has neither. The
starved cells of the trim take their gate bias from the rails, and no block draws static current.
