v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=vinp}
C {iopin.sym} -800 30 0 0 {name=p2 lab=vinn}
C {iopin.sym} -800 60 0 0 {name=p3 lab=outp}
C {iopin.sym} -800 90 0 0 {name=p4 lab=outn}
C {iopin.sym} -800 120 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -800 150 0 0 {name=p6 lab=vrefn}
C {ipin.sym} -800 180 0 0 {name=p7 lab=in}
C {ipin.sym} -800 210 0 0 {name=p8 lab=out}
C {ipin.sym} -800 240 0 0 {name=p9 lab=dacp0}
C {ipin.sym} -800 270 0 0 {name=p10 lab=dacp1}
C {ipin.sym} -800 300 0 0 {name=p11 lab=dacp2}
C {ipin.sym} -800 330 0 0 {name=p12 lab=dacp3}
C {ipin.sym} -800 360 0 0 {name=p13 lab=dacp4}
C {ipin.sym} -800 390 0 0 {name=p14 lab=dacp5}
C {ipin.sym} -800 420 0 0 {name=p15 lab=dacp6}
C {ipin.sym} -800 450 0 0 {name=p16 lab=dacp7}
C {ipin.sym} -800 480 0 0 {name=p17 lab=dacn0}
C {ipin.sym} -800 510 0 0 {name=p18 lab=dacn1}
C {ipin.sym} -800 540 0 0 {name=p19 lab=dacn2}
C {ipin.sym} -800 570 0 0 {name=p20 lab=dacn3}
C {ipin.sym} -800 600 0 0 {name=p21 lab=dacn4}
C {ipin.sym} -800 630 0 0 {name=p22 lab=dacn5}
C {ipin.sym} -800 660 0 0 {name=p23 lab=dacn6}
C {ipin.sym} -800 690 0 0 {name=p24 lab=dacn7}
C {iopin.sym} -800 720 0 0 {name=p25 lab=botp0}
C {iopin.sym} -800 750 0 0 {name=p26 lab=botp1}
C {iopin.sym} -800 780 0 0 {name=p27 lab=botp2}
C {iopin.sym} -800 810 0 0 {name=p28 lab=botp3}
C {iopin.sym} -800 840 0 0 {name=p29 lab=botp4}
C {iopin.sym} -800 870 0 0 {name=p30 lab=botp5}
C {iopin.sym} -800 900 0 0 {name=p31 lab=botp6}
C {iopin.sym} -800 930 0 0 {name=p32 lab=botp7}
C {iopin.sym} -800 960 0 0 {name=p33 lab=botn0}
C {iopin.sym} -800 990 0 0 {name=p34 lab=botn1}
C {iopin.sym} -800 1020 0 0 {name=p35 lab=botn2}
C {iopin.sym} -800 1050 0 0 {name=p36 lab=botn3}
C {iopin.sym} -800 1080 0 0 {name=p37 lab=botn4}
C {iopin.sym} -800 1110 0 0 {name=p38 lab=botn5}
C {iopin.sym} -800 1140 0 0 {name=p39 lab=botn6}
C {iopin.sym} -800 1170 0 0 {name=p40 lab=botn7}
C {iopin.sym} -800 1200 0 0 {name=p41 lab=vdd}
C {iopin.sym} -800 1230 0 0 {name=p42 lab=vss}
T {p side} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Minpn0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=botp0}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vinp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2u/0.3u for 13.6 kOhm at slow_cold mid-range against 20 kOhm allowed. At L 0.13u the gate reads 184 kOhm} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=Minpp0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 30 0 0 {name=l5 lab=botp0}
C {lab_pin.sym} 330 0 0 1 {name=l6 lab=in_bar}
C {lab_pin.sym} 370 -30 0 0 {name=l7 lab=vinp}
C {lab_pin.sym} 370 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Moutpn0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=botp0}
C {lab_pin.sym} 680 0 0 1 {name=l10 lab=out}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=Moutpp0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l13 lab=botp0}
C {lab_pin.sym} 1030 0 0 1 {name=l14 lab=out_bar}
C {lab_pin.sym} 1070 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1070 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mrefpp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=botp0}
C {lab_pin.sym} -20 300 0 1 {name=l18 lab=dacp_bar0}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vrefp}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vdd}
T {0.5u/0.13u pmos with full gate drive to 1.0 V, 5.6 kOhm at slow_cold} 70 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 300 0 0 {name=Mrefnp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 270 0 0 {name=l21 lab=botp0}
C {lab_pin.sym} 330 300 0 1 {name=l22 lab=dacn0}
C {lab_pin.sym} 370 330 0 0 {name=l23 lab=vrefn}
C {lab_pin.sym} 370 300 0 0 {name=l24 lab=vss}
T {0.5u/0.13u nmos with full gate drive to 0.2 V, 4.0 kOhm at slow_cold} 420 260 0 0 0.2 0.2 {}
C {capa.sym} 700 300 0 0 {name=Cwire_botp0 m=1 value=20f}
C {lab_pin.sym} 700 270 0 0 {name=l25 lab=botp0}
C {lab_pin.sym} 700 330 0 0 {name=l26 lab=vss}
T {wire estimate for 200 um to the array} 740 280 0 0 0.2 0.2 {}
T {n side} 2000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Minnn0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l27 lab=botn0}
C {lab_pin.sym} 1980 0 0 1 {name=l28 lab=in}
C {lab_pin.sym} 2020 30 0 0 {name=l29 lab=vinn}
C {lab_pin.sym} 2020 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 0 0 0 {name=Minnp0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 30 0 0 {name=l31 lab=botn0}
C {lab_pin.sym} 2330 0 0 1 {name=l32 lab=in_bar}
C {lab_pin.sym} 2370 -30 0 0 {name=l33 lab=vinn}
C {lab_pin.sym} 2370 0 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=Moutnn0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l35 lab=botn0}
C {lab_pin.sym} 2680 0 0 1 {name=l36 lab=out}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 0 0 0 {name=Moutnp0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 30 0 0 {name=l39 lab=botn0}
C {lab_pin.sym} 3030 0 0 1 {name=l40 lab=out_bar}
C {lab_pin.sym} 3070 -30 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 3070 0 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=Mrefpn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=botn0}
C {lab_pin.sym} 1980 300 0 1 {name=l44 lab=dacn_bar0}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vrefp}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 300 0 0 {name=Mrefnn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 270 0 0 {name=l47 lab=botn0}
C {lab_pin.sym} 2330 300 0 1 {name=l48 lab=dacp0}
C {lab_pin.sym} 2370 330 0 0 {name=l49 lab=vrefn}
C {lab_pin.sym} 2370 300 0 0 {name=l50 lab=vss}
C {capa.sym} 2700 300 0 0 {name=Cwire_botn0 m=1 value=20f}
C {lab_pin.sym} 2700 270 0 0 {name=l51 lab=botn0}
C {lab_pin.sym} 2700 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Minpn1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l53 lab=botp1}
C {lab_pin.sym} -20 700 0 1 {name=l54 lab=in}
C {lab_pin.sym} 20 730 0 0 {name=l55 lab=vinp}
C {lab_pin.sym} 20 700 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 700 0 0 {name=Minpp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 730 0 0 {name=l57 lab=botp1}
C {lab_pin.sym} 330 700 0 1 {name=l58 lab=in_bar}
C {lab_pin.sym} 370 670 0 0 {name=l59 lab=vinp}
C {lab_pin.sym} 370 700 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=Moutpn1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l61 lab=botp1}
C {lab_pin.sym} 680 700 0 1 {name=l62 lab=out}
C {lab_pin.sym} 720 730 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 720 700 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 700 0 0 {name=Moutpp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 730 0 0 {name=l65 lab=botp1}
C {lab_pin.sym} 1030 700 0 1 {name=l66 lab=out_bar}
C {lab_pin.sym} 1070 670 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 1070 700 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mrefpp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l69 lab=botp1}
C {lab_pin.sym} -20 1000 0 1 {name=l70 lab=dacp_bar1}
C {lab_pin.sym} 20 970 0 0 {name=l71 lab=vrefp}
C {lab_pin.sym} 20 1000 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1000 0 0 {name=Mrefnp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 970 0 0 {name=l73 lab=botp1}
C {lab_pin.sym} 330 1000 0 1 {name=l74 lab=dacn1}
C {lab_pin.sym} 370 1030 0 0 {name=l75 lab=vrefn}
C {lab_pin.sym} 370 1000 0 0 {name=l76 lab=vss}
C {capa.sym} 700 1000 0 0 {name=Cwire_botp1 m=1 value=20f}
C {lab_pin.sym} 700 970 0 0 {name=l77 lab=botp1}
C {lab_pin.sym} 700 1030 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=Minnn1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l79 lab=botn1}
C {lab_pin.sym} 1980 700 0 1 {name=l80 lab=in}
C {lab_pin.sym} 2020 730 0 0 {name=l81 lab=vinn}
C {lab_pin.sym} 2020 700 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 700 0 0 {name=Minnp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 730 0 0 {name=l83 lab=botn1}
C {lab_pin.sym} 2330 700 0 1 {name=l84 lab=in_bar}
C {lab_pin.sym} 2370 670 0 0 {name=l85 lab=vinn}
C {lab_pin.sym} 2370 700 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=Moutnn1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l87 lab=botn1}
C {lab_pin.sym} 2680 700 0 1 {name=l88 lab=out}
C {lab_pin.sym} 2720 730 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 2720 700 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 700 0 0 {name=Moutnp1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 730 0 0 {name=l91 lab=botn1}
C {lab_pin.sym} 3030 700 0 1 {name=l92 lab=out_bar}
C {lab_pin.sym} 3070 670 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 3070 700 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=Mrefpn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l95 lab=botn1}
C {lab_pin.sym} 1980 1000 0 1 {name=l96 lab=dacn_bar1}
C {lab_pin.sym} 2020 970 0 0 {name=l97 lab=vrefp}
C {lab_pin.sym} 2020 1000 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1000 0 0 {name=Mrefnn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 970 0 0 {name=l99 lab=botn1}
C {lab_pin.sym} 2330 1000 0 1 {name=l100 lab=dacp1}
C {lab_pin.sym} 2370 1030 0 0 {name=l101 lab=vrefn}
C {lab_pin.sym} 2370 1000 0 0 {name=l102 lab=vss}
C {capa.sym} 2700 1000 0 0 {name=Cwire_botn1 m=1 value=20f}
C {lab_pin.sym} 2700 970 0 0 {name=l103 lab=botn1}
C {lab_pin.sym} 2700 1030 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Minpn2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l105 lab=botp2}
C {lab_pin.sym} -20 1400 0 1 {name=l106 lab=in}
C {lab_pin.sym} 20 1430 0 0 {name=l107 lab=vinp}
C {lab_pin.sym} 20 1400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1400 0 0 {name=Minpp2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1430 0 0 {name=l109 lab=botp2}
C {lab_pin.sym} 330 1400 0 1 {name=l110 lab=in_bar}
C {lab_pin.sym} 370 1370 0 0 {name=l111 lab=vinp}
C {lab_pin.sym} 370 1400 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=Moutpn2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l113 lab=botp2}
C {lab_pin.sym} 680 1400 0 1 {name=l114 lab=out}
C {lab_pin.sym} 720 1430 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 720 1400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1400 0 0 {name=Moutpp2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1430 0 0 {name=l117 lab=botp2}
C {lab_pin.sym} 1030 1400 0 1 {name=l118 lab=out_bar}
C {lab_pin.sym} 1070 1370 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 1070 1400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Mrefpp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l121 lab=botp2}
C {lab_pin.sym} -20 1700 0 1 {name=l122 lab=dacp_bar2}
C {lab_pin.sym} 20 1670 0 0 {name=l123 lab=vrefp}
C {lab_pin.sym} 20 1700 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1700 0 0 {name=Mrefnp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1670 0 0 {name=l125 lab=botp2}
C {lab_pin.sym} 330 1700 0 1 {name=l126 lab=dacn2}
C {lab_pin.sym} 370 1730 0 0 {name=l127 lab=vrefn}
C {lab_pin.sym} 370 1700 0 0 {name=l128 lab=vss}
C {capa.sym} 700 1700 0 0 {name=Cwire_botp2 m=1 value=20f}
C {lab_pin.sym} 700 1670 0 0 {name=l129 lab=botp2}
C {lab_pin.sym} 700 1730 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=Minnn2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l131 lab=botn2}
C {lab_pin.sym} 1980 1400 0 1 {name=l132 lab=in}
C {lab_pin.sym} 2020 1430 0 0 {name=l133 lab=vinn}
C {lab_pin.sym} 2020 1400 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 1400 0 0 {name=Minnp2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 1430 0 0 {name=l135 lab=botn2}
C {lab_pin.sym} 2330 1400 0 1 {name=l136 lab=in_bar}
C {lab_pin.sym} 2370 1370 0 0 {name=l137 lab=vinn}
C {lab_pin.sym} 2370 1400 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=Moutnn2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l139 lab=botn2}
C {lab_pin.sym} 2680 1400 0 1 {name=l140 lab=out}
C {lab_pin.sym} 2720 1430 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 2720 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 1400 0 0 {name=Moutnp2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 1430 0 0 {name=l143 lab=botn2}
C {lab_pin.sym} 3030 1400 0 1 {name=l144 lab=out_bar}
C {lab_pin.sym} 3070 1370 0 0 {name=l145 lab=outn}
C {lab_pin.sym} 3070 1400 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=Mrefpn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 0 {name=l147 lab=botn2}
C {lab_pin.sym} 1980 1700 0 1 {name=l148 lab=dacn_bar2}
C {lab_pin.sym} 2020 1670 0 0 {name=l149 lab=vrefp}
C {lab_pin.sym} 2020 1700 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1700 0 0 {name=Mrefnn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1670 0 0 {name=l151 lab=botn2}
C {lab_pin.sym} 2330 1700 0 1 {name=l152 lab=dacp2}
C {lab_pin.sym} 2370 1730 0 0 {name=l153 lab=vrefn}
C {lab_pin.sym} 2370 1700 0 0 {name=l154 lab=vss}
C {capa.sym} 2700 1700 0 0 {name=Cwire_botn2 m=1 value=20f}
C {lab_pin.sym} 2700 1670 0 0 {name=l155 lab=botn2}
C {lab_pin.sym} 2700 1730 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Minpn3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l157 lab=botp3}
C {lab_pin.sym} -20 2100 0 1 {name=l158 lab=in}
C {lab_pin.sym} 20 2130 0 0 {name=l159 lab=vinp}
C {lab_pin.sym} 20 2100 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2100 0 0 {name=Minpp3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 2130 0 0 {name=l161 lab=botp3}
C {lab_pin.sym} 330 2100 0 1 {name=l162 lab=in_bar}
C {lab_pin.sym} 370 2070 0 0 {name=l163 lab=vinp}
C {lab_pin.sym} 370 2100 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=Moutpn3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l165 lab=botp3}
C {lab_pin.sym} 680 2100 0 1 {name=l166 lab=out}
C {lab_pin.sym} 720 2130 0 0 {name=l167 lab=outp}
C {lab_pin.sym} 720 2100 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2100 0 0 {name=Moutpp3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2130 0 0 {name=l169 lab=botp3}
C {lab_pin.sym} 1030 2100 0 1 {name=l170 lab=out_bar}
C {lab_pin.sym} 1070 2070 0 0 {name=l171 lab=outp}
C {lab_pin.sym} 1070 2100 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mrefpp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l173 lab=botp3}
C {lab_pin.sym} -20 2400 0 1 {name=l174 lab=dacp_bar3}
C {lab_pin.sym} 20 2370 0 0 {name=l175 lab=vrefp}
C {lab_pin.sym} 20 2400 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2400 0 0 {name=Mrefnp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 2370 0 0 {name=l177 lab=botp3}
C {lab_pin.sym} 330 2400 0 1 {name=l178 lab=dacn3}
C {lab_pin.sym} 370 2430 0 0 {name=l179 lab=vrefn}
C {lab_pin.sym} 370 2400 0 0 {name=l180 lab=vss}
C {capa.sym} 700 2400 0 0 {name=Cwire_botp3 m=1 value=20f}
C {lab_pin.sym} 700 2370 0 0 {name=l181 lab=botp3}
C {lab_pin.sym} 700 2430 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=Minnn3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l183 lab=botn3}
C {lab_pin.sym} 1980 2100 0 1 {name=l184 lab=in}
C {lab_pin.sym} 2020 2130 0 0 {name=l185 lab=vinn}
C {lab_pin.sym} 2020 2100 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 2100 0 0 {name=Minnp3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 2130 0 0 {name=l187 lab=botn3}
C {lab_pin.sym} 2330 2100 0 1 {name=l188 lab=in_bar}
C {lab_pin.sym} 2370 2070 0 0 {name=l189 lab=vinn}
C {lab_pin.sym} 2370 2100 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2100 0 0 {name=Moutnn3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l191 lab=botn3}
C {lab_pin.sym} 2680 2100 0 1 {name=l192 lab=out}
C {lab_pin.sym} 2720 2130 0 0 {name=l193 lab=outn}
C {lab_pin.sym} 2720 2100 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 2100 0 0 {name=Moutnp3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 2130 0 0 {name=l195 lab=botn3}
C {lab_pin.sym} 3030 2100 0 1 {name=l196 lab=out_bar}
C {lab_pin.sym} 3070 2070 0 0 {name=l197 lab=outn}
C {lab_pin.sym} 3070 2100 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Mrefpn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l199 lab=botn3}
C {lab_pin.sym} 1980 2400 0 1 {name=l200 lab=dacn_bar3}
C {lab_pin.sym} 2020 2370 0 0 {name=l201 lab=vrefp}
C {lab_pin.sym} 2020 2400 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 2400 0 0 {name=Mrefnn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 2370 0 0 {name=l203 lab=botn3}
C {lab_pin.sym} 2330 2400 0 1 {name=l204 lab=dacp3}
C {lab_pin.sym} 2370 2430 0 0 {name=l205 lab=vrefn}
C {lab_pin.sym} 2370 2400 0 0 {name=l206 lab=vss}
C {capa.sym} 2700 2400 0 0 {name=Cwire_botn3 m=1 value=20f}
C {lab_pin.sym} 2700 2370 0 0 {name=l207 lab=botn3}
C {lab_pin.sym} 2700 2430 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=Minpn4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l209 lab=botp4}
C {lab_pin.sym} -20 2800 0 1 {name=l210 lab=in}
C {lab_pin.sym} 20 2830 0 0 {name=l211 lab=vinp}
C {lab_pin.sym} 20 2800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2800 0 0 {name=Minpp4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 2830 0 0 {name=l213 lab=botp4}
C {lab_pin.sym} 330 2800 0 1 {name=l214 lab=in_bar}
C {lab_pin.sym} 370 2770 0 0 {name=l215 lab=vinp}
C {lab_pin.sym} 370 2800 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2800 0 0 {name=Moutpn4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2770 0 0 {name=l217 lab=botp4}
C {lab_pin.sym} 680 2800 0 1 {name=l218 lab=out}
C {lab_pin.sym} 720 2830 0 0 {name=l219 lab=outp}
C {lab_pin.sym} 720 2800 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2800 0 0 {name=Moutpp4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2830 0 0 {name=l221 lab=botp4}
C {lab_pin.sym} 1030 2800 0 1 {name=l222 lab=out_bar}
C {lab_pin.sym} 1070 2770 0 0 {name=l223 lab=outp}
C {lab_pin.sym} 1070 2800 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=Mrefpp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l225 lab=botp4}
C {lab_pin.sym} -20 3100 0 1 {name=l226 lab=dacp_bar4}
C {lab_pin.sym} 20 3070 0 0 {name=l227 lab=vrefp}
C {lab_pin.sym} 20 3100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 3100 0 0 {name=Mrefnp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 3070 0 0 {name=l229 lab=botp4}
C {lab_pin.sym} 330 3100 0 1 {name=l230 lab=dacn4}
C {lab_pin.sym} 370 3130 0 0 {name=l231 lab=vrefn}
C {lab_pin.sym} 370 3100 0 0 {name=l232 lab=vss}
C {capa.sym} 700 3100 0 0 {name=Cwire_botp4 m=1 value=20f}
C {lab_pin.sym} 700 3070 0 0 {name=l233 lab=botp4}
C {lab_pin.sym} 700 3130 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=Minnn4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l235 lab=botn4}
C {lab_pin.sym} 1980 2800 0 1 {name=l236 lab=in}
C {lab_pin.sym} 2020 2830 0 0 {name=l237 lab=vinn}
C {lab_pin.sym} 2020 2800 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 2800 0 0 {name=Minnp4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 2830 0 0 {name=l239 lab=botn4}
C {lab_pin.sym} 2330 2800 0 1 {name=l240 lab=in_bar}
C {lab_pin.sym} 2370 2770 0 0 {name=l241 lab=vinn}
C {lab_pin.sym} 2370 2800 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2800 0 0 {name=Moutnn4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2770 0 0 {name=l243 lab=botn4}
C {lab_pin.sym} 2680 2800 0 1 {name=l244 lab=out}
C {lab_pin.sym} 2720 2830 0 0 {name=l245 lab=outn}
C {lab_pin.sym} 2720 2800 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 2800 0 0 {name=Moutnp4 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 2830 0 0 {name=l247 lab=botn4}
C {lab_pin.sym} 3030 2800 0 1 {name=l248 lab=out_bar}
C {lab_pin.sym} 3070 2770 0 0 {name=l249 lab=outn}
C {lab_pin.sym} 3070 2800 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=Mrefpn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3130 0 0 {name=l251 lab=botn4}
C {lab_pin.sym} 1980 3100 0 1 {name=l252 lab=dacn_bar4}
C {lab_pin.sym} 2020 3070 0 0 {name=l253 lab=vrefp}
C {lab_pin.sym} 2020 3100 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 3100 0 0 {name=Mrefnn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 3070 0 0 {name=l255 lab=botn4}
C {lab_pin.sym} 2330 3100 0 1 {name=l256 lab=dacp4}
C {lab_pin.sym} 2370 3130 0 0 {name=l257 lab=vrefn}
C {lab_pin.sym} 2370 3100 0 0 {name=l258 lab=vss}
C {capa.sym} 2700 3100 0 0 {name=Cwire_botn4 m=1 value=20f}
C {lab_pin.sym} 2700 3070 0 0 {name=l259 lab=botn4}
C {lab_pin.sym} 2700 3130 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Minpn5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l261 lab=botp5}
C {lab_pin.sym} -20 3500 0 1 {name=l262 lab=in}
C {lab_pin.sym} 20 3530 0 0 {name=l263 lab=vinp}
C {lab_pin.sym} 20 3500 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 3500 0 0 {name=Minpp5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 3530 0 0 {name=l265 lab=botp5}
C {lab_pin.sym} 330 3500 0 1 {name=l266 lab=in_bar}
C {lab_pin.sym} 370 3470 0 0 {name=l267 lab=vinp}
C {lab_pin.sym} 370 3500 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3500 0 0 {name=Moutpn5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3470 0 0 {name=l269 lab=botp5}
C {lab_pin.sym} 680 3500 0 1 {name=l270 lab=out}
C {lab_pin.sym} 720 3530 0 0 {name=l271 lab=outp}
C {lab_pin.sym} 720 3500 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 3500 0 0 {name=Moutpp5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 3530 0 0 {name=l273 lab=botp5}
C {lab_pin.sym} 1030 3500 0 1 {name=l274 lab=out_bar}
C {lab_pin.sym} 1070 3470 0 0 {name=l275 lab=outp}
C {lab_pin.sym} 1070 3500 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=Mrefpp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=l277 lab=botp5}
C {lab_pin.sym} -20 3800 0 1 {name=l278 lab=dacp_bar5}
C {lab_pin.sym} 20 3770 0 0 {name=l279 lab=vrefp}
C {lab_pin.sym} 20 3800 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 3800 0 0 {name=Mrefnp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 3770 0 0 {name=l281 lab=botp5}
C {lab_pin.sym} 330 3800 0 1 {name=l282 lab=dacn5}
C {lab_pin.sym} 370 3830 0 0 {name=l283 lab=vrefn}
C {lab_pin.sym} 370 3800 0 0 {name=l284 lab=vss}
C {capa.sym} 700 3800 0 0 {name=Cwire_botp5 m=1 value=20f}
C {lab_pin.sym} 700 3770 0 0 {name=l285 lab=botp5}
C {lab_pin.sym} 700 3830 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3500 0 0 {name=Minnn5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 0 {name=l287 lab=botn5}
C {lab_pin.sym} 1980 3500 0 1 {name=l288 lab=in}
C {lab_pin.sym} 2020 3530 0 0 {name=l289 lab=vinn}
C {lab_pin.sym} 2020 3500 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 3500 0 0 {name=Minnp5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 3530 0 0 {name=l291 lab=botn5}
C {lab_pin.sym} 2330 3500 0 1 {name=l292 lab=in_bar}
C {lab_pin.sym} 2370 3470 0 0 {name=l293 lab=vinn}
C {lab_pin.sym} 2370 3500 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3500 0 0 {name=Moutnn5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3470 0 0 {name=l295 lab=botn5}
C {lab_pin.sym} 2680 3500 0 1 {name=l296 lab=out}
C {lab_pin.sym} 2720 3530 0 0 {name=l297 lab=outn}
C {lab_pin.sym} 2720 3500 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 3500 0 0 {name=Moutnp5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 3530 0 0 {name=l299 lab=botn5}
C {lab_pin.sym} 3030 3500 0 1 {name=l300 lab=out_bar}
C {lab_pin.sym} 3070 3470 0 0 {name=l301 lab=outn}
C {lab_pin.sym} 3070 3500 0 0 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3800 0 0 {name=Mrefpn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3830 0 0 {name=l303 lab=botn5}
C {lab_pin.sym} 1980 3800 0 1 {name=l304 lab=dacn_bar5}
C {lab_pin.sym} 2020 3770 0 0 {name=l305 lab=vrefp}
C {lab_pin.sym} 2020 3800 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 3800 0 0 {name=Mrefnn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 3770 0 0 {name=l307 lab=botn5}
C {lab_pin.sym} 2330 3800 0 1 {name=l308 lab=dacp5}
C {lab_pin.sym} 2370 3830 0 0 {name=l309 lab=vrefn}
C {lab_pin.sym} 2370 3800 0 0 {name=l310 lab=vss}
C {capa.sym} 2700 3800 0 0 {name=Cwire_botn5 m=1 value=20f}
C {lab_pin.sym} 2700 3770 0 0 {name=l311 lab=botn5}
C {lab_pin.sym} 2700 3830 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=Minpn6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l313 lab=botp6}
C {lab_pin.sym} -20 4200 0 1 {name=l314 lab=in}
C {lab_pin.sym} 20 4230 0 0 {name=l315 lab=vinp}
C {lab_pin.sym} 20 4200 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 4200 0 0 {name=Minpp6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 4230 0 0 {name=l317 lab=botp6}
C {lab_pin.sym} 330 4200 0 1 {name=l318 lab=in_bar}
C {lab_pin.sym} 370 4170 0 0 {name=l319 lab=vinp}
C {lab_pin.sym} 370 4200 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4200 0 0 {name=Moutpn6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4170 0 0 {name=l321 lab=botp6}
C {lab_pin.sym} 680 4200 0 1 {name=l322 lab=out}
C {lab_pin.sym} 720 4230 0 0 {name=l323 lab=outp}
C {lab_pin.sym} 720 4200 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 4200 0 0 {name=Moutpp6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 4230 0 0 {name=l325 lab=botp6}
C {lab_pin.sym} 1030 4200 0 1 {name=l326 lab=out_bar}
C {lab_pin.sym} 1070 4170 0 0 {name=l327 lab=outp}
C {lab_pin.sym} 1070 4200 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=Mrefpp6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 0 {name=l329 lab=botp6}
C {lab_pin.sym} -20 4500 0 1 {name=l330 lab=dacp_bar6}
C {lab_pin.sym} 20 4470 0 0 {name=l331 lab=vrefp}
C {lab_pin.sym} 20 4500 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 4500 0 0 {name=Mrefnp6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 4470 0 0 {name=l333 lab=botp6}
C {lab_pin.sym} 330 4500 0 1 {name=l334 lab=dacn6}
C {lab_pin.sym} 370 4530 0 0 {name=l335 lab=vrefn}
C {lab_pin.sym} 370 4500 0 0 {name=l336 lab=vss}
C {capa.sym} 700 4500 0 0 {name=Cwire_botp6 m=1 value=20f}
C {lab_pin.sym} 700 4470 0 0 {name=l337 lab=botp6}
C {lab_pin.sym} 700 4530 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4200 0 0 {name=Minnn6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4170 0 0 {name=l339 lab=botn6}
C {lab_pin.sym} 1980 4200 0 1 {name=l340 lab=in}
C {lab_pin.sym} 2020 4230 0 0 {name=l341 lab=vinn}
C {lab_pin.sym} 2020 4200 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 4200 0 0 {name=Minnp6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 4230 0 0 {name=l343 lab=botn6}
C {lab_pin.sym} 2330 4200 0 1 {name=l344 lab=in_bar}
C {lab_pin.sym} 2370 4170 0 0 {name=l345 lab=vinn}
C {lab_pin.sym} 2370 4200 0 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4200 0 0 {name=Moutnn6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4170 0 0 {name=l347 lab=botn6}
C {lab_pin.sym} 2680 4200 0 1 {name=l348 lab=out}
C {lab_pin.sym} 2720 4230 0 0 {name=l349 lab=outn}
C {lab_pin.sym} 2720 4200 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 4200 0 0 {name=Moutnp6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 4230 0 0 {name=l351 lab=botn6}
C {lab_pin.sym} 3030 4200 0 1 {name=l352 lab=out_bar}
C {lab_pin.sym} 3070 4170 0 0 {name=l353 lab=outn}
C {lab_pin.sym} 3070 4200 0 0 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4500 0 0 {name=Mrefpn6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4530 0 0 {name=l355 lab=botn6}
C {lab_pin.sym} 1980 4500 0 1 {name=l356 lab=dacn_bar6}
C {lab_pin.sym} 2020 4470 0 0 {name=l357 lab=vrefp}
C {lab_pin.sym} 2020 4500 0 0 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 4500 0 0 {name=Mrefnn6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 4470 0 0 {name=l359 lab=botn6}
C {lab_pin.sym} 2330 4500 0 1 {name=l360 lab=dacp6}
C {lab_pin.sym} 2370 4530 0 0 {name=l361 lab=vrefn}
C {lab_pin.sym} 2370 4500 0 0 {name=l362 lab=vss}
C {capa.sym} 2700 4500 0 0 {name=Cwire_botn6 m=1 value=20f}
C {lab_pin.sym} 2700 4470 0 0 {name=l363 lab=botn6}
C {lab_pin.sym} 2700 4530 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4900 0 0 {name=Minpn7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4870 0 0 {name=l365 lab=botp7}
C {lab_pin.sym} -20 4900 0 1 {name=l366 lab=in}
C {lab_pin.sym} 20 4930 0 0 {name=l367 lab=vinp}
C {lab_pin.sym} 20 4900 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 4900 0 0 {name=Minpp7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 4930 0 0 {name=l369 lab=botp7}
C {lab_pin.sym} 330 4900 0 1 {name=l370 lab=in_bar}
C {lab_pin.sym} 370 4870 0 0 {name=l371 lab=vinp}
C {lab_pin.sym} 370 4900 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4900 0 0 {name=Moutpn7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 4870 0 0 {name=l373 lab=botp7}
C {lab_pin.sym} 680 4900 0 1 {name=l374 lab=out}
C {lab_pin.sym} 720 4930 0 0 {name=l375 lab=outp}
C {lab_pin.sym} 720 4900 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 4900 0 0 {name=Moutpp7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 4930 0 0 {name=l377 lab=botp7}
C {lab_pin.sym} 1030 4900 0 1 {name=l378 lab=out_bar}
C {lab_pin.sym} 1070 4870 0 0 {name=l379 lab=outp}
C {lab_pin.sym} 1070 4900 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=Mrefpp7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l381 lab=botp7}
C {lab_pin.sym} -20 5200 0 1 {name=l382 lab=dacp_bar7}
C {lab_pin.sym} 20 5170 0 0 {name=l383 lab=vrefp}
C {lab_pin.sym} 20 5200 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 5200 0 0 {name=Mrefnp7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 5170 0 0 {name=l385 lab=botp7}
C {lab_pin.sym} 330 5200 0 1 {name=l386 lab=dacn7}
C {lab_pin.sym} 370 5230 0 0 {name=l387 lab=vrefn}
C {lab_pin.sym} 370 5200 0 0 {name=l388 lab=vss}
C {capa.sym} 700 5200 0 0 {name=Cwire_botp7 m=1 value=20f}
C {lab_pin.sym} 700 5170 0 0 {name=l389 lab=botp7}
C {lab_pin.sym} 700 5230 0 0 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4900 0 0 {name=Minnn7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4870 0 0 {name=l391 lab=botn7}
C {lab_pin.sym} 1980 4900 0 1 {name=l392 lab=in}
C {lab_pin.sym} 2020 4930 0 0 {name=l393 lab=vinn}
C {lab_pin.sym} 2020 4900 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 4900 0 0 {name=Minnp7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 4930 0 0 {name=l395 lab=botn7}
C {lab_pin.sym} 2330 4900 0 1 {name=l396 lab=in_bar}
C {lab_pin.sym} 2370 4870 0 0 {name=l397 lab=vinn}
C {lab_pin.sym} 2370 4900 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4900 0 0 {name=Moutnn7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4870 0 0 {name=l399 lab=botn7}
C {lab_pin.sym} 2680 4900 0 1 {name=l400 lab=out}
C {lab_pin.sym} 2720 4930 0 0 {name=l401 lab=outn}
C {lab_pin.sym} 2720 4900 0 0 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 4900 0 0 {name=Moutnp7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 4930 0 0 {name=l403 lab=botn7}
C {lab_pin.sym} 3030 4900 0 1 {name=l404 lab=out_bar}
C {lab_pin.sym} 3070 4870 0 0 {name=l405 lab=outn}
C {lab_pin.sym} 3070 4900 0 0 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5200 0 0 {name=Mrefpn7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5230 0 0 {name=l407 lab=botn7}
C {lab_pin.sym} 1980 5200 0 1 {name=l408 lab=dacn_bar7}
C {lab_pin.sym} 2020 5170 0 0 {name=l409 lab=vrefp}
C {lab_pin.sym} 2020 5200 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 5200 0 0 {name=Mrefnn7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 5170 0 0 {name=l411 lab=botn7}
C {lab_pin.sym} 2330 5200 0 1 {name=l412 lab=dacp7}
C {lab_pin.sym} 2370 5230 0 0 {name=l413 lab=vrefn}
C {lab_pin.sym} 2370 5200 0 0 {name=l414 lab=vss}
C {capa.sym} 2700 5200 0 0 {name=Cwire_botn7 m=1 value=20f}
C {lab_pin.sym} 2700 5170 0 0 {name=l415 lab=botn7}
C {lab_pin.sym} 2700 5230 0 0 {name=l416 lab=vss}
T {local inverters} 4400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Minvp_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 30 0 0 {name=l417 lab=in_bar}
C {lab_pin.sym} 4380 0 0 1 {name=l418 lab=in}
C {lab_pin.sym} 4420 -30 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 4420 0 0 0 {name=l420 lab=vdd}
T {minimum inverter for a light gate load} 4470 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=Minvn_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 70 0 0 {name=l421 lab=in_bar}
C {lab_pin.sym} 4380 100 0 1 {name=l422 lab=in}
C {lab_pin.sym} 4420 130 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 4420 100 0 0 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 0 0 0 {name=Minvp_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 30 0 0 {name=l425 lab=out_bar}
C {lab_pin.sym} 5080 0 0 1 {name=l426 lab=out}
C {lab_pin.sym} 5120 -30 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 5120 0 0 0 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 100 0 0 {name=Minvn_out l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 70 0 0 {name=l429 lab=out_bar}
C {lab_pin.sym} 5080 100 0 1 {name=l430 lab=out}
C {lab_pin.sym} 5120 130 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 5120 100 0 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 350 0 0 {name=Minvp_dacp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 380 0 0 {name=l433 lab=dacp_bar0}
C {lab_pin.sym} 4380 350 0 1 {name=l434 lab=dacp0}
C {lab_pin.sym} 4420 320 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 4420 350 0 0 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 450 0 0 {name=Minvn_dacp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 420 0 0 {name=l437 lab=dacp_bar0}
C {lab_pin.sym} 4380 450 0 1 {name=l438 lab=dacp0}
C {lab_pin.sym} 4420 480 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 4420 450 0 0 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 350 0 0 {name=Minvp_dacp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 380 0 0 {name=l441 lab=dacp_bar1}
C {lab_pin.sym} 5080 350 0 1 {name=l442 lab=dacp1}
C {lab_pin.sym} 5120 320 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 5120 350 0 0 {name=l444 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 450 0 0 {name=Minvn_dacp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 420 0 0 {name=l445 lab=dacp_bar1}
C {lab_pin.sym} 5080 450 0 1 {name=l446 lab=dacp1}
C {lab_pin.sym} 5120 480 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 5120 450 0 0 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=Minvp_dacp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 730 0 0 {name=l449 lab=dacp_bar2}
C {lab_pin.sym} 4380 700 0 1 {name=l450 lab=dacp2}
C {lab_pin.sym} 4420 670 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 4420 700 0 0 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 800 0 0 {name=Minvn_dacp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 770 0 0 {name=l453 lab=dacp_bar2}
C {lab_pin.sym} 4380 800 0 1 {name=l454 lab=dacp2}
C {lab_pin.sym} 4420 830 0 0 {name=l455 lab=vss}
C {lab_pin.sym} 4420 800 0 0 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 700 0 0 {name=Minvp_dacp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 730 0 0 {name=l457 lab=dacp_bar3}
C {lab_pin.sym} 5080 700 0 1 {name=l458 lab=dacp3}
C {lab_pin.sym} 5120 670 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 5120 700 0 0 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 800 0 0 {name=Minvn_dacp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 770 0 0 {name=l461 lab=dacp_bar3}
C {lab_pin.sym} 5080 800 0 1 {name=l462 lab=dacp3}
C {lab_pin.sym} 5120 830 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 5120 800 0 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1050 0 0 {name=Minvp_dacp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1080 0 0 {name=l465 lab=dacp_bar4}
C {lab_pin.sym} 4380 1050 0 1 {name=l466 lab=dacp4}
C {lab_pin.sym} 4420 1020 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 4420 1050 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1150 0 0 {name=Minvn_dacp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1120 0 0 {name=l469 lab=dacp_bar4}
C {lab_pin.sym} 4380 1150 0 1 {name=l470 lab=dacp4}
C {lab_pin.sym} 4420 1180 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 4420 1150 0 0 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1050 0 0 {name=Minvp_dacp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1080 0 0 {name=l473 lab=dacp_bar5}
C {lab_pin.sym} 5080 1050 0 1 {name=l474 lab=dacp5}
C {lab_pin.sym} 5120 1020 0 0 {name=l475 lab=vdd}
C {lab_pin.sym} 5120 1050 0 0 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1150 0 0 {name=Minvn_dacp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1120 0 0 {name=l477 lab=dacp_bar5}
C {lab_pin.sym} 5080 1150 0 1 {name=l478 lab=dacp5}
C {lab_pin.sym} 5120 1180 0 0 {name=l479 lab=vss}
C {lab_pin.sym} 5120 1150 0 0 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1400 0 0 {name=Minvp_dacp6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1430 0 0 {name=l481 lab=dacp_bar6}
C {lab_pin.sym} 4380 1400 0 1 {name=l482 lab=dacp6}
C {lab_pin.sym} 4420 1370 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 4420 1400 0 0 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1500 0 0 {name=Minvn_dacp6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1470 0 0 {name=l485 lab=dacp_bar6}
C {lab_pin.sym} 4380 1500 0 1 {name=l486 lab=dacp6}
C {lab_pin.sym} 4420 1530 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 4420 1500 0 0 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1400 0 0 {name=Minvp_dacp7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1430 0 0 {name=l489 lab=dacp_bar7}
C {lab_pin.sym} 5080 1400 0 1 {name=l490 lab=dacp7}
C {lab_pin.sym} 5120 1370 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 5120 1400 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1500 0 0 {name=Minvn_dacp7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1470 0 0 {name=l493 lab=dacp_bar7}
C {lab_pin.sym} 5080 1500 0 1 {name=l494 lab=dacp7}
C {lab_pin.sym} 5120 1530 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 5120 1500 0 0 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1750 0 0 {name=Minvp_dacn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1780 0 0 {name=l497 lab=dacn_bar0}
C {lab_pin.sym} 4380 1750 0 1 {name=l498 lab=dacn0}
C {lab_pin.sym} 4420 1720 0 0 {name=l499 lab=vdd}
C {lab_pin.sym} 4420 1750 0 0 {name=l500 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1850 0 0 {name=Minvn_dacn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1820 0 0 {name=l501 lab=dacn_bar0}
C {lab_pin.sym} 4380 1850 0 1 {name=l502 lab=dacn0}
C {lab_pin.sym} 4420 1880 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 4420 1850 0 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 1750 0 0 {name=Minvp_dacn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 1780 0 0 {name=l505 lab=dacn_bar1}
C {lab_pin.sym} 5080 1750 0 1 {name=l506 lab=dacn1}
C {lab_pin.sym} 5120 1720 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 5120 1750 0 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1850 0 0 {name=Minvn_dacn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 1820 0 0 {name=l509 lab=dacn_bar1}
C {lab_pin.sym} 5080 1850 0 1 {name=l510 lab=dacn1}
C {lab_pin.sym} 5120 1880 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 5120 1850 0 0 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2100 0 0 {name=Minvp_dacn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2130 0 0 {name=l513 lab=dacn_bar2}
C {lab_pin.sym} 4380 2100 0 1 {name=l514 lab=dacn2}
C {lab_pin.sym} 4420 2070 0 0 {name=l515 lab=vdd}
C {lab_pin.sym} 4420 2100 0 0 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2200 0 0 {name=Minvn_dacn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2170 0 0 {name=l517 lab=dacn_bar2}
C {lab_pin.sym} 4380 2200 0 1 {name=l518 lab=dacn2}
C {lab_pin.sym} 4420 2230 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 4420 2200 0 0 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 2100 0 0 {name=Minvp_dacn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 2130 0 0 {name=l521 lab=dacn_bar3}
C {lab_pin.sym} 5080 2100 0 1 {name=l522 lab=dacn3}
C {lab_pin.sym} 5120 2070 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 5120 2100 0 0 {name=l524 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 2200 0 0 {name=Minvn_dacn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 2170 0 0 {name=l525 lab=dacn_bar3}
C {lab_pin.sym} 5080 2200 0 1 {name=l526 lab=dacn3}
C {lab_pin.sym} 5120 2230 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 5120 2200 0 0 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2450 0 0 {name=Minvp_dacn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2480 0 0 {name=l529 lab=dacn_bar4}
C {lab_pin.sym} 4380 2450 0 1 {name=l530 lab=dacn4}
C {lab_pin.sym} 4420 2420 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 4420 2450 0 0 {name=l532 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2550 0 0 {name=Minvn_dacn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2520 0 0 {name=l533 lab=dacn_bar4}
C {lab_pin.sym} 4380 2550 0 1 {name=l534 lab=dacn4}
C {lab_pin.sym} 4420 2580 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 4420 2550 0 0 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 2450 0 0 {name=Minvp_dacn5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 2480 0 0 {name=l537 lab=dacn_bar5}
C {lab_pin.sym} 5080 2450 0 1 {name=l538 lab=dacn5}
C {lab_pin.sym} 5120 2420 0 0 {name=l539 lab=vdd}
C {lab_pin.sym} 5120 2450 0 0 {name=l540 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 2550 0 0 {name=Minvn_dacn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 2520 0 0 {name=l541 lab=dacn_bar5}
C {lab_pin.sym} 5080 2550 0 1 {name=l542 lab=dacn5}
C {lab_pin.sym} 5120 2580 0 0 {name=l543 lab=vss}
C {lab_pin.sym} 5120 2550 0 0 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2800 0 0 {name=Minvp_dacn6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2830 0 0 {name=l545 lab=dacn_bar6}
C {lab_pin.sym} 4380 2800 0 1 {name=l546 lab=dacn6}
C {lab_pin.sym} 4420 2770 0 0 {name=l547 lab=vdd}
C {lab_pin.sym} 4420 2800 0 0 {name=l548 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2900 0 0 {name=Minvn_dacn6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2870 0 0 {name=l549 lab=dacn_bar6}
C {lab_pin.sym} 4380 2900 0 1 {name=l550 lab=dacn6}
C {lab_pin.sym} 4420 2930 0 0 {name=l551 lab=vss}
C {lab_pin.sym} 4420 2900 0 0 {name=l552 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 2800 0 0 {name=Minvp_dacn7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 2830 0 0 {name=l553 lab=dacn_bar7}
C {lab_pin.sym} 5080 2800 0 1 {name=l554 lab=dacn7}
C {lab_pin.sym} 5120 2770 0 0 {name=l555 lab=vdd}
C {lab_pin.sym} 5120 2800 0 0 {name=l556 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 2900 0 0 {name=Minvn_dacn7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 2870 0 0 {name=l557 lab=dacn_bar7}
C {lab_pin.sym} 5080 2900 0 1 {name=l558 lab=dacn7}
C {lab_pin.sym} 5120 2930 0 0 {name=l559 lab=vss}
C {lab_pin.sym} 5120 2900 0 0 {name=l560 lab=vss}
