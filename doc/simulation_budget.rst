Simulation budget
=================

A sign-off run simulates every bench of ``signoff/asscyc10.toml`` once for each corner that one of its rows names and once for each mismatch sample at the typical corner. CI runs the whole sign-off on 8 cores within 60 minutes, which is about 7 CPU-hours for every configuration together. The converter bench is the longest run of the set, so it starts first.

The converter's CPU figures below are the ones that the converter bench printed (cpu_s, the CPU time of its ngspice processes) in a clean-clone sign-off run of every configuration on this machine, with the residue amplifier core extracted from its layout. That run is named "the sign-off run" here. The other benches print no CPU figure, so their figures come from one ``signoff sim`` of the bench at the typical corner (user and system time of the whole command), each named in the table. The wall time of the whole sign-off is given below the table.

Runs and CPU time
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 22 12 24

   * - Bench
     - Runs in one sign-off run
     - CPU a run
     - CPU in the sign-off run
     - Run that gave the CPU figure
   * - converter
     - 7: four corners, and three mismatch samples at typical
     - 1,976 s typical, 2,826 s slow_cold, 1,975 s slow_hot, 2,125 s fast_hot; 2,017, 1,986 and 2,359 s in samples 1 to 3
     - 15,264 s
     - the sign-off run, extracted core
   * - residue
     - 12: four corners, and eight mismatch samples at typical
     - 484 s, against 703 s for the earlier deck in a run beside it
     - about 5,800 s
     - ``signoff sim`` at typical, extracted core
   * - supply
     - 1: typical
     - 272 s
     - 272 s
     - ``signoff sim`` at typical, schematic core, the OpenSTA power run included
   * - recovery
     - 1: typical, eight processes side by side
     - 1,153 s
     - 1,153 s
     - ``signoff sim`` at typical, schematic core
   * - comparator
     - 5: slow_cold and fast_hot, and three mismatch samples at typical; 2 more for the planted comparator fault
     - 472 s
     - about 3,300 s
     - ``signoff sim`` at fast_hot
   * - loop
     - 4: four corners
     - under 30 s
     - under 120 s
     - ``signoff sim`` at typical, extracted core
   * - startup
     - 4: four corners
     - 10 s
     - 40 s
     - ``signoff sim`` at slow_cold
   * - noise
     - 4: four corners
     - not measured
     - not measured
     -
   * - total
     - 38, and two reruns for the planted fault
     -
     - about 26,000 s, 7.2 CPU-hours
     -

signoff/ra_core.toml adds the loop bench at four corners on the extracted core, the kit's DRC, LVS and a C-only extraction of the drawn core, and the planted layout fault, which LVS catches. Together they take about three minutes of wall time.

In the sign-off run the signoff run of signoff/asscyc10.toml took 73 min 42 s of wall time, 3,834 s of it in the spec check's simulations and 588 s in the planted comparator fault, and that of signoff/ra_core.toml 40 s. The whole ``.ci/run`` took 74 min 44 s on 8 cores, against the 60 minutes that the plan allows. The converter runs fill seven slots of four processes each for the first half hour, so about 28 processes share the 8 cores and the residue, supply and comparator runs wait or slow down behind them.

CPU time depends on how many other simulations share the cores: the two converter runs simulated the same conversions with the same raw codes, from decks that differ only in a stop 0.5 ns later, and one took 16 % more CPU time than the other. Before the changes described below, the converter bench took 2,824 s in a run of the same command and 2,403 s in a rerun of its eight decks, four side by side (tester processes 280 to 304 s each, DC processes 302 to 323 s each), on the same machine under similar load, and 3,829 s in an earlier sign-off run, in which about thirty simulations shared eight cores. Run at the same time, so that both saw the same load, the process of tester inputs +0.16 V and +0.175 V took 327 s with the earlier deck and 208 s with this one. The plan allows 1,900 s for one converter run, which one of the two runs met and the other did not. The converter at the other corners and in the mismatch samples is not measured yet, so its share of a sign-off run is not given.

Converter run
-------------

The converter bench simulates eight tester conversions, two to a process in four processes side by side, then eight DC conversions at the trim word in the same way. Each process starts from an operating point with reset asserted, releases the reset, and raises start at its third clock edge. About 90 % of the CPU time goes into loading the device models, mostly the PSP models of 997 MOSFETs (793 in the macro, 456 of them in the comparators, and 204 in the kit buffers), so the cost of a run follows its Newton iterations.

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
