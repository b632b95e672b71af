# Trim word from the +0.1 V transition against the DC inputs

With the DC inputs moved off their code centres, the converter bench reads an INL of 0.974 LSB on the rounded codes and 0.683 LSB on the unrounded values at typical with trim word +9, and 1.121 and 1.026 LSB in mismatch samples 1 and 2, over the 1 LSB row (sign-off run, extracted core). The unrounded errors alternate with the sign of the first-step residue, about ±0.5 LSB. The same raw codes reconstructed with other trim words give the smallest unrounded INL near word 0 (0.21 LSB), while the trim procedure, fitting a step at the +0.1 V transition from the eight tester conversions, returns +9 both on the schematic and on the extracted core. The residue bench fits a first-step gain of 3.985 at typical, which asks for word +4.

So the step that the procedure sees at that transition holds more than the radix error. Candidates not yet separated are a difference between the stage gains of the two banks, which alternate from step to step while the combiner uses one radix, and a level error of bank A at the k = 0 to 1 transition that the residue bench's mean-referenced DAC levels do not show. The row is on the pending list.
