# CMFB drift after a long reset, with quarter-size refresh capacitors

The refresh capacitors of the CMFB were cut to a quarter of the sense capacitors, so that each refresh kicks the OTA outputs less. A refresh then corrects only a fifth of the error on the sense capacitors instead of a half. In the recovery bench, a conversion started after the CMFB control node had been held at 1.08 V while the operating point was found (both outputs pulled towards vss, as leakage could leave them after a long reset) gave a first-step residue of -0.0048 V instead of -0.3477 V for 0.3125 V, and drift_lsb was 55.75 LSB (recovery bench, schematic core, typical, `signoff sim`). The eight refreshes before the sampling edge of step 1 left the output common mode near the rail.

Fix: the reset holds cmfb_p1 and cmfb_p2 both on. Both switches of each refresh path then conduct, which ties the outputs to vcm and the CMFB control node to vbn, so the sense capacitors sit at their refreshed voltage for as long as the reset lasts and no leakage drift survives it. The same run then gave 1.375 LSB on the schematic core, and the sign-off run gave 0.625 LSB on the extracted core. The start-up bench drives the refresh phases the same way.
