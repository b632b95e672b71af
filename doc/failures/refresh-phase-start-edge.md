# One refresh-phase conversion off by the last decision

The recovery bench converts 0.3125 V once with start raised 0, 1, 2 and 3 cycles early, so that start meets each phase of the idle refresh, and the project row refresh_phase asks for four equal raw codes. The logic takes a start from idle only on the refresh phase that puts cmfb_p1 in cycle 0, so every run begins its conversion on the same clock edge, and start reaches nothing but the logic.

Once the idle refresh alternated its phases every cycle, the row failed. Raised 0 and 1 cycles early the raw code was 0x354526, and raised 2 and 3 cycles early 0x254526, one unit less in the sixth decision, 0.125 LSB (recovery bench, extracted core, typical, `signoff sim`). The first-step residues were -0.34761, -0.34756, -0.34766 and -0.34766 V. The four decks of that run were repeated at reltol 5e-4 instead of 1e-3. Three then gave 0x354526 with residues from -0.347590 to -0.347596 V, and the run raised 2 cycles early gave 0x254526 with -0.347711 V.

Cause: the analog circuit receives the same stimulus in all four runs, so the difference is numerical. The start source adds two breakpoints at a time that differs from run to run, 0.6 us after the reset release in the run raised 2 cycles early, while the refresh switches and the CMFB are still settling from the release. The charge on the floating sense capacitors and summing nodes keeps whatever error the integration makes there, which at both tolerances was about 0.1 mV at the first-step residue. The input of 0.3125 V leaves a late residue close enough to a threshold that this flips the sixth decision.

The row is listed in signoff/pending. Removing the breakpoint of the start edge, for example by timing start from the logic's own stimulus instead of a source, has not been tried.
