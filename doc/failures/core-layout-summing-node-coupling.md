# Summing nodes beside the output and cmc trunks

The first drawn core placed the vertical metal3 trunks of the amplifier side by side at 0.8 um pitch, in the order vss, vdd, cmc, sump, sumn, outp, outn, and ran the metal4 buses of the switch row as vcmi, sumn, sump on adjacent tracks. The C-only extraction of that layout (signoff extract on a scratch configuration of kind analog) gave 4.23 fF from outp into sumn against 0.23 fF from outn, 3.64 fF from cmc into sump against 0.09 fF into sumn, 10.36 fF from vcmi into sumn against 0.56 fF into sump, and 17.38 fF between the two summing nodes.

Because the two inputs saw different couplings from the outputs and from cmc, a common-mode move of the outputs would have reached the summing nodes as a differential charge. The 4 fF difference is 1.3 % of the 300 fF of the two feedback units of one side.

Each summing-node trunk now runs between grounded guard trunks, and the summing-node buses sit between grounded shield buses, which also tie the guards to vss. The same extraction of the layout as now drawn gives 0.225 and 0.230 fF from each output into sump and sumn, 0.08 and 0.07 fF from cmc, 0.62 and 1.14 fF from vcmi, and 3.97 fF between the summing nodes.
