Simulation budget
=================

A sign-off run simulates every bench of ``signoff/asscyc10.toml`` once for each corner that one of its rows names and once for each mismatch sample at the typical corner. CI runs the whole sign-off on 8 cores within 60 minutes, which is about 7 CPU-hours for every configuration together. signoff starts the benches in the order of the configuration, eight at a time, so the seven converter runs and the supply run start first.

The figures below come from the sign-off run, a clean-clone ``.ci/run`` on this machine, in which every bench simulates the residue amplifier core extracted from its layout with its parallel fingers merged. The converter and recovery benches print the CPU time of their ngspice processes, and the residue deck prints ngspice's own analysis time. For the other benches the table gives the wall time of each run from its folder's files, which is close to its CPU time because each is a single process. CPU time rises with the load: the residue run at typical, which shared the cores with the seven converter runs and their 28 processes, took 962 s, and the same deck took 274 s in a run alone.

Runs and CPU time
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 26 14

   * - Bench
     - Runs in one sign-off run
     - CPU or wall time a run
     - Total
   * - converter
     - 7: four corners, and three mismatch samples at typical
     - 1,993 s typical, 1,968 s slow_cold, 1,883 s slow_hot, 2,184 s fast_hot; 1,995, 1,963 and 1,992 s in samples 1 to 3 (CPU)
     - 13,978 s
   * - residue
     - 12: four corners, and eight mismatch samples at typical
     - 962 s typical, 411 to 504 s at the other corners, 393 to 448 s in the samples (analysis time)
     - 5,649 s
   * - supply
     - 1: typical
     - 250 s (CPU of the transient), 944 s wall with the OpenSTA power run while the converter runs shared the cores
     - about 250 s
   * - recovery
     - 1: typical, eight processes side by side
     - 1,353 s (CPU)
     - 1,353 s
   * - comparator
     - 5: slow_cold and fast_hot, and three mismatch samples at typical; 2 more for the planted comparator fault
     - 558 to 637 s (wall)
     - about 4,100 s
   * - startup
     - 4: four corners
     - 222 to 276 s (wall)
     - about 1,000 s
   * - loop
     - 4: four corners
     - 26 to 48 s (wall)
     - about 150 s
   * - noise
     - 4: four corners
     - 18 to 23 s (wall)
     - about 85 s
   * - total
     - 38, and two reruns for the planted fault
     -
     - about 26,600 s, 7.4 CPU-hours
   
The signoff run of signoff/asscyc10.toml took 59 min 26 s: 3,168 s for the rows and 398 s for the planted comparator fault, whose two comparator runs end the run with six cores idle. signoff/ra_core.toml adds the loop bench at four corners on Magic's own extraction, the kit's DRC, LVS and a C-only extraction of the drawn core, and the planted layout fault, 33 s in all. The whole ``.ci/run`` took 60 min 39 s on 8 cores. With the comparator bench cut to four steps and the two configurations run side by side, a second clean-clone run took 58 min 17 s, the asscyc10 signoff run 57 min 18 s with 316 s for the planted fault.

Magic extracts every finger of a multi-finger transistor as its own instance, 228 transistors in the core against 43 in its schematic. ``make layout`` therefore merges the parallel fingers of the extraction into one instance with m (python/merge_parallel.py), which the benches of signoff/asscyc10.toml simulate, 59 transistors in the core. Run side by side on the same residue deck, the merged extraction took 510 s of CPU and the unmerged one 703 s, with error_mv of 0.00832 and 0.00836 mV and every DAC level within 0.0001 LSB.

Converter run
-------------

The converter bench simulates eight tester conversions, two to a process in four processes side by side, then eight DC conversions at the trim word in the same way. Each process starts from an operating point with the reset's switch settings and bank B cleared, releases the reset, and raises start at its third clock edge. About 90 % of the CPU time goes into loading the device models, mostly the PSP models of 1,013 MOSFET instances (809 in the macro with the merged extraction of the core, 456 of them in the comparators, and 204 in the kit buffers), so the cost of a run follows its Newton iterations.

