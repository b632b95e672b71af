v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=p1b}
C {lab_pin.sym} 220 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 220 200 0 0 {name=l4 lab=vss}
T {local complement of p1} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l5 lab=p1b}
C {lab_pin.sym} 620 170 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 620 200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l9 lab=p2b}
C {lab_pin.sym} 1020 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 1020 200 0 0 {name=l12 lab=vss}
T {local complement of p2} 1040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l13 lab=p2b}
C {lab_pin.sym} 1420 170 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l15 lab=p2}
C {lab_pin.sym} 1420 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CSP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l17 lab=cmc}
C {lab_pin.sym} 1800 230 0 0 {name=l18 lab=outp}
T {250 fF sense, slows the drift from sink gate leakage} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=CSN model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l19 lab=cmc}
C {lab_pin.sym} 2200 230 0 0 {name=l20 lab=outn}
T {250 fF sense, slows the drift from sink gate leakage} 2240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CRP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 200 530 0 0 {name=l22 lab=ap}
T {equal to sense, half the error a refresh; no p2 before a sampling edge} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CRN model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l23 lab=bn}
C {lab_pin.sym} 600 530 0 0 {name=l24 lab=an}
T {equal to sense, half the error a refresh; no p2 before a sampling edge} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MS1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 1020 530 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 980 500 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 1020 500 0 0 {name=l28 lab=vss}
T {small switches, L 0.3 for low leakage at 105 C} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MS2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 1420 470 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 1380 500 0 0 {name=l31 lab=p1b}
C {lab_pin.sym} 1420 500 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MS3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l33 lab=an}
C {lab_pin.sym} 1820 530 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 1780 500 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 1820 500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MS4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l37 lab=an}
C {lab_pin.sym} 2220 470 0 0 {name=l38 lab=vcm}
C {lab_pin.sym} 2180 500 0 0 {name=l39 lab=p1b}
C {lab_pin.sym} 2220 500 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MS5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 220 830 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 180 800 0 0 {name=l43 lab=p1}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=vss}
T {vbn is low, an nmos alone passes it} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MS6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l45 lab=bn}
C {lab_pin.sym} 620 830 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 580 800 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 620 800 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MS7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 1020 830 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 980 800 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 1020 800 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MS8 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l53 lab=ap}
C {lab_pin.sym} 1420 770 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1380 800 0 0 {name=l55 lab=p2b}
C {lab_pin.sym} 1420 800 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MS9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l57 lab=an}
C {lab_pin.sym} 1820 830 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1780 800 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 1820 800 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MS10 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l61 lab=an}
C {lab_pin.sym} 2220 770 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 2180 800 0 0 {name=l63 lab=p2b}
C {lab_pin.sym} 2220 800 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MS11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l65 lab=bp}
C {lab_pin.sym} 220 1130 0 0 {name=l66 lab=cmc}
C {lab_pin.sym} 180 1100 0 0 {name=l67 lab=p2}
C {lab_pin.sym} 220 1100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MS12 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l69 lab=bn}
C {lab_pin.sym} 620 1130 0 0 {name=l70 lab=cmc}
C {lab_pin.sym} 580 1100 0 0 {name=l71 lab=p2}
C {lab_pin.sym} 620 1100 0 0 {name=l72 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vcm}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -200 200 0 0 {name=p6 lab=p1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=p2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
