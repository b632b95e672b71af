* asscyc10 analog part: residue amplifier core, bottom-plate switches, flash and bias

.subckt asscyc10_analog vinp vinn vrefp vrefn vcm iref
+ a_top a_sum a_in a_out a_fb a_rst
+ a_dacp0 a_dacp1 a_dacp2 a_dacp3 a_dacp4 a_dacp5 a_dacp6 a_dacp7
+ a_dacn0 a_dacn1 a_dacn2 a_dacn3 a_dacn4 a_dacn5 a_dacn6 a_dacn7
+ b_top b_sum b_in b_out b_fb b_rst
+ b_dacp0 b_dacp1 b_dacp2 b_dacp3 b_dacp4 b_dacp5 b_dacp6 b_dacp7
+ b_dacn0 b_dacn1 b_dacn2 b_dacn3 b_dacn4 b_dacn5 b_dacn6 b_dacn7
+ cmp_in cmp_out cmp_sample cmp_tap cmp_strobe cmfb_p1 cmfb_p2
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd vss

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd vss bias

xcore
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn outp outn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst cmfb_p1 cmfb_p2 vdd vss ra_core

xswitchesa vinp vinn outp outn vrefp vrefn a_in a_out
+ a_dacp0 a_dacp1 a_dacp2 a_dacp3 a_dacp4 a_dacp5 a_dacp6 a_dacp7
+ a_dacn0 a_dacn1 a_dacn2 a_dacn3 a_dacn4 a_dacn5 a_dacn6 a_dacn7
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7 vdd vss bottom_switches
xswitchesb vinp vinn outp outn vrefp vrefn b_in b_out
+ b_dacp0 b_dacp1 b_dacp2 b_dacp3 b_dacp4 b_dacp5 b_dacp6 b_dacp7
+ b_dacn0 b_dacn1 b_dacn2 b_dacn3 b_dacn4 b_dacn5 b_dacn6 b_dacn7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7 vdd vss bottom_switches

xflash vinp vinn outp outn vrefp vrefn vcmc cmp_in cmp_out cmp_tap cmp_sample cmp_strobe
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd vss flash

* wiring estimates: input, reference and output nets across the macro
cwire_vinp vinp vss 80f
cwire_vinn vinn vss 80f
cwire_vrefp vrefp vss 100f
cwire_vrefn vrefn vss 100f
cwire_outp outp vss 80f
cwire_outn outn vss 80f

.ends asscyc10_analog
