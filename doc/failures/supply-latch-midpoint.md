# Supply current counted comparator latches at their midpoint

The operating point of the converter deck leaves the output latches of all eight comparators at their midpoint (about 0.61 V), where both devices of every latch inverter conduct. Until the first decide phase, about 7 us into the first conversion, the macro draws about 90 uA, and about 10 uA afterwards. Averaged over two conversions this added about 6 uA to the 16.3 uA analog figure of the supply bench, and the logic's activity was averaged over reset and idle as well (converter deck, schematic, typical).

Fix: the supply bench averages the analog current and the logic's activity over the second of two back-to-back conversions. The co-simulation wrapper starts its activity dump at the second conversion's first edge, and the deck measures every supply over the same window. The supply figure is now 24.67 uA, 10.05 uA of it analog and drivers (sign-off run, extracted core, typical).
