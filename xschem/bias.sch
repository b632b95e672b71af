v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MR l=10u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 220 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {reference diode, 1 um fingers like every mirror leg} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1 l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 620 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=vss}
T {0.4 uA to the vbp replica, long against DIBL} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=vbpc}
C {lab_pin.sym} 1020 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=vss}
T {0.2 uA to the cascode bias} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP1 l=1u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 1420 170 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
T {replica of the ota source, 4 fingers at 0.1 uA} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP1C l=0.5u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1820 170 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 1780 200 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 1820 200 0 0 {name=l20 lab=vdd}
T {cascode replica keeps MP1 at the ota source voltage} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MP2 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 2220 170 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 2220 200 0 0 {name=l24 lab=vdd}
T {narrow long diode shares 0.255 V about equally between ota source and cascode at 105 C} 2240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP3 l=1u w=9.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 220 470 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=vdd}
T {0.2 uA into the nmos cascode bias} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN3 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l29 lab=vbnc}
C {lab_pin.sym} 620 530 0 0 {name=l30 lab=nc}
C {lab_pin.sym} 580 500 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} 620 500 0 0 {name=l32 lab=vss}
T {cascode density of the ota cascode} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RN w=0.5u l=1880u model=rppd body=vss spiceprefix=X b=0 m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 1000 470 0 0 {name=l33 lab=nc}
C {lab_pin.sym} 1000 530 0 0 {name=l34 lab=vss}
T {1 Mohm puts the fold nodes near 0.2 V, inside the 67 mV left above both saturation voltages} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MP4 l=1u w=19.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l35 lab=rs}
C {lab_pin.sym} 1420 470 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1420 500 0 0 {name=l38 lab=vdd}
T {branch replica at one tenth of the sink current} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MP5 l=0.5u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 1820 470 0 0 {name=l40 lab=rs}
C {lab_pin.sym} 1780 500 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 1820 500 0 0 {name=l42 lab=vdd}
T {replica cascode} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MN4 l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 2220 530 0 0 {name=l44 lab=rf}
C {lab_pin.sym} 2180 500 0 0 {name=l45 lab=vbnc}
C {lab_pin.sym} 2220 500 0 0 {name=l46 lab=vss}
T {replica cascode} 2240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MN5 l=6u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l47 lab=rf}
C {lab_pin.sym} 220 830 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 220 800 0 0 {name=l50 lab=vss}
T {sink replica, 2 of the 20 fingers of the ota sink} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP6 l=1u w=38.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l51 lab=ss}
C {lab_pin.sym} 620 770 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 620 800 0 0 {name=l54 lab=vdd}
T {0.8 uA into the common-mode string, so vcmi and vcmc settle in 10 us} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MP6C l=0.5u w=19.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l55 lab=vcmc}
C {lab_pin.sym} 1020 770 0 0 {name=l56 lab=ss}
C {lab_pin.sym} 980 800 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 1020 800 0 0 {name=l58 lab=vdd}
T {cascode keeps the string current independent of vcmc} 1040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RA w=0.5u l=2145u model=rppd body=vss spiceprefix=X b=0 m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 1400 770 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1400 830 0 0 {name=l60 lab=vcmc}
T {supply share cancels the resistor corner spread} 1440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RB w=0.5u l=348u model=rppd body=vss spiceprefix=X b=0 m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 1800 770 0 0 {name=l61 lab=vcmc}
C {lab_pin.sym} 1800 830 0 0 {name=l62 lab=vcmi}
T {sets vcmc near 0.55 V, where the latch input pair keeps its gain} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=RC w=0.5u l=417.5u model=rppd body=vss spiceprefix=X b=0 m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"}
C {lab_pin.sym} 2200 770 0 0 {name=l63 lab=vcmi}
C {lab_pin.sym} 2200 830 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CI model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l65 lab=vcmi}
C {lab_pin.sym} 200 1130 0 0 {name=l66 lab=vss}
T {2 pF holds vcmi while ten top plates a side switch on} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l67 lab=vcmc}
C {lab_pin.sym} 600 1130 0 0 {name=l68 lab=vss}
T {1 pF against the latch kickback} 640 1140 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=iref}
C {opin.sym} -200 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 80 0 0 {name=p3 lab=vbpc}
C {opin.sym} -200 120 0 0 {name=p4 lab=vbnc}
C {opin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -200 200 0 0 {name=p6 lab=vcmi}
C {opin.sym} -200 240 0 0 {name=p7 lab=vcmc}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
