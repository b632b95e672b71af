# Rising clock edges stepped over in the converter deck

In a one-conversion converter deck at typical, 21 of 118 rising clock edges had no time point at the end of the clock's 2 ns ramp. The next time point came 16.4 ns after the ramp's start, so the input bridge saw the edge there and the logic switched about 15 ns late. Every missed edge fell in the busy part of the conversion, and each one moved the switch timing of that cycle.

Cause: the clock was a pulse source whose period starts at the rising ramp. The breakpoint code of ngspice's voltage source sets a pulse's next breakpoint from the time within its period, and at each missed edge the accepted time point lay one or two ULPs (3.4e-21 s) short of the ramp's start. The source folded that time into the previous period and asked for the period's start again instead of the ramp's end. The ramp's end never became a breakpoint, so the step after the ramp's start was held only by the next breakpoint, 250 ns away, and went past the ramp. A pulse with zero width is no cure either: its load treats a zero width as the stop time, so the clock never rose again and the logic saw each edge only when the period wrapped, up to 196 ns late.

Fix: the clock is a PWL source with every corner written out, which takes its next breakpoint as the first corner beyond the present time plus the minimum break, so a time point just short of a corner still asks for the one after it. The clock rises in 2 ns at each edge and then falls linearly for the rest of the cycle, so the falling edge, which only the conversion recorder uses, places no breakpoint of its own. In the same one-conversion deck every rising edge then had a time point at its ramp's end, the latest edge reached the logic 0.57 ns after its 0.5 V crossing, and the raw code was unchanged. The first-step residue moved by 15.6 uV when only the edges were corrected (a pulse with the same waveform, started on its falling edge), from 99.0612 to 99.0768 mV.

The slow fall has a consequence for the conversion recorder, which writes each result on the falling clock. In a quiet cycle the first time point after the fall's 0.5 V crossing is often the next edge's ramp start, and the bridge passes the fall on 1 ns after that. With the run stopping 1 ns after the last edge, a one-conversion run of the recovery bench ended with its result unrecorded and the bench failed. The run now stops 1.5 ns after the last edge, which is before that edge's rising crossing can reach the logic (at least 1.83 ns), and the recovery bench then recorded all five conversions.
