Design notes
============

Each entry is a design failure met while building the macro: what failed, its cause, the fix, and the run that
showed it. Runs named ``signoff sim`` were made with ``signoff sim signoff/sram16x16.toml BENCH --corner CORNER`` on
the schematic. Block-level runs were plain ngspice decks at the corner named, outside the repository.


Slow tap select and latch gating
--------------------------------

The first sense_timing selected its tap through a three-level transmission-gate tree of minimum devices, and the
control closed the output latches through an inverter, an AND gate and a buffer. The select alone took 0.23 ns and
the latch gating 0.26 ns, so at code 0 the latches closed 1.33 ns after rwl_en, 0.62 ns after the data of the
slowest column had arrived. The fix is a single precharged select node with one branch for each tap, driven by a
decoded one-hot code and footed by rwl_en, and a single NOR from sae to lat. The delay from rwl_en to sae at code
0 fell from 1.05 ns to 0.83 ns, the steps became 0.109 ns to 0.119 ns, and the latches now close at code 0 about
0.92 ns after rwl_en (trim bench and a whole-macro read deck at tt, before and after the change).

Code 0 passes at the search condition
-------------------------------------

The search is meant to fail at code 0 at tt, 1.8 V and 27 C, so that it decides something. In the first march at
tt (``signoff sim ... march --corner tt``) it passed at code 0 and returned code 1, so the project row first_code
is missed with 0. The cause is that the replica leads the selected row by only about 0.18 ns (two driver stages
against the decoder's four), while the select stage, the sae driver and the latch NOR behind the detector take
about 0.31 ns, so the replica path can't close the latches before the data even at code 0. Three attempts are
recorded, each a whole-macro read deck at tt, codes 0 and 1:

1. transmission-gate select and three-stage latch gating: latches closed 0.62 ns after the data of the slowest
   column at code 0;
2. one-stage precharged select and a single NOR to lat: 0.21 ns after the data;
3. as 2, with three reading cells on the replica bitline instead of two, so that it falls 1.5 times faster:
   0.13 ns after the data.

A faster replica bitline is not the way forward, because it would track only part of the column's slowdown at
ss_cold (the finding R6 of the design review), and attempt 3 was not kept. The row stays open. The way to close it
is a larger lead of the replica over the selected row that scales like a gate delay, for example a replica row
driven ahead of the decoder's enable path.

Largest time step of the timing benches
---------------------------------------

The first whole-macro decks ran with a largest time step of 20 ps and took about 6 minutes for 65 ns of the write
bench. With 0.2 ns the run took a tenth of that, but write_ns at tt moved from 0.286 ns to 0.240 ns, because Q
reaches 90% on a slow tail that the coarser points cut. The benches that time an edge (write, read, energy) keep
20 ps to 50 ps with the trapezoidal rule. The runs judged on logic levels are the subject of the next note.

Written 1 lost at low temperature, a fault of the integration
-------------------------------------------------------------

The runs judged on logic levels (the search, the march, leakage, retention and power-up) first used the
trapezoidal rule with steps of up to 1 ns, and several of them returned whole words as 0x0000 or 0xFFFF at 1.5 V and
low temperature while they passed at tt and ff_hot: the march at ss_cold, fs_cold and sf_cold with 160, 64 and 80
bit errors, the leakage bench at fs, 1.5 V and -40 C with 32 bits, the retention bench at ss and 0 C with 40 bits,
and the power-up bench at fs_cold with 8 bits.

The cause was in the simulation, not in the circuit. A deck at ss_cold that writes words 0 to 5 and reads them back
was run with the trapezoidal rule at largest steps of 1 ns, 0.5 ns, 0.2 ns, 0.1 ns and 0.05 ns and with Gear at
1 ns. At 1 ns and 0.5 ns the trapezoidal rule took steps of about 0.3 ns through the write timing chain, whose
eight stages then fired in 0.36 ns instead of about 3.2 ns. The write window closed before the cell had flipped, the
drivers returned BL low under the still-open WWL, and a written 1 went back to 0 (8 bit errors). With 0.05 ns the
chain took 3.20 ns, with Gear at 1 ns 3.17 ns, and every word read back. The trapezoidal rule at 0.1 ns and 0.2 ns
kept the data but stretched the chain to 3.70 ns and 4.00 ns, and Gear with reltol loosened to 0.002 collapsed it
again, so the tolerances stay at ngspice's defaults.

The logic runs now integrate with Gear at steps of up to 1 ns, and up to 10 ns in the 20 us holds of the leakage and
retention benches. With that, every word came back in the march at all five corners (0 bit errors), in the power-up
bench at all five corners and in the retention bench at ss and 0 C (``signoff sim`` runs of each). The search keeps
trtol at its default of 7 (ngspice lowers it to 1 when d_cosim is present, which made the run 2.7 times slower and
changed no decision of the search at tt). The chain's sensitivity to the integration is a warning about the chain
itself, whose delay cells have slow internal edges at -40 C, and it is listed for the next revision of the control.

A stored 0 lost at room temperature and cold
--------------------------------------------

The first cell held a stored 0 only through the off current of M4 into BL, against the off current of the
pull-up M5 (pfet_01v8_hvt). In the kit's models that PMOS leaks 0.3 pA at 1.8 V and 1.6 pA at 1.95 V through
gate-induced drain leakage, nearly flat with temperature, while M4 sinks under a femtoampere at -40 C. The hold bench
(cells on idle rows of the real row decoder, BL, BLB and RWL at 0, gmin 1e-18) showed it on that cell with
``signoff sim signoff/sram16x16.toml hold --corner fs_cold,tt,ss_cold --at vdd=1.95 --at temp=-40,27`` (schematic):
Q of a stored 0 settled at 895 mV at fs, 874 mV at ss and 745 mV at tt at -40 C, and at 449 mV, 415 mV and 241 mV at
27 C, against the project row of 100 mV. QB of a stored 1 settled at up to 970 mV.

Of the two fixes in the plan's Hold section, the cell takes the second, thick-oxide pull-ups
(pfet_g5v0d10v5), whose gate-induced drain leakage is far lower, so the hold needs no bias network and none of the
conditions that a bias would bring. The study was a cell-only DC hold at gmin 1e-18 with .nodeset on the stored
state, and a write of 1 into the cell with an ideal wordline at sf and ss, 1.5 V, -40 C (plain ngspice decks
outside the repository, which are not kept):

- W 0.42 um, L 1.0 um: Q of a stored 0 at or under 6 mV at every point, but a write of 1 took 2.09 ns (sf) and
  2.00 ns (ss), over the 1.5 ns write time;
- W 0.42 um, L 0.5 um: the stored 0 failed at fs, where the fast PMOS leaks by subthreshold;
- W 0.84 um, L 0.8 um: millivolts at every point but some at fs and -40 C, where the DC solution converged with both
  cells flipped at femtoampere currents, and a write of 1 in 1.15 ns (sf) and 1.07 ns (ss);
- W 0.84 um, L 0.7 um and L 0.6 um: writes of 1 in 0.97 ns and 0.78 ns (sf), kept in reserve.

The cell takes W 0.84 um and L 0.8 um. Because the DC operating point was in doubt at fs and -40 C, the hold bench
settles a 1000 s Gear transient from the stored states rather than a DC point. With the new pull-ups the hold rows
hold at every process, at 1.5 V and 1.95 V, and at -40, 27 and 105 C: Q of a stored 0 at most 11.7 mV and QB of a
stored 1 at most 8.1 mV (``signoff sim signoff/sram16x16.toml hold``, schematic of the cell and decoder), and over
40 mismatch samples at fs, 1.95 V, at -40 C and 105 C, at most 30.1 mV and 85.6 mV. The write time at ss_cold in the
macro rose from 0.752 ns to 1.256 ns (``signoff sim ... write --corner ss_cold``, extracted column).

lat too slow on the extracted column
------------------------------------

With the extracted column in the macro, lat carries about 13 fF of wire and coupling in each column, against the
0.5 fF that the schematic had estimated. Driven by a NOR2 of size 4, it rose at about 0.6 V/ns and reached only
1.2 V before sae pulled it down, so the master of the output capture never took a 1. The energy bench at tt read
0x5555 for two words holding 0xFFFF (16 bit errors), the power-up bench at ss_cold lost 32 bits, and the march at
ss_cold lost all 256 (``signoff sim`` runs of each, extracted column). A NOR2 of size 8 driven by an inverter of
size 2 made the energy bench at tt read every word back (0 bit errors), but left the race of the next note.

Output capture too slow on the extracted column
-----------------------------------------------

The output capture of blb_sense takes the word on the falling edge of lat (finding R18 of the design review). With
its devices at the minimum width, the first read at ss_cold on the extracted column
(``signoff sim signoff/sram16x16.toml read --corner ss_cold``) took 4.71 ns against the read access of 4.5 ns:
sae fired 2.07 ns after RWL and lat fell 0.25 ns later, but dout crossed 1.9 ns to 2.4 ns after lat. In the drawn
column lat_b carries about 14 fF of wire, master_b about 9 fF and the slave node about 12 fF, each driven by a
minimum inverter or through a minimum pass gate. The fix doubles the lat_b inverter (0.84/1.68 um), the master's
forward inverter (0.84/1.68 um) and the slave's pass gate (0.84 um each), and the replica detector's load copies
the new forward inverter. The same run then gave 3.51 ns, with dout 1.0 ns after lat. The march at ss_cold
(``signoff sim signoff/sram16x16.toml march --corner ss_cold``, extracted column) lost 24 bits with the minimum
capture, three reads of 0x5555 or 0xAAAA returning 0x0000, and read every word back with the doubled one.

lat raced sae at sf_cold
------------------------

Even with the NOR of size 8, lat rose with rd_go, together with RWL, and had to open the master of the output
capture before sae closed it. At sf, 1.5 V, -40 C the read path is quick and lat, with about 300 fF of wire and
gates over the 16 columns, is not: in the march at sf_cold (``signoff sim signoff/sram16x16.toml march --corner
sf_cold``, extracted column) lat had reached only 0.77 V when sae fired 1.4 ns after RWL, lat_late never rose, the
master never opened, and every one of the 32 reads returned 0x0000 (256 bit errors), while BLB of the columns
reading 1 had fallen to 0.02 V. The cause is the race itself, not the size of the driver. The fix opens the master
with the precharge: lat_open is set by rd_pre at the rise of clk in a read and held until the done state is set at
sae, so lat has the whole precharge to rise and only its fall at sae stays on the timed path.
With the fix the march read every word back at sf_cold and at tt (0 bit errors), the read bench gave 2.56 ns at
sf_cold and 3.50 ns at ss_cold, and the power-up bench lost no bit at sf_cold (``signoff sim`` runs of each,
extracted column).

Read-back after the hold lost at ff_hot: the bench's edges printed as steps
---------------------------------------------------------------------------

In the CI run of commit 3741871 on a clean clone (extracted column), the leakage bench read back every word after
its 20 us hold at ff_hot except word 11 (0xFFF8) and word 14 (0xFFFF), which came back as 0x0000 (29 bits), and the
same bench at fs, 1.95 V, 105 C lost 16 bits. The bench set the largest step to 100 ns for the whole run, so that
the quiet hold would be quick, and a rerun with 10 ns (``signoff sim signoff/sram16x16.toml leakage --corner
ff_hot``) still lost word 11 (13 bits). The failing reads were the first read of 1s after reads of 0s, where the
master of the output capture must rise and its forward inverter flip before lat falls. The ff_hot deck of commit
b8e123e, run again in plain ngspice with signoff's start-up file and with a source added whose edges put a
breakpoint every 50 ps through the read-back, read words 11, 12 and 13 back right (0xFFF8, 0xFFFF, 0xFFFF), with the
master of column 3 settled about 0.5 ns before sae; the run was stopped there. So the loss came from the
integration, not from the circuit. The fix keeps the steps within 1 ns through the writes before the hold and the
reads after it, as the march does, with a pulse source whose edges are breakpoints, and lets them grow to 100 ns in
the hold alone. With it the leakage bench at ff_hot read every word back (0 bits, 5.557 nA a bit, 606 s; ``signoff
sim signoff/sram16x16.toml leakage --corner ff_hot``, commit b8e123e with the new bench). The retention bench has
the same bound. With the changes of the next note as well, the bench at fs, 1.95 V, 105 C read every word back (0
bits, 13.3 nA a bit; ``signoff sim signoff/sram16x16.toml leakage --corner fs_cold``).

The bound did not hold. In the CI run of commit 9228043 on a clean clone, with the changes of the next note in, the
leakage bench at ff_hot read word 3 (0x0000) back as 0xFFFF (16 bits). Its deck, run again in plain ngspice with
signoff's start-up file and its waveforms saved, shows why: about 1 ns before the clock rose for word 3, with the
clock low and no input moving, the control's done state fell, lat_open rose and blb_clr fell at the same time point.
Two separate latches of kit gates flipped together, which no input of the circuit called for, so rwl_en rose and a
second read of word 2 ran into the read of word 3. The same deck with a breakpoint every 0.25 ns through the
read-back lost words 2 and 9 in the same way, and with a breakpoint every 50 ps through its first 100 ns it read
every word back. The march at ff_hot, which steps within 1 ns with no extra breakpoints, reads every word. No
setting that holds at ff_hot within the run time of CI has been found yet, so the row hold_errors_ff_hot stands in
signoff/pending. The fs row (1.95 V, 105 C) read every word back in the same CI run.

The cause was in the bench, not in the integration. The stimulus script printed every PWL time to five significant
digits, which after a 20 us hold is 1 ns, so each 0.1 ns edge of the read-back (clock, cs, address) became two
points at the same time, a step that ngspice warns of as "non-increasing PWL time points" (65 such warnings in each
leakage and retention log of the CI run of commit 121f2b8; none in the march, read, write, energy or power-up logs,
whose times stay under 10 us). A step in a source is outside what the breakpoints and the step control are built
for, and where it fell among the time points decided which word was lost, which is why each step bound moved the
loss from word to word. The script now prints times in nanoseconds to 0.1 ps, and a test holds every PWL's times
strictly increasing after a 20 us hold. With it the leakage bench at ff_hot read every word back (0 bits, 8.01 nA a
bit, 662 s; ``signoff sim signoff/sram16x16.toml leakage --corner ff_hot`` on commit 9337ce9 with the new time
format, extracted column).

CI over its 60 minutes
----------------------

With the column extracted, the clean-clone CI runs of commits 9228043 and 121f2b8 took 3739 s and 4390 s against
60 minutes. A profile of the read bench at tt (``rusage all`` in plain ngspice with signoff's start-up file) put 73 s
of its 97 s in the model evaluation of the devices, at 1166 time points and 3.8 iterations each for 25986
equations, and the first 340 ns of the march at tt spent 354 s of 445 s there, at 3634 time points of which 776
were rejected. The steps follow the edges of the write timing chain and the reads, so the time went into each
evaluation rather than into too many points. ngspice's device bypass, which reuses a device's last evaluation while
its voltages move less than the tolerances, cut the read bench to 79 s with its edges moved by 2.5 ps at most, and
the march's first 340 ns to 302 s with dout's edges moved by 17 ps at most. It is on in the search, march, read,
leakage, retention and power-up benches, and the search now runs in each bench that needs it, with no results
taken from another bench. A clean-clone CI run with device bypass and without huge pages took 3014 s, with every
march reading every word at all five corners (0 bit errors), and its figures within 0.0025 VDD of BLB difference
and 1.5 ps of access time of the run of commit 121f2b8. (This run and the two below were made on 2026-12-26 on
commits of an earlier session that were lost before they landed; their trees are this change's, less the parts
that each paragraph names.)

The margin did not hold from run to run. A second clean-clone CI run of the same benches and circuits took 3540 s
with the same figures to the last digit: the marches took 127 core-minutes against 124, but
the read, leakage, retention, write and energy benches took 25% to 75% longer, and the last 7 minutes ran one to
three jobs (the power-up runs, which are the last rows, and the two fault reruns). The model cards of a run, one for
each device instance, take about 2.7 GB and are read at every time point, so `.ci/run` now has glibc back ngspice's
heap with transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1): the read deck at tt took 70 s of analysis
against 84 s beside it without, with every measure the same to the last digit, and ``signoff sim
signoff/sram16x16.toml write --corner tt`` gave the same write_ns, 0.512502 ns.
A clean-clone CI run with huge pages took 2787 s (marches 108 core-minutes against 124 and 127, reads 98 against
105 and 132), with every figure the same to the last digit.

A weak cell read wrong at ss_cold with mismatch
-----------------------------------------------

In the CI run of commit 3741871, mismatch samples 3 and 6 of the read bench at ss_cold each read one bit of their
first word wrong (bit 4 and bit 14 of word 14 as 0), so they gave no access time. Sample 3 was run again with the
read bench's script and signoff's header for seed 3, and its waveforms saved. Its cell of word 14 in column 4 is
weak: BLB of that column reached 0.8 V 0.50 ns after BLB of column 0, and the sense inverter's output followed 0.66
ns after column 0's. The master of the output capture then charged through its minimum pass gate (0.42 um) for a
further 0.38 ns, so it stood at about 0.75 V when lat fell. The master's keeper engages on lat_b, while its forward
inverter had not yet flipped, and pulled the master to 0.6 V and then down, so the column kept 0. The replica path
is built to track a typical column, and the search at 1.8 V and 27 C reads only word 15, so it can't see a weak cell
in another word; the guard step of one code (about 0.1 ns at tt) is far short of the 0.5 ns that this cell lagged by
at ss_cold.

The fix is in two parts. The master's pass gate is doubled (0.84 um each), with its copy in the replica detector,
which brought the master's mid-rail point 0.22 ns after the sense output's instead of 0.33 ns; sample 3 still read
the bit wrong. The replica bitline is then loaded like three columns with its two reading cells, so that it falls at
two thirds of a column's rate and sae follows a typical column's read by about half its discharge time. With both,
samples 3 and 6 read right at ss_cold (3.974 ns and 3.948 ns), and the read access at ss_cold without mismatch rose
from 3.44 ns with the wider pass gate alone to 3.94 ns (read script runs with signoff's headers, extracted column).
The slower replica lets code 0 pass the search by a wider margin still, so the project row first_code stays open; a
guard of one step can't hold a weak cell of the array at ss_cold, so margin against such a cell has to come from the
replica.

Read energy over its limit
--------------------------

This entry records the first drawn column. The row is met since the periphery was redrawn around the capture with
one clock (see "Capture with one clock" and "Replica loaded like two columns" below).

The energy bench at tt gives 10.56 pJ a read on the extracted column (``signoff sim signoff/sram16x16.toml energy
--corner tt``, commit 9dabada), against the 6 pJ of the specification. A copy of the energy deck of commit b8e123e
with the supply of each block split out (same devices, plain ngspice with signoff's start-up file) put 2.78 pJ in
the 16 BLB precharges, 4.6 pJ in the sense inverters, the output capture and the lat driver, 1.0 pJ in the replica
and sense timing, 0.73 pJ in the decoder and 1.8 pJ in the rest of the control. In the drawn column BLB carries
about 52 fF, 34 fF of it wire, and lat, lat_b and lat_late together about 31 fF of wire, which toggle on every read.
Three attempts were simulated with the energy bench at tt on copies of commit 9dabada, each reading every bit back:

1. the master of the output capture closed through the precharge and opened when clk falls: 10.57 pJ. The master still
   falls and rises on a read of 1, because it opens while BLB is precharged, and lat's rise moves back toward the race
   with sae of an earlier note (the read bench at sf_cold still read right, 2.78 ns);
2. the lat riser of the drawn column ended two channels higher, with two keeper nodes rerouted (DRC and LVS clean): lat
   from 13.6 fF to 10.6 fF of wire a column, 10.51 pJ;
3. attempts 1 and 2 together: 10.42 pJ.

A sense inverter of half the width saved 0.35 pJ more, but its trip fell to 0.480 VDD at sf, 1.5 V, -40 C, outside
the 0.5 to 0.6 VDD that the plan sets, so it is not counted. None of the attempts is kept, since the best saves 0.14
pJ of the 4.56 pJ that the row needs. The precharge of 16 bitlines that must return low after every read takes 2.78
pJ alone, and the capture clocks that run over every column take most of the rest, so the row needs a different
sense and capture scheme or a lower BLB capacitance, and it stays open in signoff/pending with its best figure.

The energy bench now prints each block's share of the worse read beside read_pj. It writes copies of the top level
and of the control in its run folder, never in the product, with a zero-volt source from the macro's supply to each
block and to each group of the control. A group holds the driver of its net (lat, pre_b or blb_clr) and every stage
whose output loads that group alone, so the predrivers count with their buffer, and every other device of the control
falls in the rest. The bench stops with an error when a named net has no driver, or when the shares add up to more
than 0.01 pJ off read_pj. KLU runs the split deck, and the transient at tt took 374 s on one core. On the toggling
read, the worse one, the shares were these (``signoff sim ... energy --corner tt -j 1 --samples 0``, commit eea2d62,
extracted column):

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Share
     - pJ
   * - columns_pj
     - the 16 columns
     - 6.4221
   * - capture_clock_pj
     - lat and its driver (xlat_nor, xlat_open, xlat_open_inv)
     - 1.0458
   * - precharge_driver_pj
     - pre_b's driver (xpre_buf, xpre_nand)
     - 0.2807
   * - clamp_driver_pj
     - blb_clr's driver (xclr_buf, xclr_and, xclr_a, xclr_b, xrd_busy)
     - 0.3601
   * - control_rest_pj
     - clock, input flops and the rest of the control
     - 0.5077
   * - timing_pj
     - replica and sense timing
     - 1.1955
   * - decoder_pj
     - row decoder, RWL and dummy row
     - 0.7440
   * - read_pj
     - the whole macro
     - 10.5558

With each group holding only the last driver of its net, the same bench gave 0.9571 pJ for lat, 0.2515 pJ for pre_b,
0.2388 pJ for blb_clr and 0.7478 pJ for the rest, and 10.5642 pJ in all (working tree just before commit eea2d62).
The total moves by about 0.01 pJ between groupings of one circuit, because the sources change the solver's steps
slightly. The last CI run gave 10.56 pJ on the macro without split supplies.

Trim controller's flow: read data and the slow library
------------------------------------------------------

The first run of the stock flow on trim_search (sky130hd, slow and fast libraries, 5% derate, 10 ns clock, every
port given half a period) missed setup at the slow corner by 5.06 ns. The compare of CheckA drives cs
combinationally from dout, and half a period in plus half a period out left the logic no time. dout is sampled only
in CheckA and CheckB, a cycle after the read's wait state, so its paths now have two cycles for setup with hold at
the launch edge. With that, the library ss_n40C_1v44 still missed setup by 1.09 ns at 10 ns: cs arrived at 6.09 ns
against 5.00 ns, after 0.83 ns of clock tree and 1.47 ns from clock to output. A library at 1.60 V would have met
it, but it does not cover the rail's 1.5 V, so the slow corner stays at 1.44 V and the clock is the SoC's at its
fastest, 48 MHz (20.8 ns). The flow then met every row: no route violation, setup and hold slack of 1.809 ns and
1.084 ns at the slow corner and 8.791 ns and 0.214 ns at the fast one (``signoff sim signoff/sram16x16.toml flow``,
commit 877da50).

The hook that writes each corner's slack first called ``report_units`` into a file, which OpenSTA refused here
(STA-0564) and which stopped the final report, so the hook writes the unit with ``sta::unit_scale_abbrev_suffix``.

Precharge of the column pair block run too short at 1.5 V and -40 C
-------------------------------------------------------------------

The first version of the model bench's column pair run precharged BLB for 1.5 ns. Its first run at tt
(``signoff sim signoff/sram16x16.toml model --corner tt``, before commit 670fd87) stopped with "the run printed no
value for blb90_p1": at 1.5 V and -40 C BLB rose at about 0.85 V/ns through the precharge PMOS and stood at 1.16 V
when pre_b returned high, so the column reading 1 started its read under 90% of VDD and the column reading 0 sat
0.33 V low (waveforms of the same deck at that point in plain ngspice with signoff's header). The macro precharges
for the whole high phase of the clock, which this block run had cut short. The run now precharges for 4 ns, and
every crossing is measured at all five points of every corner.

Capture bisection bracket without a failing edge
------------------------------------------------

The bisection of the earliest lat fall that still captures a 1 first searched from BLB at 50% of VDD to 2 ns later.
At tt every probe captured the 1 (lat falling 0.93 ns to 1.93 ns after RWL), so the bracket held no edge and the
result would have been its lower end (column pair deck at tt in plain ngspice with signoff's header, before commit
670fd87). The capture needs only about 0.34 ns after BLB crosses 50%, which is less than the sae-to-lat delay of the
bench's driver. The bracket now runs from RWL at 50% to BLB at 10% plus 0.5 ns, and the result is refused unless a
failing probe precedes the earliest passing one.

Idle currents at -40 C from a short hold
----------------------------------------

The idle-current run first held the control, decoder, sense timing and two columns for 100 ns after one clock pulse
at all five points. At -40 C it gave 2.65 nA a column against 0.026 nA at 27 C, and Q of a stored 0 at -71 mV to
-82 mV (``signoff sim signoff/sram16x16.toml model --corner tt``, before commit 670fd87). Those are the currents of
the hold settling, whose time constants at -40 C are seconds, not leakage, and a logarithmic fit through them would
make the leakage fall with temperature. The run is now made at 27 C and 105 C only, each current exponential in
temperature and extrapolated to -40 C, where it is negligible. The figure that gates (hold leakage at ff_hot) came
out at 7.97 nA a bit in the model against 8.01 nA a bit on transistors (leakage bench, CI run of commit 121f2b8).

Model fit in supply, not in its inverse
---------------------------------------

With the logarithm of each delay bilinear in V and T, least squares over the five block-run points left residuals of
+2.4% to +5.0% at 1.8 V and 27 C, the middle point, because a gate delay is convex in V, and the model's read
access at tt came out at 1.964 ns against 1.880 ns on transistors, 4.5% (``signoff sim signoff/sram16x16.toml model
--corner tt``, commit 670fd87). In 1/V the logarithm of a delay of the form V/(V - Vt)^a is nearly straight over 1.5 V
to 1.95 V: the residuals at tt fell to 2.5% at most (t_rwl) and the access error to 1.4%
(``signoff sim ... model --corner tt``, commit dc3fb03).

Trim steps at 50 ps time steps
------------------------------

With the largest time step of the sense timing run at 50 ps, the steps at tt came out at 0.1077 ns to 0.1256 ns;
at 20 ps they are 0.1035 ns to 0.1200 ns, against 0.102 ns to 0.119 ns of the former trim bench at 10 ps (commit
b19dc59 against commit 109e0f4, ``signoff sim ... model --corner tt``). The sense timing run keeps 20 ps, which
costs about 40 s.

Sense timing supply current negative at sf, 27 C
------------------------------------------------

The idle-current run gave each block its own supply. At sf_cold, 27 C, the sense timing's supply returned 53 pA
instead of drawing it (``signoff sim signoff/sram16x16.toml model --corner sf_cold``, commit 109e0f4), because its
inputs, rwl_en from the control and the trim pins from the bench's kit buffers, bring current from other supplies.
Its current is now taken with the control and decoder, whose sum is drawn, and the copy at code 7 gives the change
with the code as a difference, which may take either sign.

lat pulse too short in the shortened capture run at ss_cold
-----------------------------------------------------------

To cut its run time the capture run was given a precharged start and a second read 5.5 ns after the first, with
lat low for 0.5 ns between them. At ss_cold the run stopped with "the first read of the capture run left dout
high at point 1" (``signoff sim signoff/sram16x16.toml model --corner ss_cold``, commit b2b20e9). With 16 columns
on it, lat moves at about 0.3 V/ns at ss, 1.5 V, -40 C: it fell only to 0.22 V before it rose again, so the slave of
the output capture never took the word, and it had reached only 1.0 V when the second wordline rose. The fix keeps
lat low for 2 ns between the reads, as the column pair run does, and opens it 4 ns ahead of the second read (commit
f74da04). The earliest capture at ss, 1.5 V, -40 C came out at 1.828 ns after RWL against 1.82 ns with the long
timeline, and the run takes 69 s against 81 s at tt.

Write window cut by the clock at ss_cold and sf_cold
----------------------------------------------------

The write bench now measures the time from the falling clk pin to the return of the BLB clamp, which ends an access.
In the CI run of commit 2e6f9fa on a clean clone it gave 5.39 ns at tt, 4.24 ns at ff_hot and 7.80 ns at fs_cold,
but 11.41 ns at ss_cold and 10.00 ns at sf_cold, where the bench's next rising clock comes 10 ns after the fall. At
those two corners the chain of kit delay cells that times the write window had not closed the window by itself, and
the rising clock ended it. The cell was written well before that (write time 1.253 ns and 1.222 ns from WWL at 50%),
and the march wrote and read every word at both corners, so no row is missed. The datasheet says that a low phase
under 10 ns is not characterized, and the chain stays listed as write_chain in signoff/pending for the next revision
of the control.

CI over its 60 minutes on a slower machine
------------------------------------------

The clean-clone CI run of commit 2e6f9fa took about 80 minutes (macro sign-off 4762 s: rows 4359 s, faults 402 s)
against the project's 60. The benches that it shares with the CI run of commit 324a36b, which took 55 minutes, took
455 core-minutes against 334 with the same decks and circuits (a march 1961 s to 2260 s against at most 1602 s), so
most of the overrun is this machine. The model bench adds 35 core-minutes at the five corners and two reruns at tt
for the trim faults. Its block runs first ran four at a time inside the one job that signoff counts for the bench,
which would have put more runs on the machine than the job count allows; they now run one after another, and its
transistor read runs the two cycles that give the access time (75 s against 111 s at tt, the same 1.8796 ns,
``signoff sim -j 1 signoff/sram16x16.toml model --corner tt``, commit 2e6f9fa). The time is listed as ci_time in
signoff/pending; the marches and the searches of the read bench are where it must be found.

Sense inverter trip
-------------------

The sense trip bench (benches/sense_trip.sp) sweeps BLB of one column from a voltage source in steps of 1 mV, with
the precharge, the clamp, the capture, the write driver and every wordline off, and takes the BLB level at which the
sense output crosses half of VDD. The row sense_trip holds it at or under 0.65 VDD at every corner. These figures
come from ``signoff sim signoff/sram16x16.toml sense_trip --corner CORNER -j 1 --samples 0`` on the extracted column,
commit 11bbbf5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (x VDD)
   * - tt
     - 0.5268
   * - ss_cold
     - 0.5325
   * - ff_hot
     - 0.5396
   * - fs_cold
     - 0.5992
   * - sf_cold
     - 0.4916

The same decks swept down from VDD found the trip within 1 uV of the upward sweep at fs_cold and sf_cold, so the
inverter shows no hysteresis and the bench sweeps one way only. The schematic column gave the same 0.5992 at fs_cold
(``--schematic``, same commit).

The detector of the sense timing block is a copy of the sense inverter. A 20 us ramp of its replica bitline and of
BLB of a schematic column from one source, up and back down (plain ngspice decks on the schematics, outside the
project, same commit), put the detector's trip within 0.25 mV of the column's inverter at all five corners, and the
two directions within 0.6 mV, which is the lag of the ramp.

CI time: the integration settings
---------------------------------

The search deck of the march bench at tt (commit fddc8fe, plain ngspice with signoff's start-up file, two to six
other runs on the machine) took 3204 time points, 609 of them rejected, and 17986 Newton iterations, 5.6 a point.
Device evaluation took 254 s of its 388 s of analysis. The march deck that followed took 11694 time points and
63812 iterations, with 837 s of its 1251 s in device evaluation, 196 s in factoring and 71 s in the truncation
test. The macro has 4595 devices (the 16 columns 2416, the control 1219, the sense timing 518, the decoder 442), and
each carries its own model cards, so each iteration costs about 20 ms whatever the step. Changed one at a time on
the search deck, these settings moved the iterations by no more than 2%: a largest step of 2 ns, reltol of 0.002
(2207 points, but 8.1 iterations each), abstol of 0.1 nA, vntol of 10 uV, itl4 of 6 or 20, trtol of 14, and device
bypass off (which only made each evaluation slower). Two settings cut the work and were wrong:

1. chgtol of 0.1 fC took 13813 iterations, and the search then failed every code (search_fail 1 at tt);
2. the trapezoidal rule took 11059 iterations at tt with the same search result, but at ss, 1.8 V and 27 C it
   closed the write window after 0.49 ns against 2.70 ns with Gear. A copy of the march deck of tt moved to the
   models, supply and temperature of ss_cold read 200 bits wrong under the trapezoidal rule (38789 iterations) and
   none under Gear (61903 iterations).

The write timing chain alone at ss_cold (eight delay stages with their gates, plain ngspice) took 3.62 ns and 3.63
ns with the two rules at 10 ps steps and 3.76 ns with Gear at 1 ns, but 2.16 ns and then 1.30 ns with the
trapezoidal rule at 1 ns. A chain of sixteen kit delay buffers with long-channel middle stages
(sky130_fd_sc_hd__clkdlybuf4s50_1) came out 10% short under the trapezoidal rule at 1 ns as well, so the rule at
these steps shortens any chain of gates, and a chain with sharper edges would not make it safe. Neither setting is
used. The work of a run follows the transitions that the circuit makes, and the march and the search are fixed by
the specification and the plan, so ci_time stays in signoff/pending.

Replica wordline ended by its detector
--------------------------------------

The replica row followed rwl_en until the control dropped it after sae, so the replica bitline (about 160 fF) swung
about 1.7 V on every read. The row is now driven through a NAND of rwl_en and det_b, the detector's copy of the
master's forward inverter, so it ends one stage after the trip and the replica keeps its discharge rate up to the
trip. The first NAND placed rwl_en on the NMOS next to the output. With 0.84 um in each NMOS it raised the replica
row 8 ps sooner than the inverter at tt and moved sae by 10 ps. Narrowed to 0.76 um, it matched at tt but moved sae
by 3 ps at sf_cold and 11 ps at fs_cold, because the switching device then sat above a stack node instead of on the
rail. The fix places rwl_en's NMOS on the rail and det_b's next to the output, both 0.78 um wide.

The figures below come from block runs of the schematic sense_timing, with rwl_en driven through a kit buffer and
held high for 7 ns, and sae loaded like the control's done gate and lat NOR with lat on 16 columns (plain ngspice
decks, outside the repository). The columns "before" are the inverter of commit 1a9f876, the others commit 30b8936.
The energy is the charge that the three precharge devices return to the replica bitline, times VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - sae at code 0, before / after (ns)
     - sae at code 7, before / after (ns)
     - Lowest rbl, after (V)
     - rbl energy, before / after (pJ)
   * - tt
     - 1.575 / 1.577
     - 2.393 / 2.393
     - 0.389
     - 0.547 / 0.415
   * - sf_cold
     - 2.226 / 2.232
     - 3.550 / 3.554
     - 0.090
     - 0.365 / 0.325
   * - fs_cold
     - 2.382 / 2.378
     - 3.616 / 3.611
     - 0.397
     - 0.384 / 0.275

Before the change the replica bitline reached 0 V in these runs. After it, det and det_out stayed within 1 mV of
VDD for the rest of the access at all three corners, and at ff_hot (1.95 V, 105 C) with rwl_en held high for 29 ns
rbl rose only from 0.489 V to 0.505 V, far under the detector's trip. The detector trips well above these levels
(0.53 VDD at tt), but det_out reaches half of VDD only about 0.27 ns after rbl crosses the trip, because rbl falls
slowly, and ending the row from an earlier point would have to load the detector's copy of the sense path. The
saving is therefore smaller than ending the row at the trip would give.

The read bench on the extracted column at the same commit (``signoff sim signoff/sram16x16.toml read --corner
CORNER -j 1 --samples 0``) returned trim code 1, 0 glitch bits and 0 read errors at every corner run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Read access (ns)
     - BLB difference at sae (x VDD)
   * - tt
     - 1.8783
     - 0.9563
   * - ss_cold
     - 3.925
     - 0.9971
   * - sf_cold
     - 2.8274
     - 1.0025

The power-up bench at the same commit read 0 bit errors at fs_cold and ss_cold, with the stray access ended
2.91 ns and 3.66 ns after the start.
The energy bench at tt at the same commit read 10.479 pJ for a toggling read (10.291 pJ for a read of 0xFFFF after
0xFFFF) with 0 read errors, against 10.56 pJ in the last recorded run, so the row read_energy stays missed.

Sense inverter at half width
----------------------------

The sense inverter went from 0.84 um to 0.42 um in both devices, keeping their lengths, so that its gate takes less
of BLB and its crossbar less of a read. Its copies in the replica detector and the replica bitline's load follow,
since they instantiate the same subcircuit. The first layout with the narrower devices failed Magic's and KLayout's
metal1 spacing (met1.2, six places near the sense PMOS, ``signoff run signoff/sram_column.toml``): the gate contact
of a narrower device sits 0.42 um lower, and its jogged metal1 stub then ran beside the next device's drain contact.
The stub's jog went from 0.75 um to 0.6 um, and the column passed DRC and LVS.

The trip follows the width ratio, which is unchanged. The sense trip bench on the extracted column gave 0.5232 VDD at
tt, 0.5329 at ss_cold, 0.5343 at ff_hot, 0.6079 at fs_cold and 0.4795 at sf_cold (``signoff sim
signoff/sram16x16.toml sense_trip --corner CORNER -j 1 --samples 0``, commit cd0733e), all under the row's 0.65
VDD. BLB's capacitance in the column read bench fell from 54.07 fF to 51.16 fF at tt, and the fall from RWL to
half of VDD from 0.572 ns to 0.549 ns (``signoff run signoff/sram_column.toml``, same commit). The energy bench at
tt gave 10.238 pJ against 10.556 pJ, with 6.160 pJ in the columns against 6.422 pJ and 1.146 pJ in the sense timing
against 1.196 pJ (extracted column, same commit).

The narrower inverter drives the capture's master more slowly, and its copy in the detector delays sae by as much,
so the read access grew at the slow corner: 4.221 ns at ss_cold against 3.944 ns in the CI run of commit 2e6f9fa,
and 4.156 ns to 4.402 ns over the 10 mismatch samples against 4.132 ns at worst before (``signoff sim
signoff/sram16x16.toml read --corner ss_cold -j 4 --samples 10``, same commit). The worst sample, 8, leaves 0.098 ns
of the 4.5 ns row. Sample 3, whose weak cell in word 14 read wrong before the capture's pass gate was widened, read
every bit right at 4.263 ns, and the BLB difference at sae stayed between 0.993 and 1.004 VDD. The march read back
every word at sf_cold and fs_cold (``signoff sim signoff/sram16x16.toml march --corner CORNER -j 1 --samples 0``,
same commit). The capture with one clock that the read energy needs will set this margin again.

The clean-clone CI run of commit 7e720c0, which also ends the replica wordline at its detector, drew its mismatch
samples in another order, because the replica row gained four devices, and sample 2 read in 4.510 ns at ss_cold,
over the 4.5 ns of read_access_mismatch (samples from 4.150 ns to 4.510 ns, nominal 4.199 ns). The half-width
inverter therefore leaves dies over the row at ss_cold, and the earlier ten samples passed only by their draw. It is
taken back to 0.84 um in both devices, and the column's layout with it, until the capture with one clock gives back
the time. The replica wordline ended at its detector is kept.

The replica wordline ended at its detector was taken back as well. In the clean-clone CI run of commit 2d66f37 the
model bench at sf_cold stopped with "the sense-enable delay does not grow with the code": in its sense timing block
run at one of its four points around the corner, sae came 1.33 ns after rwl_en at code 7 against 2.29 ns at code 0,
so the replica row cut by det_b let an early sae through at that point, which the block runs at tt, sf_cold and
fs_cold with the wordline held high had not shown. Every other row of that run was met, the read access with
mismatch at ss_cold from 3.885 ns to 4.232 ns over the samples, which the replica's four new devices had drawn in
another order. The row enable is the inverter again until the cut can be shown sound at every point of the model
bench's block runs.

Capture with one clock
----------------------

The master-slave capture, with three clock phases in every column, is replaced by one latch a column: a clocked
inverter from the sense output to the storage node x, a clocked keeper from dout back to x, and the output inverter.
A pulse on lat from sae opens it, and one local inverter in each column makes lat_b. A bit that reads the value it
holds moves no node of the latch. The sense inverter went to half width (0.42 um in both devices), since it now
drives only the latch's two data gates, and the detector in the sense timing is the sense output itself, loaded by
copies of those two gates. The baseline before the change was 10.556 pJ at tt (commit 9db53f1, with the shares in
the README).

The first pulse ran from sae until the done state was set, through an AND of sae and done_b. On the schematic the
energy bench at tt read 48 bits wrong, every read returning 0x0000 (``signoff sim ... energy --corner tt
--schematic -j 1 --samples 0``, commit 4e6d45d): the done gate follows sae within 0.15 ns, and no latch flipped. A
buffer on done_b gave 0 errors and 4.129 pJ on the schematic, but on the extracted column the bench again read 48
bits wrong (working tree of commit 28f3fcf). A copy of that energy deck with the internal nodes saved (plain
ngspice with signoff's start-up file) showed lat rising 0.3 ns after sae through the 16 columns' gates and wire and
peaking at 0.91 V before the delayed done state cut it, with x still at VDD. The pulse's end is now timed from lat
itself: a buffer from lat sets a held state (an o21a, cleared while clk is high) whose inverse ends the AND, so the
pulse stays about two gate delays and an o21a wide after lat has risen, however slowly it rises. The energy bench at
tt then read every word right, at 6.026 pJ (extracted column, commit 25928ca).

The pulse must stay wide enough for a latch to flip at sf_cold. In the model bench's sense timing block
run at sf_cold (``signoff sim ... model --corner sf_cold -j 1 --samples 0``, commit 7958cbe), at sf, 1.5 V and
-40 C, lat reached half of VDD 0.52 ns after sae, stayed above it for 0.83 ns and peaked at 1.394 V (93% of VDD)
over the copy of 16 columns' lat load, and at 1.8 V and 27 C it stayed above half of VDD for 0.44 ns and peaked at
1.702 V. The bench stops if lat peaks under 90% of VDD at any point. The march at sf_cold on the extracted column
read back every word at code 1 (``signoff sim ... march --corner sf_cold -j 1 --samples 0``, commit 1e961ca,
whose circuits are those of commit 7958cbe).

The read bench then printed no access time ("dout1 moved before the capture edge"), since dout now changes while
the latch is open and the closing edge follows it. The access time is still taken to latched data, the later of
the slowest dout at 50% and the closing edge, and every dout edge must now follow the opening edge, so that dout
still moves only once the new word is latched at sae. The model bench's block runs copy the control's pulse gates
and give the model the opening edge (t_open) beside the closing edge (t_lat).

Replica wordline ended by a latched detector
--------------------------------------------

The replica row was driven through a NAND of rwl_en and a state that det sets and rwl_en clears, so that a replica
bitline left near the trip could not raise the row again. Block runs of the schematic sense_timing beside the
unchanged one (rwl_en held high for 7 ns, codes 0 and 7, plain ngspice decks at 1.8 V and 27 C at four processes)
showed the replica bitline's lowest level at 0.12 V to 0.33 V against 0 V, so it still swung 1.47 V to 1.68 V of
1.8 V, and sae came 20 ps to 30 ps later at both codes. The row falls only after det has crossed half of VDD, the
latch and the NAND have switched and the row driver has pulled 16 gates down, and by then the bitline has passed the
trip by most of its remaining swing. The saving, under a fifth of the bitline's charge, did not justify the later
sae, and the change was not kept.

Replica loaded like two columns
-------------------------------

With the capture latches open for the lat pulse after sae, the replica no longer needs to lag a column by half its
discharge time to cover a weak cell: a cell whose BLB reaches the trip before the pulse ends is read right. The
replica bitline now carries two columns' load on its two reading cells and falls at a column's rate, and its wire is
1.44 fF a cell, from the BLB wiring of the redrawn column (23.0 fF over 16 cells). The energy bench at tt gave
5.8285 pJ with 0 read errors, against 6.0262 pJ with three columns' load (extracted column, commit 1e961ca, which
also takes the local lat inverter's PMOS and the pre_b and blb_clr buffers to the minimum). The read bench at
ss_cold returned code 1 and read every bit right, with 3.1298 ns of read access and 0.953 VDD of BLB difference at
sae (``signoff sim ... read --corner ss_cold -j 1 --samples 0``, same commit). Its 10 mismatch samples, each with its own search,
all returned code 1 and read every bit right, with read access from 3.044 ns to 3.320 ns and BLB difference at sae
from 0.734 VDD to 0.961 VDD (``signoff sim ... read --corner ss_cold -j 3 --samples 10``, commit 7958cbe, whose
circuits are those of commit 1e961ca), against 4.132 ns at worst before the redraw. The hold leakage at ff_hot fell
from 8.01 nA to 4.861 nA a bit, under the 5 nA stretch goal, with no hold errors (``signoff sim ... leakage --corner
ff_hot -j 1 --samples 0``, commit 01a8a3c), since the replica and the capture hold fewer devices.

Starving device at minimum length no longer caught
--------------------------------------------------

The planted fault that draws the trim steps' starving NMOS at minimum length was caught by trim_step_min in the CI
runs of the previous cut. In the clean-clone CI run of commit 6242071 it shortened the steps at tt to 0.0877 ns to
0.0971 ns, against 0.1137 ns to 0.1200 ns without it, so the smallest step stayed above the row's 0.08 ns and no
row went from pass to fail. Without the fault the smallest step is 0.1137 ns, against 0.1035 ns in the CI run of
commit 2e6f9fa, and the same fault then took it under 0.08 ns. The cause of the rise was not isolated. The fault
stays in, and it stands in signoff/pending as a planted fault that is not caught. Every other row of that run was
met or pending, the read energy at 5.8285 pJ, and the run took 2867 s.
