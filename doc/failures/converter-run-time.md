# Converter run time

The first converter runs advanced about 6 us of simulated time a minute, so a run of sixteen conversions (800 us) would have taken over two hours of CPU time.

Cause: about 1,000 PSP transistors are evaluated at every Newton iteration (9 to 13 ms an iteration), and ngspice cuts the truncation-error tolerance trtol from 7 to 1 once the circuit holds XSPICE devices, which the co-simulated logic and its bridges are. A 30 us profile at reltol 1e-4 took 10,398 iterations.

Fix: the converter deck sets `xtrtol=7` in its .spiceinit, solves with KLU and relaxes reltol to 1e-3, which cut the iterations of the same 30 us to 6,444. At 1e-3, two runs then stopped with "timestep too small" a few nanoseconds after a comparator strobe (48.25 us in a typical tester chunk, with 1 ns and with 100 ns bridge delays alike). A shunt of 1 Tohm on every node (`rshunt=1e12`) let that chunk run through, as did reltol 5e-4 or a looser vntol. The shunt was kept: it only gives the floating top plates and comparator gates a DC path, with time constants of 50 ms and more. The residue bench keeps reltol at 1e-4 and judges the amplifier's accuracy. The conversions run two to a process, side by side, each process from its own start. The CPU time of a converter run is still about an hour, so the bench's time-out is 90 minutes.

A digital clock (d_osc) in place of the analog clock source cut the time points of a 32 us run by half and its iterations by a fifth. The logic then logged "time reversal ... in Icarus Shim VPI" wherever ngspice rejected a time step after a clock event, and one conversion came out with a step code four units wrong. The deck went back to the analog clock source, with which no time reversal was seen.

The shunt did not cure every case: at fast_hot a tester chunk stopped at 4.41 us, in idle before its first conversion, while the same deck run by hand went through. A chunk that stops with "timestep too small" is therefore run once more at the kit's reltol of 1e-4, and its first log is kept beside the second.

Starting from an operating point did not remove the stops: in the first sign-off run after that change, six of 28 tester chunks stopped with "timestep too small ... cause unrecorded" a few nanoseconds after the clock edge that closes the DAC switches (cycle 16 or 41), at reltol 1e-3. Each was run again at reltol 1e-4. The cause, some breakpoint or event that the co-simulated logic and its bridges place within 1e-19 s of another, was not found.

A rerun at reltol 1e-4 did not always help either: in two mismatch samples and in one typical DC chunk its operating point failed (gmin stepping failed, the initial time point stopped). The same decks at reltol 5e-4 converged and ran past the points where 1e-3 had stopped. A chunk that stops is therefore run again at 5e-4, and then at 1e-4, and every earlier log is kept as ngspice.attemptN.log.

## Time-outs under a full machine

The sign-off run starts eight benches at once, and each converter bench runs four ngspice processes side by side, so about thirty processes share eight cores and every run takes three to four times its CPU time in wall time. The recovery bench then simulated three conversions in one process. In a `signoff sim` of that bench while a sign-off run loaded the machine, the process stopped with "timestep too small" at 156.8 us, its rerun at reltol 5e-4 started from zero, and the bench passed its 60 minute time-out, which fails the check.

Fix: the recovery bench runs four short processes side by side (a reference conversion, the reset run of two conversions, and one conversion from each drifted start), so that its longest process holds two conversions instead of three. The time-outs of the command and long deck benches were raised (converter 150 minutes, residue and recovery 120, supply and comparator 90), because a time-out only guards against a hung run and the sign-off run is bound by its total CPU time, an estimated 12 CPU-hours.

## Over the plan's CPU budget

The plan allows one converter run at typical 1,900 s of CPU time. With every rising clock edge resolved, no falling-edge breakpoints, a lead-in of three edges, trapezoidal integration and a largest step of 500 ns, two runs took 2,081 s and 1,791 s against 2,824 s and 2,403 s for the deck before those changes, all at typical on the schematic while other simulations shared the machine, so the budget was met in one run and missed in the other. Run at the same time, one process of two tester conversions took 208 s against 327 s. doc/simulation_budget.rst lists the settings that were measured and why the looser ones were not kept: a reltol of 1.5e-3 or a trtol of 10 cut the Newton iterations by 6 to 8 % but moved a 345 mV residue by 44 to 45 uV.

What remains is about 24 time points in every clock cycle, set by the breakpoints of the clock ramp and of the bridges' output ramps, after each of which the simulator restarts its step at a tenth of the last one. The circuit was not changed to save time. A shared input selection at the flash's input, with one switch a side from the shared node to each comparator's plate, would leave 46 fewer MOSFETs (951 instead of 997). In a one-conversion deck at typical, a copy of the flash with that selection took 13,712 Newton iterations against 13,716 for the flash as drawn, and its CPU time was within the 5 % by which two runs side by side differ, so it would save about the share of devices, some 4 % or 80 s of a run. The shared switches see the eight comparator plates, 1.2 pF of input capacitors and 0.2 pF of plate capacitors a side, so they must be about eight times wider than a comparator's own switch to settle as fast, and the first-step residue of that copy moved by 45 uV. Its charge injection is common to all eight comparators and shifts every threshold alike, which the redundancy absorbs, while the per-comparator switches that remain still carry each comparator's own mismatch. Kickback changes little, because each plate already reaches the common input or output net through its own switch while sampling, and sits on its tap during the decision in either scheme. The saving does not justify a change to the flash.