Every rising clock edge costs about 24 time points even in a cycle where only the CMFB refresh switches: five within the 2 ns clock ramp, four more until the end of the bridges' 1 ns output ramp, and about fifteen while the step grows back from a tenth of a nanosecond to a few hundred nanoseconds. Cycles with a strobe or a bank change take 30 to 44. The falling clock edge drives nothing analog, so the clock falls linearly over the rest of the cycle and places no breakpoint of its own. Every rising edge has a time point at the end of its ramp, and the logic sees it within 0.6 ns of its 0.5 V crossing.

The deck's clock and integration settings were chosen in one-conversion decks at typical on the schematic, four run side by side, with tester input +0.025 V at trim 0 and DC input -0.7125 V at trim +9. Each row changes the deck of the row above it unless it says otherwise. trtol is set through ngspice's xtrtol, which takes its place in a circuit with XSPICE devices.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Deck
     - Newton iterations
     - CPU
     - Raw code and first-step residue
   * - pulse clock, gear, lead-in of 15 edges, +0.025 V
     - 20,768
     - 179 s
     - 0x634644, 99.0612 mV, 21 of 118 rising edges stepped over
   * - the same pulse started on its falling edge
     - 20,924
     - 177 s
     - 0x634644, 99.0768 mV, no edge stepped over
   * - PWL clock with a slow fall, trapezoidal
     - 15,204
     - 156 s
     - 0x634644, 99.0738 mV
   * - and a lead-in of three edges
     - 13,721
     - 139 s
     - 0x634644, 99.0749 mV
   * - and a largest step of 500 ns (the deck as used)
     - 13,571
     - 135 s
     - 0x634644, 99.0728 mV
   * - the deck as used with abstol 1e-10
     - 13,467
     - 129 s
     - 0x634644, 99.0729 mV; not used, 0.8 % fewer iterations
   * - the deck as used with reltol 2e-3
     - 11,388
     - 113 s
     - 0x444254, 99.0897 mV; not used
   * - the deck as used with trtol 10
     - 12,694
     - 136 s
     - 0x444254, 99.0733 mV; not used
   * - the deck as used, -0.7125 V at trim +9
     - 13,716
     - 148 s
     - 0x334360, 345.1581 mV
   * - and trtol 10
     - 12,914
     - 123 s
     - 0x334360, 345.1133 mV; not used
   * - and reltol 1.5e-3
     - 12,605
     - 126 s
     - 0x334360, 345.1143 mV; not used

The input of +0.025 V leaves a first-step residue 0.9 mV below the nominal +0.1 V threshold of the second step, so that decision flips with small numerical changes. The flipped raw code 0x444254 takes one unit more in the second step and four fewer in the third, and differs in the last two steps as well. The two raw codes lie 0.25 LSB apart untrimmed and both give code 528. Looser tolerances moved the larger residue by 44 to 45 uV, and the gear method with the new clock stopped once with "timestep too small" 50 ns after a clock edge, so neither is used. The charge tolerance stays at its default.

Tighter tolerances give a larger first-step residue for -0.7125 V at trim +9: 345.1955 mV with gear and 345.2080 mV with the trapezoidal method at reltol 3e-4. The deck as used gives 345.1581 mV, the earlier deck with its edges corrected 345.1417 mV and the earlier deck as it was 345.0868 mV. A reltol of 1e-4 could not be tried, because the operating point of this deck fails at that tolerance.

In the converter run at commit 2f7c001, fifteen of the sixteen raw codes equal those of the earlier deck, all eight DC codes among them, and the trim word is +9 in both. The tester input +0.175 V gives 0x354245 instead of 0x254245: its fifth residue, which the last decision compares with -0.3 V, is -299.3 mV in this deck and -301.1 mV in the earlier one, and the two raw codes differ by 0.125 LSB and give the same code 624. The first-step residues of the sixteen conversions moved by 9 to 71 uV. For the two inputs of the table above, the corrected clock edges alone moved them by +15.6 uV and +54.9 uV, against +11.6 uV and +71.4 uV in all.
