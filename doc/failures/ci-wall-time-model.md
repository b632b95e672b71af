# The sign-off run with the model took 70 minutes

With the model bench, the model agreement in the converter bench, the logic bench and the flow added, the clean-clone sign-off run of signoff/asscyc10.toml took 70 min 8 s, and the whole CI run about 71.5 minutes against its 60. The rows took 64.5 minutes and the planted faults 5.6.

Causes, from the folders of that run:

* The seven converter runs took 34 to 40 minutes together, at 2,256 to 2,693 s of CPU each against 2,090 s for a typical run with the machine to itself. Each run starts four conversion processes and three extraction decks, so 49 ngspice processes shared the 8 cores, and the residue run beside them took 20 minutes.
* signoff starts the benches in the order of their rows, not of the configuration, so the flow, the comparator and the recovery bench, whose rows come last, ran at the end with cores idle.
* The planted DAC fault reruns the model bench at four corners, two at a time, and each run waited on its extraction's one long residue transient.

Fixes:

* The converter deck runs at reltol 2e-3. A typical run under full load took 1,764 s of CPU against 2,528 s at 1e-3, with no run stopped on a time step. The trim word moved from +4 to +3 and the INL from 0.395 to 0.455 LSB, and the recovery bench gave the same three figures.
* Every ngspice process that a command bench starts first takes one of eight machine-wide slots (python/slot.py), so the converter runs no longer put 49 processes on 8 cores.
* The recovery rows stand ahead of the comparator rows, so the recovery bench's eight processes start before the short comparator runs.
* The extraction runs its residue points as two transients side by side, which halves its wall time at the same CPU.
