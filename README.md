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

Every figure below comes from the sign-off run, a clean-clone `.ci/run` of commit 9ba1d20 on 8 cores with an empty HOME, which took 56 min 23 s and ended SIGNOFF OPEN for both configurations. The signoff run of signoff/asscyc10.toml took 54 min 56 s (51 min 25 s for the rows, 210 s for the three planted faults), and that of signoff/ra_core.toml, run beside it, 58 s. The converter, supply, recovery, residue, loop, noise, startup and model benches simulate the residue amplifier core extracted from its layout, with its parallel fingers merged; the comparator bench and the other blocks are schematics. Every row of the specification is met except refresh_phase, a project row, and the rows not met are listed in signoff/pending. doc/datasheet.rst gives the same figures as a characterization table.

A second clean-clone run, of commit 0cb2696, which changes only how the converter and model benches print their CPU and which list of names writes the model's parameter file, ended green with both configurations SIGNOFF OPEN but took 62 min 4 s, over the 60 minutes of CI. Its seven converter runs took 15,163 s of CPU against 13,409 s in the run above, with five processes run again after a time-step stop in each. The overrun is on the pending list.

| Row | Limit | Result | Run |
|---|---|---|---|
| inl_typical: INL of 8 DC inputs after trim | ±1 LSB | 0.455 LSB on the rounded codes, 0.038 LSB on the unrounded values (trim word +3) | converter bench, extracted core, typical |
| inl_corners | ±2 LSB | 0.455 typical, 0.455 slow_cold (trim +3), 0.467 slow_hot (+6), 0.505 fast_hot (+6); unrounded 0.038, 0.056, 0.105, 0.094 | converter bench, extracted core, every corner |
| inl_typical_mismatch | ±1 LSB | 0.467, 0.508 and 0.281 LSB in samples 1 to 3 (trim +4 in each); unrounded 0.269, 0.155, 0.121 | converter bench, extracted core, three mismatch samples |
| model_agreement | ±1 LSB | largest code difference 1 at typical, 0 slow_cold, 1 slow_hot, 1 fast_hot over the 16 inputs of each run; 2, 2 and 1 in samples 1 to 3, where the row does not apply and the extraction's decks draw their own mismatch | converter bench, extracted core and model, noise off |
| model_inl, after trim | ±1 LSB | 0.215 typical, 0.202 slow_cold, 0.209 slow_hot, 0.225 fast_hot | model bench, parameters from extracted-core runs |
| model_inl_mismatch | ±1 LSB | 0.216 to 0.393 LSB in samples 1 to 8 | model bench |
| model_dnl, after trim | ±0.6 LSB | 0.250 typical, 0.313 slow_cold, 0.188 slow_hot, 0.313 fast_hot | model bench |
| model_dnl_mismatch | ±0.6 LSB | 0.250 to 0.313 LSB in samples 1 to 8 | model bench |
| model INL and DNL at trim 0 (reported) | | INL 0.334 to 0.543 LSB, DNL 0.438 to 0.875 LSB at the corners | model bench |
| model_sfdr (stretch) | 72 dB | 81.5 typical, 82.3 slow_cold, 83.3 slow_hot, 83.6 fast_hot; 68.5 to 84.1 dB in the samples, where no row applies | model bench, -0.5 dBFS sine of 4,096 conversions |
| first-step residue, 16 conversions | within ±0.4 V plus offsets | largest 0.351 V at every corner, 0.355 V in the samples | converter bench, extracted core |
| residue_error at ±0.4 V, one offset a segment removed | 0.8 mV | 0.0104 mV typical, 0.0100 slow_cold, 0.0215 slow_hot, 0.0408 fast_hot (stage gain 3.9851, 3.9880, 3.9790, 3.9732); 0.0095 to 0.0115 mV in samples 1 to 8 | residue bench, extracted core |
| DAC levels (residue.dac_level_lsb, no row) | | 0.026 LSB typical, at most 0.033 LSB at the corners, 0.051 to 0.251 LSB in samples 1 to 8 | residue bench, extracted core |
| phase_margin, differential | 60 deg | 87.6 typical, 91.4 slow_cold, 88.3 slow_hot, 87.2 fast_hot | loop bench, extracted core |
| phase_margin_cm | 60 deg | 81.0 typical, 82.5 slow_cold, 81.6 slow_hot, 82.1 fast_hot | loop bench, extracted core |
| startup | 20 us | 10.45 us typical, 14.45 slow_cold, 10.45 slow_hot, 10.45 fast_hot | startup bench, whole analog macro, extracted core |
| noise, input-referred estimate | 400 uV rms | 111.6 typical, 97.8 slow_cold, 121.5 slow_hot, 132.7 fast_hot | noise bench (.noise and kT/C), extracted core |
| supply_current, and the stretch goal | 50 uA, 25 uA | 14.76 uA: 10.73 uA analog and drivers from the transient, 4.02 uA logic as a Liberty estimate on the netlist before the clock tree, both over the second of two back-to-back conversions. The bench reference draws 1.00 uA (iref) and 2.08 uA (vrefp), which are not included | supply bench, extracted core, typical |
| logic_bench, logic_reset | 0 | 0 failed checks of 32,999, 0 unknown output bits | logic bench, Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0 ns | 0 violations, setup slack 189.4 ns, hold slack 0.108 ns, the worst of the slow and fast corners with a 5 % derate | flow bench, stock OpenROAD flow |
| comparator_threshold (project row) | 15 mV | 1.1 mV slow_cold, 3.2 mV fast_hot | comparator bench, schematic, vcmc from the bias block |
| comparator_threshold_mismatch (project row) | 15 mV | 5.4, 3.2 and 5.4 mV in samples 1 to 3 | comparator bench, schematic |
| reset_recovery (project row) | 1 LSB | 0.000 LSB: 712.375 after a reset in step 2, against the second of two conversions of 0.3125 V from the usual start (trim 0) | recovery bench, extracted core, typical |
| drift_recovery (project row) | 1 LSB | 0.375 LSB: 712.750 and 712.125 after starts with the OTA outputs at vdd and at vss | recovery bench, extracted core, typical |
| refresh_phase (project row) | 0 conversions | missed: 2 of 4 conversions differ by one unit of the sixth decision, 0.125 LSB, at a numerical error of about 0.1 mV (doc/failures/refresh-phase-start-edge.md) | recovery bench, extracted core, typical |

