* residue amplifier core: ota, cmfb and both capacitor banks

.subckt ra_core
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn loadp loadn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst cmfb_p1 cmfb_p2 vdd vss

* the ota drives outp and outn alone, and the level above joins them to loadp and
* loadn, where the feedback switches, the cmfb and both banks take the output
* p-side top plates feed the inverting input of outp
xota sumn sump outp outn cmc vbp vbpc vbnc vdd vss ota
xcmfb loadp loadn vcm vbn cmc cmfb_p1 cmfb_p2 vdd vss cmfb

xbanka
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ sump sumn loadp loadn vcmi vcm a_top a_sum a_fb a_rst vdd vss cap_bank
xbankb
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ sump sumn loadp loadn vcmi vcm b_top b_sum b_fb b_rst vdd vss cap_bank

* wiring estimates: summing nodes run between the banks, output loads to both banks and cmfb
cwire_sump sump vss 30f
cwire_sumn sumn vss 30f
cwire_loadp loadp vss 60f
cwire_loadn loadn vss 60f
cwire_cmc cmc vss 20f

.ends ra_core
