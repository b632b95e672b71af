# asscyc10

asscyc10 is a 10-bit, 20 kS/s cyclic ADC hard macro for the housekeeping channel of a power-management chip on IHP SG13G2. It converts a ±0.8 V differential input from a 1.2 V supply. One residue amplifier and two matched capacitor banks resolve the input in a sampling phase and five residue steps, and eight comparators decide each step.

The residue amplifier uses the half-scale residue transfer characteristic with a residue gain of 4, r = 4 (v - k Vr/4) with k = -4 ... 4 and Vr = 0.8 V. Every input within ±0.8 V leaves a residue within ±0.4 V differential, half the input range, so the low-current folded-cascode OTA never works near its swing limits. The conversion control combines the six step codes with a 6-bit radix trim word, which is a pin, and a Python procedure computes that word from tester conversions on either side of the +0.1 V first-step transition.

```
                 +-------------------------- asscyc10_analog ---------------------------+
 vinp, vinn ---->| bottom_switches A --+                                                |
                 |                     +--> cap_bank A --+                              |
 vrefp, vrefn -->| bottom_switches B --+                 +--> ota --+--> outp, outn --+--+
                 |                     +--> cap_bank B --+     cmfb |                   |  |
 vcm, iref ----->| bias (vcmi, vcmc, OTA bias)           ra_core    |                   |  |
                 |                                                  v                   |  |
                 | flash: ladder + 8 comparator <-- input (step 1), OTA output (later) <-+  |
                 +------------------------------|------------------^--------------------+  |
                                          cmp[7:0]    switch enables (kit buffers)          |
                 +------------------------------v------------------|---------------------+  |
 clk, rst_n ---->| asscyc10_ctrl: sequencer, code combiner with trim[5:0]                 |  |
 start --------->|                                                 --> code, raw, done    |  |
                 +------------------------------------------------------------------------+
```

## Results

Every figure below comes from a simulation of the schematic (no layout has been drawn yet), at the corner named. Rows that are not met, and parts not built yet, are listed in signoff/pending.

| Row | Limit | Result | Run |
|---|---|---|---|
| inl_typical: INL of 8 DC inputs after trim | ±1 LSB | 0.00 LSB: all eight codes equal the ideal ones (trim word +9); the inputs sit on code centres, so this shows every code within ±0.5 LSB | converter bench, schematic, typical, in the sign-off run; 3,829 s of CPU time |
| inl_corners | ±2 LSB | 0.00 LSB at every corner: typical (trim +9), slow_cold (+7), slow_hot (+16), fast_hot (+15) | converter bench, schematic, every corner, in the sign-off run |
| inl_typical_mismatch | ±1 LSB | 0.45 LSB (trim +9), 0.00 LSB (+7) and 0.43 LSB (+8) in samples 1 to 3 | converter bench, schematic, three mismatch samples at typical, in the sign-off run |
| first-step residue, 16 conversions | within ±0.4 V plus offsets | largest 0.347 V at typical, 0.348 V at slow_cold, 0.344 V at slow_hot and 0.345 V at fast_hot; 0.353 V in the mismatch samples | converter bench, schematic, in the sign-off run |
| residue_error at ±0.4 V | 0.8 mV | 0.0051 mV typical, 0.0065 mV slow_cold, 0.0167 mV slow_hot, 0.257 mV fast_hot (fitted stage gain 3.966, 3.973, 3.939, 3.943); 0.006 to 0.027 mV in mismatch samples 1 to 8, with the largest residue 0.409 V | residue bench, schematic, in the sign-off run |
| phase_margin, differential | 60 deg | 87.9 typical, 92.4 slow_cold, 88.7 slow_hot, 87.6 fast_hot | loop bench, schematic, in the sign-off run |
| phase_margin_cm | 60 deg | 81.0 typical, 83.9 slow_cold, 81.8 slow_hot, 82.4 fast_hot | loop bench, schematic, in the sign-off run |
| startup | 20 us | 8.45 us typical, 12.45 us slow_cold, 10.45 us slow_hot, 6.45 us fast_hot | startup bench, schematic, in the sign-off run |
| noise, input-referred estimate | 400 uV rms | 113 typical, 100 slow_cold, 123 slow_hot, 134 fast_hot | noise bench (.noise and kT/C), schematic, in the sign-off run |
| supply_current | 50 uA | 30.8 uA: 16.4 uA analog and drivers from the transient, 14.4 uA logic as a Liberty estimate (the stretch goal of 25 uA is missed) | supply bench: transistor run plus OpenSTA on the synthesized logic, typical, in the sign-off run |
| comparator_threshold (project row) | 15 mV | 2.75 mV at fast_hot; not measured at slow_cold, where a transient of the search stopped with "timestep too small" at the strobe | comparator bench, schematic, slow_cold and fast_hot, vcmc 0.55 V, in the sign-off run |
| comparator_threshold_mismatch (project row) | 15 mV | 2.75 and 3.75 mV in samples 1 and 2; not measured in sample 3, where a transient stopped in the same way | comparator bench, schematic, typical mismatch, in the sign-off run |
| reset_recovery (project row) | 1 LSB | 1 LSB (met at the limit): code 712 after a reset in step 2, against 713 in the second of two conversions of 0.3125 V from the usual start (trim 0, which puts this input near a code edge); the first-step residues are -0.3475 V and -0.3460 V | recovery bench, schematic, typical, `signoff sim` |
| drift_recovery (project row) | 1 LSB | 1 LSB (met at the limit): with the OTA outputs starting at either rail, the first conversion gives 712 (residues -0.3477 V and -0.3475 V), against the same reference of 713 | recovery bench, schematic, typical, `signoff sim` |
| model rows, logic bench and flow | | not built | |

