asscyc10 datasheet
==================

10-bit, 20 kS/s cyclic ADC hard macro, IHP SG13G2
--------------------------------------------------

asscyc10 converts a ±0.8 V differential input into a 10-bit offset-binary code at 20 kS/s from a 1.08 to 1.32 V supply. It is intended for the housekeeping channel of a power-management chip, where it digitizes divided-down rail voltages and current-sense signals. The macro holds one residue amplifier, two matched capacitor banks, a flash of eight StrongARM comparators with its resistor ladder, a cascode bias network and the conversion control. It takes its references, common mode and bias current from the chip.

The residue amplifier follows the half-scale residue characteristic r = 4 (v - k Vr/4), with k = -4 ... 4 and Vr = 0.8 V. Every input within range leaves a residue within ±0.4 V differential, so the folded-cascode OTA never works near its swing limits. The conversion control combines the six redundant step codes with a 6-bit radix trim word, which is a pin. The trim word is set once at test with the procedure given below.

Features:

* 10 bits, 20 kS/s with a 2 MHz clock, 100 cycles a conversion
* ±0.8 V differential input around a 0.6 V common mode
* half-scale residue characteristic with a residue gain of 4, redundancy of ±0.1 V in every step
* one production trim word on a pin, computed from eight tester inputs
* about 15 uA from the supply at 1.2 V while converting, bias included
* free-running when start is held high

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by the analog blocks and the logic
   * - vinp, vinn
     - input
     - ±0.8 V differential around vcm
   * - vrefp, vrefn
     - input
     - reference, 1.0 V and 0.2 V
   * - vcm
     - input
     - common mode, 0.6 V
   * - iref
     - input
     - bias current, 1 uA into the macro
   * - clk
     - input
     - 2 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a conversion; held high, the macro converts at 20 kS/s
   * - trim[5:0]
     - input
     - radix trim word, two's complement, -32 to +31
   * - code[9:0]
     - output
     - offset binary, 512 at zero input
   * - raw[23:0]
     - output
     - step codes d1 ... d6 as k + 4, four bits each, d1 in raw[3:0], for the trim procedure; complete while done is high, and filled step by step during the next conversion
   * - done
     - output
     - high for one clock cycle when code and raw are new

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - °C
   * - Clock frequency
     -
     - 2
     -
     - MHz
   * - Differential input range
     - -0.8
     -
     - 0.8
     - V
   * - vrefp, vrefn
     -
     - 1.0, 0.2
     -
     - V
   * - vcm
     -
     - 0.6
     -
     - V
   * - iref
     -
     - 1
     -
     - uA

Transfer function
-----------------

The output code is ::

   code = 512 + 128 (d1 + d2 q + d3 q^2 + d4 q^3 + d5 q^4 + d6 q^5),   q = (1 + trim / 1024) / 4

rounded half up and clipped to 0 ... 1023. One LSB is 1.5625 mV. A trim step changes the stage gain assumed by the combiner by 0.1 %, and the range of ±3 % covers the gain error of the residue amplifier many times over. The sixth decision resolves 1/8 LSB, so the rounding moves a code edge by at most 1/8 LSB at any trim word.

Timing
------

A conversion takes 100 cycles of the 2 MHz clock, 50 us. The input is sampled on bank A during cycles 0 to 11 and held from the rising clock edge that ends cycle 11. done is high during the last cycle. code holds its value until the next conversion ends, and raw must be read while done is high.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Cycles
     - Phase
     - Action
   * - 0 to 11
     - sample
     - bank A tracks the input
   * - 12 to 14
     - decide
     - the input is held, the comparators move to their taps and decide d1
   * - 15 to 36
     - step 1
     - bank A amplifies, bank B samples the residue
   * - 37 to 84
     - steps 2 to 4
     - three cycles of decide, then the other bank amplifies for 13 cycles
   * - 85 to 93
     - step 5
     - decide, then a short amplify
   * - 94 to 99
     - final
     - sixth decision, code and raw registered, done in cycle 99

A start from idle is taken on the clock edge that puts the common-mode refresh in its first phase, so a conversion begins one to four cycles after start rises. A pulse of one cycle is kept until that edge. During a conversion, start is read only in its last cycle, where it starts the next conversion back to back. With start held high, conversions follow each other without a gap. rst_n is asynchronous and returns every switch to its idle state. At power-up, rst_n must be held low until the supply is within range, and released with the clock running. The first conversion after power-up should be discarded, because the summing nodes of the residue amplifier start from an undefined charge.

Electrical characteristics
--------------------------

The table below is generated by python/datasheet.py from the sign-off run named in its first line. A transistor figure comes from ngspice with the residue amplifier core extracted from its layout and the other blocks as schematics with estimated wire loads, at the corners typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C), slow_hot (ss, 1.08 V, 105 °C) and fast_hot (ff, 1.32 V, 105 °C), and in fixed-seed mismatch samples at typical. A model figure comes from the real-number model with its parameters from block simulations at the same corner or sample. The noise figure is an estimate from .noise of the amplify network and kT/C of the sampled capacitors, because ngspice has no periodic noise analysis. Offset and gain error are untrimmed and not guaranteed.

.. include:: datasheet_results.rst

Typical curves
--------------

.. figure:: datasheet_residue.png

   First-step residue error against the residue, after one best-fit gain and one offset a segment are removed (residue bench, extracted core, typical).

.. figure:: datasheet_linearity.png

   INL and DNL by code density after trim, from the model at typical and at its worst corner (model bench).

.. figure:: datasheet_spectrum.png

   Spectrum of a near-full-scale sine of 4,096 conversions after trim (model bench, typical).

.. figure:: ra_core_layout.png

   Layout of the residue amplifier core: both capacitor banks in one common-centroid array with a ring of dummy units, the top-plate switches at the array edge, the OTA and the CMFB.

Trim procedure
--------------

The trim word corrects the stage gain assumed by the combiner to the residue amplifier's own. It is computed once per part at test, from the raw output of tester conversions at trim 0.

1. Apply each of eight inputs at 30, 45, 60 and 75 mV below and above the +0.1 V first-step transition, as a staircase of 16 levels 1/64 LSB apart, and record raw for each conversion.
2. Run ``python3 python/trim.py FILE``, where each line of FILE holds one input in volts and its raw word in hexadecimal. The script reconstructs the unrounded value of every conversion for each trim word, fits one slope with a step at the transition, and prints the word with the smallest step.
3. Program that word on trim[5:0].

The procedure works on raw rather than on code, because the rounded code hides a step of 0.1 LSB. Without noise it returns the right word at stage gains from 3.9 to 4.1. With 0.3 LSB rms of input noise it lands within one word of the right one for 86 of 100 noise seeds (tests/test_trim.py).

Supply and reference currents
-----------------------------

The supply current includes the bias network and excludes the bench reference current. The analog share is measured at transistor level over one conversion at 20 kS/s; the logic's share comes from OpenSTA on the synthesized netlist with the switching activity of the same co-simulation. The references draw only the charge of the capacitor banks and the ladder's current. Their figures are printed by the supply bench beside the supply current and are listed in the results table.

Limitations
-----------

* Rows of the specification that are not met are listed in signoff/pending of the release with their best figures. The OTA's DC gain at ±0.45 V output is below the plan's 64 dB at 105 °C (57.4 to 58.7 dB), and the converter's figures include that compression.
* The noise figure is an estimate, and no transient noise is simulated on transistors. The model adds kT/C and amplifier noise from its parameters.
* The first conversion after power-up is not characterized.
