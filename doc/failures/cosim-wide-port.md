# Co-simulation stalls on a wide port

The first converter deck gave the control logic one output vector of 86 bits. ngspice's Icarus bridge (d_cosim with ivlng) then never advanced past the first time step, even with a two-flop test module, while the same module with 32 output bits ran at once.

Cause: the bridge handles at most 32 bits a port. Wider ports hang the transient without an error message.

Fix: the co-simulation wrapper splits the outputs into five ports of at most 32 bits (bank A, bank B, shared enables, code with done, raw). Its input vector has 17 bits. The first node listed in the deck maps to the most significant bit of each port.
