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
20 ps to 50 ps, and only the runs judged on logic levels (the search, the march, leakage, retention, power-up)
use 0.2 ns to 1 ns.

Data lost at low temperature
----------------------------

Several runs at 1.5 V and low temperature return whole words as 0x0000 or 0xFFFF, while the same benches pass at
tt, ff_hot and fs at 1.95 V and 105 C:

- the march at ss_cold, fs_cold and sf_cold, with the searched code 1: 160, 64 and 80 bit errors, each failing
  word wrong in both of its reads;
- the leakage bench at fs, 1.5 V and -40 C (a run outside the configuration's rows): 32 bits after the 20 us hold;
- the retention bench at ss and 0 C: 40 bits with vret at 1.2 V, and 32 bits with vret left at 1.5 V, so the
  lowered supply is not the cause;
- the power-up bench at fs_cold: word 0 reads 0xFFFF for 0x5555 (8 bits), while tt, ss_cold, sf_cold and ff_hot
  pass;
- a whole-macro deck at ss_cold that writes all 16 words and reads them back with code 1: 24 bits.

A deck that writes and reads words 4 to 10 at ss_cold with code 7 and no hold returns every word. In the decks at
ss_cold, Q of a cell storing 0 sits 0.13 V to 0.33 V below ground after its write, because WWL couples it down
through M4 as it falls and only the leakage of M4 restores it, which is slow at -40 C. The cause of the lost words
is not settled yet, and the row march stays open at the cold corners until it is.