The untrimmed offset and gain error of the best-fit line are 0.001 LSB and 0.036 % at typical and within 0.253 LSB and 0.085 % everywhere (converter bench, reported and not gated). All four planted faults are caught: the narrow comparator input device leaves the comparator bench without a figure at slow_cold and fast_hot, the DAC reference switch labelled vrefn takes the model's DNL past its limit, the second decide phase begun one cycle early fails the logic bench, and LVS refuses the bridged bottom-plate track. The crossed corners of the specification's ranges are in doc/crossed_corners.rst.

The first conversion of each converter process used to read 0.36 to 0.51 LSB off the later ones, because the deck found its operating point with every switch open, and the tester inputs were paired so that this offset moved the fitted step, which took the trim word to +9 at typical. The deck now starts from the reset's switch settings with bank B cleared, the state that a conversion leaves, and the pairs put the first conversions on the outer inputs of each side, where an offset leaves the step alone.

## Residue and linearity figures

The residue bench forces each first-step code in turn and steps the input so that the output moves from -0.4 to +0.4 V in 0.2 V steps in every segment, five points a segment and three in each end segment, which spans half the output range, and reads the output at the edge where bank B's top plates open, on the sequencer's refresh schedule. residue.error_mv is the largest distance of the 41 residues from one fitted stage gain with an offset for each of the nine segments, so it removes the gain error and every segment's offset. Those offsets are the DAC level errors: residue.dac_level_lsb prints the largest of them against their mean, divided by the fitted gain, in LSB at the input, and the bench prints each segment's level beside it.

