# Residue bench operating point through the transient fallback

The operating point of the residue deck failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back on its transient operating point. Every enable source started low at time zero, so both banks, both summing switches, the feedback switches and the CMFB refresh switches were open. The top plates, the feedback plates, the OTA inputs and the CMFB sense node cmc then had no DC path except switch leakage. The fallback left vcmi 3.3 mV below its DC value (0.2890 V against 0.2923 V) and the output common mode at 0.765 V, 165 mV above vcm, so the first point started with the CMFB far from its refreshed state (residue deck, schematic, typical, `signoff sim`).

Fix: the sources start in the state of cycle 0, with bank A sampling and its feedback plates reset, bank B's bottom plates at the idle code and cmfb_p1 high. B-sources that conduct only while time is zero hold the nodes that are still floating where the idle converter keeps them: bank B's top plates at vcmi and its feedback plates at vcm, the summing nodes at vcmi plus a fifth of the output swing, as bank B holds them in idle, and cmc at the charge that a refresh no longer changes. In the transient these sources carry no current. The operating point now converges in dynamic gmin stepping with the output common mode 0.9 mV above vcm, and the log holds no transient operating point (same deck and corner).
