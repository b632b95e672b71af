Simulation budget
=================

A sign-off run simulates every bench of ``signoff/asscyc10.toml`` once for each corner that one of its rows names and once for each mismatch sample at the typical corner. CI runs the whole sign-off on 8 cores within 60 minutes, which is about 7 CPU-hours for every configuration together. signoff runs eight bench runs at a time and starts them in the order of their rows, so the converter and supply runs start first and the benches of the project's own rows (recovery, comparator) come last.

The figures below come from the sign-off run, a clean-clone ``.ci/run`` on this machine of the commit named in the README's results, in which every bench simulates the residue amplifier core extracted from its layout with its parallel fingers merged. The converter, model and recovery benches print the CPU time of their ngspice processes. For the deck benches the table gives the wall time of each run from its folder's files, which is close to its CPU time because each is a single process on a machine that is never oversubscribed by more than a few processes.

Every ngspice process that a command bench starts first takes one of eight machine-wide slots (python/slot.py) and holds it until it exits. Without the slots the seven converter runs put 49 processes on the 8 cores, and a typical converter run took 2,528 s of CPU against 2,090 s with the machine to itself (doc/failures/ci-wall-time-model.md).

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
     - 1,526 s typical, 2,299 s slow_cold, 1,894 s slow_hot, 1,837 s fast_hot; 2,308, 1,679 and 1,866 s in samples 1 to 3 (CPU, of which 119 to 160 s is the model's extraction)
     - 13,409 s
   * - model
     - 12: four corners, and eight mismatch samples at typical
     - extraction 119 to 180 s and Icarus 41 to 46 s (CPU)
     - about 2,300 s
   * - residue
     - 12: four corners, and eight mismatch samples at typical
     - 333 to 561 s (wall)
     - about 5,070 s
   * - supply
     - 1: typical
     - 205 s (wall, with the OpenSTA power run)
     - about 205 s
   * - recovery
     - 1: typical, eight processes
     - 1,086 s (CPU)
     - 1,086 s
   * - startup
     - 4: four corners
     - 179 to 243 s (wall)
     - about 810 s
   * - comparator
     - 5: slow_cold and fast_hot, and three mismatch samples at typical
     - 73 to 133 s (wall)
     - about 560 s
   * - loop
     - 4: four corners
     - 31 to 43 s (wall)
     - about 150 s
   * - noise
     - 4: four corners
     - 17 to 26 s (wall)
     - about 85 s
   * - flow
     - 1, no corner
     - 495 s (CPU on 2 threads, 429 s wall)
     - 495 s
   * - logic
     - 1, no corner
     - 3 s of Icarus (5 s wall)
     - 5 s
   * - total
     - 52 runs, and the planted faults
     -
     - about 24,200 s, 6.7 CPU-hours

The planted faults rerun their rows in copies of the project after every row has run: the comparator fault two comparator runs, the DAC reference fault four model runs, two at a time, and the logic fault one logic run. signoff/ra_core.toml runs beside it: the kit's DRC, LVS and a C-only extraction of the drawn core, the loop bench at four corners on Magic's own extraction, and the planted layout fault. The wall times of the last sign-off run are in the README.

A later clean-clone run of commit 0cb2696, with the same benches, took 62 min 4 s in all and 60 min 42 s for signoff/asscyc10.toml (3,368 s of rows, 273 s of planted faults). Its seven converter runs took 15,163 s of CPU against 13,409 s, with five processes run again after a time-step stop in both runs, so the budget has no margin against the run-to-run spread of this machine.

Converter run
-------------

The converter bench simulates eight tester conversions, two to a process in four processes side by side, then eight DC conversions at the trim word in the same way. The model's extraction runs beside the tester conversions, and the model converts the same sixteen inputs in Icarus at the end. Each process starts from an operating point with the reset's switch settings and bank B cleared, releases the reset, and raises start at its third clock edge. About 90 % of the CPU time goes into loading the device models, mostly the PSP models of 1,013 MOSFET instances (809 in the macro with the merged extraction of the core, 456 of them in the comparators, and 204 in the kit buffers), so the cost of a run follows its Newton iterations.

Every rising clock edge costs about 24 time points even in a cycle where only the CMFB refresh switches: five within the 2 ns clock ramp, four more until the end of the bridges' 1 ns output ramp, and about fifteen while the step grows back from a tenth of a nanosecond to a few hundred nanoseconds. Cycles with a strobe or a bank change take 30 to 44. The falling clock edge drives nothing analog, so the clock falls linearly over the rest of the cycle and places no breakpoint of its own. Every rising edge has a time point at the end of its ramp, and the logic sees it within 0.6 ns of its 0.5 V crossing.

The deck integrates with the trapezoidal method and KLU at reltol 2e-3, with a 1 TOhm shunt on every node. A process that stops with "timestep too small" runs again at reltol 1e-3, then 5e-4, then with the header's gear and reltol. In the sign-off run five processes ran again: two at slow_cold, one at slow_hot and two in sample 1, which is why the slow_cold and sample 1 runs cost about 450 s more than the others. Against reltol 1e-3, a typical run on a fully loaded machine took 1,764 s of CPU against 2,528 s, the trim word moved from +4 to +3 and the INL from 0.395 to 0.455 LSB, and the recovery bench gave the same three figures.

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
   * - and a largest step of 500 ns (the deck at reltol 1e-3)
     - 13,571
     - 135 s
     - 0x634644, 99.0728 mV
   * - the same deck with abstol 1e-10
     - 13,467
     - 129 s
     - 0x634644, 99.0729 mV; not used, 0.8 % fewer iterations
   * - the same deck with reltol 2e-3 (the deck as used)
     - 11,388
     - 113 s
     - 0x444254, 99.0897 mV
   * - the same deck with trtol 10
     - 12,694
     - 136 s
     - 0x444254, 99.0733 mV; not used
   * - the deck at reltol 1e-3, -0.7125 V at trim +9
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

The input of +0.025 V leaves a first-step residue 0.9 mV below the nominal +0.1 V threshold of the second step, so that decision flips with small numerical changes. The flipped raw code 0x444254 takes one unit more in the second step and four fewer in the third, and differs in the last two steps as well. The two raw codes lie 0.25 LSB apart untrimmed and both give code 528. Looser tolerances moved the larger residue by 44 to 45 uV, 0.03 LSB at the input.

Model bench
-----------

The extraction runs five decks, at most three side by side: the forced-code residue points of both banks as two transients of about 60 s of CPU each, the threshold bisection of the flash (about 34 s), the .noise of the amplify network (about 9 s) and a short deck for the unit capacitor and temperature. The Icarus part then converts 128 tester conversions, a ramp of 16,640 conversions and a sine of 4,096 conversions in about 43 s of CPU, with the control logic as a Yosys elaboration of the source. The two residue halves start from their own operating points. At typical they gave every gain, level and offset within 1.2e-6 of one transient over all twelve points, and the slew rate within 4 ppm (signoff sim, extracted core).
