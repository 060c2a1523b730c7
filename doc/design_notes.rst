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
