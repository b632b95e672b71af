v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MT l=1u w=259.2u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 220 170 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vdd}
T {tail 5.4 uA, 54 fingers of the 0.1 uA source unit} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=foldn}
C {lab_pin.sym} 620 170 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
T {input pair, weak inversion, 24 um2 for 0.65 mV pair sigma} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l9 lab=foldp}
C {lab_pin.sym} 1020 170 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=vdd}
T {input pair, weak inversion, 24 um2 for 0.65 mV pair sigma} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M3 l=1u w=62.4u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=srcp}
C {lab_pin.sym} 1420 170 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
T {1.3 uA source in weak inversion, saturated at 0.13 V at 105 C} 1440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M4 l=1u w=62.4u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l17 lab=srcn}
C {lab_pin.sym} 1820 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1820 200 0 0 {name=l20 lab=vdd}
T {1.3 uA source in weak inversion, saturated at 0.13 V at 105 C} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=M5 l=0.5u w=31.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 2220 170 0 0 {name=l22 lab=srcp}
C {lab_pin.sym} 2180 200 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 2220 200 0 0 {name=l24 lab=vdd}
T {cascode, wide for a small saturation voltage} 2240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M6 l=0.5u w=31.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 220 470 0 0 {name=l26 lab=srcn}
C {lab_pin.sym} 180 500 0 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 220 500 0 0 {name=l28 lab=vdd}
T {cascode, wide for a small saturation voltage} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M7 l=8u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 620 530 0 0 {name=l30 lab=foldp}
C {lab_pin.sym} 580 500 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} 620 500 0 0 {name=l32 lab=vss}
T {cascode, long because lv nmos output resistance is low} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M8 l=8u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1020 530 0 0 {name=l34 lab=foldn}
C {lab_pin.sym} 980 500 0 0 {name=l35 lab=vbnc}
C {lab_pin.sym} 1020 500 0 0 {name=l36 lab=vss}
T {cascode, long because lv nmos output resistance is low} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M9 l=6u w=24u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l37 lab=foldp}
C {lab_pin.sym} 1420 530 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l39 lab=cmc}
C {lab_pin.sym} 1420 500 0 0 {name=l40 lab=vss}
T {4 uA sink, 144 um2 for matching, W/L 4 keeps vdsat near 0.13 V} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M10 l=6u w=24u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l41 lab=foldn}
C {lab_pin.sym} 1820 530 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1780 500 0 0 {name=l43 lab=cmc}
C {lab_pin.sym} 1820 500 0 0 {name=l44 lab=vss}
T {4 uA sink, 144 um2 for matching, W/L 4 keeps vdsat near 0.13 V} 1840 540 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {opin.sym} -200 80 0 0 {name=p3 lab=outp}
C {opin.sym} -200 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -200 240 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -200 280 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
