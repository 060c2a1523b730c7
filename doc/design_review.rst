Design review
=============

The plan of sram16x16 was reviewed before design work started, by reading the requirements and the plan and working
concrete cases through them. Nothing was simulated in the review. Each finding below changed the plan, and no limit
of the specification was eased. The last column names the bench or project row that now covers the case. A row
marked pending in ``signoff/pending`` is not met yet, and this table does not claim that it is.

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
       output latch.
     - read bench (read_access and its mismatch row)
   * - R15
     - With no reset pin, the read loop could lock at power-up. If the state that holds rwl_en comes up set, the
       replica is never precharged, its detector stays tripped, and no new edge makes an sae pulse, so rwl_en
       stays high through later clocks.
     - high
     - clk high forces rwl_en and wwl_en low and clears the done state, and the done state is set by the level of
       sae, not its edge. The replica bitline is precharged whenever rwl_en is low.
     - powerup bench, starting with rwl_en set and the replica bitline low (project row powerup)

No block needs a stability or start-up row for an amplifier or a bias network, because the macro has neither. The
starved cells of the trim take their gate bias from the rails, and no block draws static current.
