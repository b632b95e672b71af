v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=botp0}
C {iopin.sym} -600 30 0 0 {name=p2 lab=botp1}
C {iopin.sym} -600 60 0 0 {name=p3 lab=botp2}
C {iopin.sym} -600 90 0 0 {name=p4 lab=botp3}
C {iopin.sym} -600 120 0 0 {name=p5 lab=botp4}
C {iopin.sym} -600 150 0 0 {name=p6 lab=botp5}
C {iopin.sym} -600 180 0 0 {name=p7 lab=botp6}
C {iopin.sym} -600 210 0 0 {name=p8 lab=botp7}
C {iopin.sym} -600 240 0 0 {name=p9 lab=botn0}
C {iopin.sym} -600 270 0 0 {name=p10 lab=botn1}
C {iopin.sym} -600 300 0 0 {name=p11 lab=botn2}
C {iopin.sym} -600 330 0 0 {name=p12 lab=botn3}
C {iopin.sym} -600 360 0 0 {name=p13 lab=botn4}
C {iopin.sym} -600 390 0 0 {name=p14 lab=botn5}
C {iopin.sym} -600 420 0 0 {name=p15 lab=botn6}
C {iopin.sym} -600 450 0 0 {name=p16 lab=botn7}
C {iopin.sym} -600 480 0 0 {name=p17 lab=sump}
C {iopin.sym} -600 510 0 0 {name=p18 lab=sumn}
C {iopin.sym} -600 540 0 0 {name=p19 lab=outp}
C {iopin.sym} -600 570 0 0 {name=p20 lab=outn}
C {iopin.sym} -600 600 0 0 {name=p21 lab=vcmi}
C {iopin.sym} -600 630 0 0 {name=p22 lab=vcm}
C {ipin.sym} -600 660 0 0 {name=p23 lab=top}
C {ipin.sym} -600 690 0 0 {name=p24 lab=sum}
C {ipin.sym} -600 720 0 0 {name=p25 lab=fb}
C {ipin.sym} -600 750 0 0 {name=p26 lab=rst}
C {iopin.sym} -600 780 0 0 {name=p27 lab=vdd}
C {iopin.sym} -600 810 0 0 {name=p28 lab=vss}
T {p side units} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=botp0}
T {10 x 10 um for 0.1 % sigma from 1 % over sqrt(100 um2)} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cp1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=topp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=botp1}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cp2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=botp2}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cp3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=topp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=botp3}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cp4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=topp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=botp4}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cp5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=topp}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=botp5}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cp6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=botp6}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cp7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=topp}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=botp7}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=Cfp0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=topp}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=fbp}
T {Cf = 2 Cu as two units} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=Cfp1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l19 lab=topp}
C {lab_pin.sym} 1900 30 0 0 {name=l20 lab=fbp}
T {n side units} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Cn0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=topn}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=botn0}
T {10 x 10 um for 0.1 % sigma from 1 % over sqrt(100 um2)} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cn1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l23 lab=topn}
C {lab_pin.sym} 200 430 0 0 {name=l24 lab=botn1}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=Cn2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l25 lab=topn}
C {lab_pin.sym} 400 430 0 0 {name=l26 lab=botn2}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=Cn3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l27 lab=topn}
C {lab_pin.sym} 600 430 0 0 {name=l28 lab=botn3}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=Cn4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l29 lab=topn}
C {lab_pin.sym} 800 430 0 0 {name=l30 lab=botn4}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=Cn5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l31 lab=topn}
C {lab_pin.sym} 1000 430 0 0 {name=l32 lab=botn5}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Cn6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l33 lab=topn}
C {lab_pin.sym} 1200 430 0 0 {name=l34 lab=botn6}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Cn7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l35 lab=topn}
C {lab_pin.sym} 1400 430 0 0 {name=l36 lab=botn7}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=Cfn0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l37 lab=topn}
C {lab_pin.sym} 1700 430 0 0 {name=l38 lab=fbn}
T {Cf = 2 Cu as two units} 1760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 400 0 0 {name=Cfn1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l39 lab=topn}
C {lab_pin.sym} 1900 430 0 0 {name=l40 lab=fbn}
T {top plate switches} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mtopp l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=topp}
C {lab_pin.sym} -20 900 0 1 {name=l42 lab=top}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=vcmi}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=vss}
T {0.5u/0.3u gives 13.6 kOhm at slow_cold and 21 ns with the 1.55 pF top plate, with little channel charge} 70 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mtopn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l45 lab=topn}
C {lab_pin.sym} 380 900 0 1 {name=l46 lab=top}
C {lab_pin.sym} 420 930 0 0 {name=l47 lab=vcmi}
C {lab_pin.sym} 420 900 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Msump l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l49 lab=topp}
C {lab_pin.sym} 780 900 0 1 {name=l50 lab=sum}
C {lab_pin.sym} 820 930 0 0 {name=l51 lab=sump}
C {lab_pin.sym} 820 900 0 0 {name=l52 lab=vss}
T {same device as the top switch so both banks load the summing node alike} 870 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Msumn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l53 lab=topn}
C {lab_pin.sym} 1180 900 0 1 {name=l54 lab=sum}
C {lab_pin.sym} 1220 930 0 0 {name=l55 lab=sumn}
C {lab_pin.sym} 1220 900 0 0 {name=l56 lab=vss}
T {feedback and reset} 0 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mfbnp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=fbp}
C {lab_pin.sym} -20 1200 0 1 {name=l58 lab=fb}
C {lab_pin.sym} 20 1230 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 20 1200 0 0 {name=l60 lab=vss}
T {2u/0.3u for 13.6 kOhm at slow_cold over the 0.35 to 0.85 V output range} 70 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mfbpp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l61 lab=fbp}
C {lab_pin.sym} 380 1200 0 1 {name=l62 lab=fb_bar}
C {lab_pin.sym} 420 1170 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 420 1200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mrstnp l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l65 lab=fbp}
C {lab_pin.sym} -20 1500 0 1 {name=l66 lab=rst}
C {lab_pin.sym} 20 1530 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 20 1500 0 0 {name=l68 lab=vss}
T {1u/0.3u is enough here, 29 kOhm at slow_cold is 9 ns with Cf} 70 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=Mrstpp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l69 lab=fbp}
C {lab_pin.sym} 380 1500 0 1 {name=l70 lab=rst_bar}
C {lab_pin.sym} 420 1470 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 420 1500 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mfbnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l73 lab=fbn}
C {lab_pin.sym} 780 1200 0 1 {name=l74 lab=fb}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 820 1200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mfbpn l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l77 lab=fbn}
C {lab_pin.sym} 1180 1200 0 1 {name=l78 lab=fb_bar}
C {lab_pin.sym} 1220 1170 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mrstnn l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l81 lab=fbn}
C {lab_pin.sym} 780 1500 0 1 {name=l82 lab=rst}
C {lab_pin.sym} 820 1530 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 820 1500 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mrstpn l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l85 lab=fbn}
C {lab_pin.sym} 1180 1500 0 1 {name=l86 lab=rst_bar}
C {lab_pin.sym} 1220 1470 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 1220 1500 0 0 {name=l88 lab=vdd}
T {local inverters} 0 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=Minvn_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l89 lab=fb_bar}
C {lab_pin.sym} -20 1900 0 1 {name=l90 lab=fb}
C {lab_pin.sym} 20 1930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l92 lab=vss}
T {minimum inverter for a light gate load} 70 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Minvp_fb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l93 lab=fb_bar}
C {lab_pin.sym} -20 1800 0 1 {name=l94 lab=fb}
C {lab_pin.sym} 20 1770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=Minvn_rst l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 0 {name=l97 lab=rst_bar}
C {lab_pin.sym} 780 1900 0 1 {name=l98 lab=rst}
C {lab_pin.sym} 820 1930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 820 1900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Minvp_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l101 lab=rst_bar}
C {lab_pin.sym} 780 1800 0 1 {name=l102 lab=rst}
C {lab_pin.sym} 820 1770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l104 lab=vdd}
T {wire loads} 0 2080 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cwire_topp m=1 value=20f}
C {lab_pin.sym} 0 2170 0 0 {name=l105 lab=topp}
C {lab_pin.sym} 0 2230 0 0 {name=l106 lab=vss}
T {wire estimate for 200 um across the array} 40 2180 0 0 0.2 0.2 {}
C {capa.sym} 400 2200 0 0 {name=Cwire_topn m=1 value=20f}
C {lab_pin.sym} 400 2170 0 0 {name=l107 lab=topn}
C {lab_pin.sym} 400 2230 0 0 {name=l108 lab=vss}
C {capa.sym} 800 2200 0 0 {name=Cwire_sump m=1 value=10f}
C {lab_pin.sym} 800 2170 0 0 {name=l109 lab=sump}
C {lab_pin.sym} 800 2230 0 0 {name=l110 lab=vss}
T {wire estimate for 100 um to the OTA} 840 2180 0 0 0.2 0.2 {}
C {capa.sym} 1200 2200 0 0 {name=Cwire_sumn m=1 value=10f}
C {lab_pin.sym} 1200 2170 0 0 {name=l111 lab=sumn}
C {lab_pin.sym} 1200 2230 0 0 {name=l112 lab=vss}