The sign-off run is a clean-clone `.ci/run` of the same circuits, whose signoff run took 96 minutes and ended SIGNOFF OPEN; its report is build/signoff/asscyc10/report.json. The CI script then failed on reading that verdict line, which doc/failures/ci-verdict-line.md describes, and the whole run was not repeated after the fix.

## Residue and linearity figures

The residue bench forces each first-step code in turn and steps the input so that the output moves from -0.4 to +0.4 V in every segment, five points a segment, and reads the output at the edge where bank B's top plates open, on the sequencer's refresh schedule. residue.error_mv is the largest distance of the 45 residues from one fitted stage gain with an offset for each of the nine segments, so it removes the gain error and every segment's offset. Those offsets are the DAC level errors: residue.dac_level_lsb prints the largest of them against their mean, divided by the fitted gain, in LSB at the input, and the bench prints each segment's level beside it.

The converter bench converts eight DC inputs that sit 0.26 to 0.38 LSB off their code centres and leave first-step residues of alternating sign near ±0.35 and ±0.2 V. converter.inl_lsb judges the rounded codes against their best-fit line, and converter.inl_fine_lsb gives the same figure for the unrounded values at 1/8 LSB.

## Layout

The residue amplifier core is drawn by layout/ra_core.tcl in Magic with the kit's device generators. The 40 active units of both banks sit in one array of 10 by 7 units with a ring of dummy units, and every bank side occupies a mirrored column pair on a common centroid. Each bottom plate leaves on its own metal3 wire under a grounded metal4 shield, the summing-node trunks run between grounded guards, and the top-plate switches sit in one row at the array's top edge. The OTA input pair and the NMOS sinks are common-centroid, and no clock wire crosses the CMFB control node. The OTA output and the loads it drives (feedback switches, CMFB and the banks' output side) leave the core on separate port pairs, outp and loadp, which asscyc10_analog joins. This lets the loop bench break the loop of the extracted core.

The core measures 190 by 259 um (49,196 um2). It passes the kit's DRC and LVS and is extracted with capacitance only in signoff/ra_core.toml. In that extraction another side's bottom-plate wire couples at most 0.058 fF into a top plate, against the 0.1 fF a unit that the DAC levels allow.

![ra_core layout](doc/ra_core_layout.png)

## Budgets not yet met

These shortfalls against the plan's block budgets are not rows of the specification, and each is recorded in doc/failures.

| Budget | Plan | Found | Run |
|---|---|---|---|
| OTA DC gain at ±0.45 V output | 64 dB | 63.2 dB typical, 65.0 slow_cold, 58.3 slow_hot, 56.2 fast_hot | loop bench, schematic, in the sign-off run |
| OTA output common mode | within 2 mV of vcm | 1.5 to 3.0 mV average | block bench cmfb_settle, schematic, four corners |
| Control logic current | 5 uA | 14.4 uA (140 flip-flops, no clock gating) | OpenSTA on the synthesized netlist, typical Liberty, two conversions of the supply bench in the sign-off run |
| Trim word with 0.3 LSB rms input noise | within one step | two or more steps off for about 13 % of noise seeds | the behavioural converter of tests/test_trim.py over seeds 0 to 99, a sweep outside the committed tests |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared by the analog blocks and the logic |
| vinp, vinn | input | ±0.8 V differential around vcm |
| vrefp, vrefn | input | bench reference, 1.0 V and 0.2 V |
| vcm | input | bench common mode, 0.6 V |
| iref | input | bench bias current, 1 uA into the macro |
| clk | input | 2 MHz |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a conversion; held high, the macro converts at 20 kS/s |
| trim[5:0] | input | radix trim, two's complement |
| code[9:0] | output | offset binary, 512 at zero input |
| raw[23:0] | output | step codes d1 ... d6 as k + 4, four bits each, d1 in raw[3:0] |
| done | output | high for one cycle when code and raw are new |

The output code is

    code = 512 + 128 (d1 + d2 q + d3 q^2 + d4 q^3 + d5 q^4 + d6 q^5),   q = (1 + trim / 1024) / 4

rounded half up and clipped to 0 ... 1023. The logic evaluates it in fixed point with 20 fractional bits, and python/trim.py repeats that arithmetic exactly.

## Trim procedure

The tester converts four inputs on each side of the +0.1 V first-step transition, at 30, 45, 60 and 75 mV from it. Each input is applied as a staircase of 16 levels 1/64 LSB apart, one conversion a level, because a noiseless converter would otherwise repeat one quantization error of its sixth decision in every conversion of an input and the fitted step would miss by up to two trim words. python/trim.py reads the input levels and raw words, reconstructs the unrounded value of every conversion for each trim word, fits one slope with a step at the transition, and returns the word with the smallest step. Without noise it returns the right word at stage gains from 3.9 to 4.1. With 0.3 LSB rms of input noise, four times the converter's own estimate, it lands within one word for 86 of 100 noise seeds (tests/test_trim.py). The converter bench uses one conversion an input, with no staircase.

## Conversion timing

A conversion takes 100 cycles of the 2 MHz clock. Every switch enable is a register output, and a switch that must open before another closes does so at least one cycle earlier.

| Cycles | Phase | Action |
|---|---|---|
| 0 to 11 | sample | bank A top plates at vcmi, bottom plates on the input, Cf reset; bank B is released, cleared (cycles 1 to 3) and then holds the OTA at k = 0 |
| 12 to 14 | decide | top plates and comparator gates open, then bottom plates open, then the comparators move to their taps |
| 15 to 36 | step 1 | strobe; bank A amplifies with d1 from cycle 16, bank B samples the output |
| 37 to 84 | steps 2 to 4 | three cycles of decide, then the other bank amplifies for 13 cycles |
| 85 to 93 | step 5 | decide, then a short amplify whose error is divided by 1024 at the input |
| 94 to 99 | final | sixth decision, code and step codes registered, done at cycle 99; bank B is cleared and holds the OTA |

The CMFB capacitors are refreshed every four cycles, in idle as well as during conversions, because leakage at 105 C would drift the output common mode within milliseconds. The sequencer drives both phases. A start from idle is taken on the clock edge that puts cmfb_p1 in cycle 0 of the conversion, so a conversion begins up to three cycles after start rises, and a conversion of 100 cycles keeps that phase. Each refresh kicks the OTA outputs, so cmfb_p2 is held low in the four cycles before any top plates open.

| Cycle (conversion cycle mod 4) | cmfb_p1 | cmfb_p2 | Action |
|---|---|---|---|
| 0 | high | low | the refresh capacitors are charged to vcm and the bias of the NMOS sources |
| 1 | low | low | |
| 2 | low | high, except in cycles 10, 34, 50, 66, 82 and 90 | the refresh capacitors share their charge with the CMFB capacitors |
| 3 | low | low | |

An asynchronous reset returns every switch to its idle state and stops the refresh, so leakage can drift the output common mode during a long reset. The refresh resumes as the reset is released. After a reset that left the OTA outputs at either rail, the common mode is still near the rail when step 1 begins and recovers during step 1's amplify phase.

## Building and testing

The project needs the `signoff` command, the project's sign-off tool, with xschem, ngspice, Icarus Verilog, Yosys and OpenSTA on the path and the IHP SG13G2 kit under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

    make        # every view: netlists, synthesized logic, co-simulation builds, the core's layout; then converts two inputs at typical
    make test   # what CI runs: builds, unit tests, logic tests, then signoff run on every configuration

| Path | Content |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, cap_bank, bottom_switches, comparator, ladder |
| spice/ | ra_core, flash and asscyc10_analog, hand-written |
| rtl/ | asscyc10_ctrl, asscyc10_combiner and the co-simulation wrapper |
| benches/ | sign-off decks and command benches; benches/blocks/ holds block benches that gate nothing |
| python/ | trim procedure, residue fit, linearity fit, converter deck builder |
| flow/ | synthesis and OpenSTA power scripts |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| layout/ | Magic Tcl script of the drawn residue amplifier core, and the script that draws doc/ra_core_layout.png |
| doc/ | design review table, simulation budget, attempt records and notes on design failures |