The converter bench converts eight DC inputs that sit 0.26 to 0.38 LSB off their code centres and leave first-step residues of alternating sign near ±0.35 and ±0.2 V. converter.inl_lsb judges the rounded codes against their best-fit line, and converter.inl_fine_lsb gives the same figure for the unrounded values at 1/8 LSB.

## Real-number model

model/asscyc10_analog_model.sv models the analog macro around the unchanged control logic, so the sequencer's timing, the refresh schedule and the combiner are the logic's own. Bank A holds the input plus kT/C noise where its top plates open. Each amplify phase aims the OTA output at r = G_b (v - L_b(k)) + o_b, with the stage gain G_b, the nine DAC levels L_b(k) and the offset o_b of the amplifying bank, and the output slews at the extracted rate and then settles with the extracted time constant over the phase's own length, from where the last phase left it. The tracking bank and the comparators sample that output where their top plates and gates open, and the eight comparators decide against their extracted thresholds. Noise comes from a seeded generator and can be switched off.

python/model_extract.py takes every parameter from short transistor runs at the bench's own corner or mismatch sample, on the same netlists as the other benches:

| Parameter | Run |
|---|---|
| gain, DAC levels and offset of both banks | one transient of forced codes: bank A samples twelve inputs and reads two codes at each inner segment boundary, and bank B reads the output of bank A with its own codes; bank B's levels for k = ±3 and ±4, which its input never reaches, are extrapolated with its mean step |
| time constant and slew rate | the same transient, from bank A's 0.8 V code changes |
| comparator thresholds | a five-step bisection of the flash with its ladder over ±40 mV, every comparator on its own signal so that one strobe decides all eight |
| noise | .noise of the amplify network plus kT/C of the tracking bank for the noise of each step, kT/C of bank A and its feedback reset for the sampling noise |

The model bench (benches/model.py) runs the extraction, then the tester procedure on model conversions with noise on, a slow ramp of 16 conversions an LSB over the whole range at the trim word and at word 0 (the same step codes through a second combiner), and a sine of 4,096 conversions at -0.5 dBFS for SFDR. INL and DNL come from code density, with the end codes left out and INL taken against the best-fit line. The converter bench runs the same extraction in its own run and converts its sixteen inputs with the model, noise off, at the same trim words. converter.model_diff_lsb is the largest code difference.

Icarus runs the model around a Yosys elaboration of the control logic (build/model/asscyc10_ctrl.v, made by `make model` from the same RTL), because the phase functions of the source cost about 90 us a cycle in Icarus. A unit test converts the same noisy inputs with the source and with the elaboration and requires equal output.

## Control logic

The registers of asscyc10_ctrl are clocked through latch-based clock gates (sg13g2_lgcp_1 after synthesis) only on the edges where their next state differs from the present one. The switch enables, the DAC words and the combiner's registers are gated, and the cycle and refresh counters, the refresh phases and done run on the free clock. Every output changes on the same edge as without the gates, which `make gating-check` shows against the ungated logic in Icarus.

The logic bench (benches/logic.py) runs tests/rtl/logic_tb.sv, in which the logic drives the real-number model with ideal parameters. It checks every cycle's switch pattern against the conversion timing below, starts held high, pulsed for one cycle on each refresh phase and in the last cycle of a conversion, a reset in every phase, trim words from -32 to +31, and every code against python/trim.py's arithmetic. The reset test (tests/rtl/logic_reset_tb.sv) runs the source and the synthesized gates with the kit's Verilog models from an unknown state and counts output bits that are ever unknown after the reset.

flow/ctrl_flow.py runs the kit's stock OpenROAD flow on the synthesized netlist of asscyc10_ctrl, with the slow and fast Liberty, and times the routed block with one corner loaded at a time and a derate of ±5 %.

## Layout

The residue amplifier core is drawn by layout/ra_core.tcl in Magic with the kit's device generators. The 40 active units of both banks sit in one array of 10 by 7 units with a ring of dummy units, and every bank side occupies a mirrored column pair on a common centroid. Each bottom plate leaves on its own metal3 wire under a grounded metal4 shield, the summing-node trunks run between grounded guards, and the top-plate switches sit in one row at the array's top edge. The OTA input pair and the NMOS sinks are common-centroid, and no clock wire crosses the CMFB control node. The OTA output and the loads it drives (feedback switches, CMFB and the banks' output side) leave the core on separate port pairs, outp and loadp, which asscyc10_analog joins. This lets the loop bench break the loop of the extracted core.

The core measures 190 by 259 um (49,196 um2). It passes the kit's DRC and LVS and is extracted with capacitance only in signoff/ra_core.toml. In that extraction another side's bottom-plate wire couples at most 0.058 fF into a top plate, against the 0.1 fF a unit that the DAC levels allow.

![ra_core layout](doc/ra_core_layout.png)

## Budgets not yet met

These shortfalls against the plan's budgets are not rows of the specification. Each is on the pending list.

| Budget | Plan | Found | Run |
|---|---|---|---|
| OTA DC gain at ±0.45 V output | 64 dB | 63.1 dB typical, 64.6 slow_cold, 58.7 slow_hot, 58.1 fast_hot, after three recorded attempts on sg13_lv devices (doc/attempts/ota-headroom.md) | loop bench, extracted core, sign-off run |
| One converter run | 1,900 s of CPU and 300 s for the model's extraction | 1,526 s at typical, 1,679 to 1,894 s elsewhere, and 2,299 s at slow_cold and 2,308 s in sample 1, where two processes each stopped on a time step and ran again | converter bench, extracted core, sign-off run |
| One residue run | 300 s of CPU | 333 s at typical and 375 to 561 s elsewhere (ngspice's analysis time, with the machine fully loaded), 274 s at typical in a run alone (`signoff sim`) | residue bench, extracted core |
| Trim word with 0.3 LSB rms input noise | within one word | 86 of 100 noise seeds | tests/test_trim.py |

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
| raw[23:0] | output | step codes d1 ... d6 as k + 4, four bits each, d1 in raw[3:0]; complete while done is high, and filled step by step during the next conversion |
| done | output | high for one cycle when code and raw are new |

The output code is

    code = 512 + 128 (d1 + d2 q + d3 q^2 + d4 q^3 + d5 q^4 + d6 q^5),   q = (1 + trim / 1024) / 4

rounded half up and clipped to 0 ... 1023. The logic evaluates it in fixed point with 20 fractional bits, and python/trim.py repeats that arithmetic exactly.

## Trim procedure

The tester converts four inputs on each side of the +0.1 V first-step transition, at 30, 45, 60 and 75 mV from it. Each input is applied as a staircase of 16 levels 1/64 LSB apart, one conversion a level, because a noiseless converter would otherwise repeat one quantization error of its sixth decision in every conversion of an input and the fitted step would miss by up to two trim words. python/trim.py reads the input levels and raw words, reconstructs the unrounded value of every conversion for each trim word, fits one slope with a step at the transition, and returns the word with the smallest step. Without noise it returns the right word at stage gains from 3.9 to 4.1. With 0.3 LSB rms of input noise, four times the converter's own estimate, it lands within one word for 86 of 100 noise seeds (tests/test_trim.py). The converter bench uses one conversion an input, with no staircase, and runs the inputs in pairs whose first conversions fall on the outer inputs of each side.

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

The CMFB capacitors are refreshed in idle as well as during conversions, because leakage at 105 C would drift the output common mode within milliseconds. The sequencer drives both phases. During a conversion they follow the table below, a refresh every four cycles. In idle the two phases alternate every cycle, so that the common mode settles twice as fast after power-up and after a reset. The refresh capacitors equal the sense capacitors, so each refresh removes half of the common-mode error. A start from idle is taken on the clock edge that puts cmfb_p1 in cycle 0 of the conversion, so a conversion begins one to four cycles after start rises, and a conversion of 100 cycles keeps that phase. A start pulse from idle is kept until that edge, so a pulse of one cycle is enough. During a conversion, start is read only in its last cycle, where it starts the next conversion back to back. Each refresh kicks the OTA outputs, so cmfb_p2 is held low in the four cycles before a bank's top plates open on the input or on a residue. The top plates of bank B also open after its clear in cycles 1 to 3 and in cycle 97, where they hold no sample, and the refresh goes on there.

| Cycle (conversion cycle mod 4) | cmfb_p1 | cmfb_p2 | Action |
|---|---|---|---|
| 0 | high | low | the refresh capacitors are charged to vcm and the bias of the NMOS sources |
| 1 | low | low | |
| 2 | low | high, except in cycles 10, 34, 50, 66, 82 and 90 | the refresh capacitors share their charge with the CMFB capacitors |
| 3 | low | low | |

An asynchronous reset returns every switch to its idle state and holds cmfb_p1 and cmfb_p2 both high. Both switches of each refresh path then conduct, which ties the OTA outputs to vcm and the CMFB control node to the bias of the NMOS sources, so the sense capacitors keep their refreshed voltage however long the reset lasts. On the first clock edge after the reset is released cmfb_p1 falls and the idle refresh begins with cmfb_p2, and the first conversion starts on the fourth edge at the earliest.

At power-up rst_n must be held low until the supply is within range, and released with the clock running. The startup bench ramps the supply from 0 to its corner value in 2 us with the reference current rising with it, holds the reset until 4 us, and then runs the idle refresh. Every bias current, the supply current, vbp, vbpc, vbnc, vbn, vcmi, vcmc and the CMFB control node settle to 1 % and the output common mode to 2 mV within 14.45 us at the worst corner. The summing nodes' common mode is held only by charge in reset and in idle, and after power-up it sits near -0.07 V (startup bench, typical). A conversion clears most of that charge through bank B, and the first conversion after power-up has not been simulated, so it should be discarded.

## Building and testing

The project needs the `signoff` command, the project's sign-off tool, with xschem, ngspice, Icarus Verilog, Yosys, OpenSTA, Magic and OpenROAD on the path, the IHP SG13G2 kit under $PDK_ROOT and the OpenROAD flow scripts with their ihp-sg13g2 platform under $FLOW_HOME. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

    make        # every view: netlists, synthesized logic, co-simulation builds, the core's layout; then converts two inputs at typical
    make test   # what CI runs: builds, unit tests, logic tests, then signoff run on every configuration
    make datasheet RUN_NAME="..."   # doc/datasheet_results.rst and the plots from build/signoff/asscyc10 (needs matplotlib)

| Path | Content |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, cap_bank, bottom_switches, comparator, ladder |
| spice/ | ra_core, flash and asscyc10_analog, hand-written |
| rtl/ | asscyc10_ctrl, asscyc10_combiner, the clock gate and the co-simulation wrapper |
| model/ | real-number model of the analog macro and its Icarus harness |
| benches/ | sign-off decks and command benches; benches/blocks/ holds block benches that gate nothing |
| python/ | trim procedure, residue fit, linearity and code-density figures, converter deck builder, model extraction and model runs, datasheet generator |
| flow/ | synthesis, OpenSTA power scripts, and the OpenROAD flow script of asscyc10_ctrl with its configuration and constraints |
| tests/ | unit tests, logic testbenches, test cases and planted faults |
| layout/ | Magic Tcl script of the drawn residue amplifier core, and the script that draws doc/ra_core_layout.png |
| doc/ | datasheet, design review table, simulation budget, crossed corners, attempt records and notes on design failures |
