v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_sel_in_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=plate_p}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=sel_in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vinp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small gate, far plate needs only 1 ns} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP_sel_in_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=plate_p}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=sel_in_b}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vinp}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN_sel_out_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=plate_p}
C {lab_pin.sym} 780 0 0 1 {name=l10 lab=sel_out}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {small gate, far plate needs only 1 ns} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_sel_out_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=plate_p}
C {lab_pin.sym} 1180 0 0 1 {name=l14 lab=sel_out_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_tap_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=plate_p}
C {lab_pin.sym} 1580 0 0 1 {name=l18 lab=tap_local}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=tapp}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {small, little injection as it opens at the strobe} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP_tap_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=plate_p}
C {lab_pin.sym} 1980 0 0 1 {name=l22 lab=tap_local_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=tapp}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN_sel_in_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 lab=plate_n}
C {lab_pin.sym} -20 250 0 1 {name=l26 lab=sel_in}
C {lab_pin.sym} 20 280 0 0 {name=l27 lab=vinn}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=vss}
T {small gate, far plate needs only 1 ns} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP_sel_in_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l29 lab=plate_n}
C {lab_pin.sym} 380 250 0 1 {name=l30 lab=sel_in_b}
C {lab_pin.sym} 420 220 0 0 {name=l31 lab=vinn}
C {lab_pin.sym} 420 250 0 0 {name=l32 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN_sel_out_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=plate_n}
C {lab_pin.sym} 780 250 0 1 {name=l34 lab=sel_out}
C {lab_pin.sym} 820 280 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 820 250 0 0 {name=l36 lab=vss}
T {small gate, far plate needs only 1 ns} 850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MP_sel_out_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l37 lab=plate_n}
C {lab_pin.sym} 1180 250 0 1 {name=l38 lab=sel_out_b}
C {lab_pin.sym} 1220 220 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 1250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MN_tap_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l41 lab=plate_n}
C {lab_pin.sym} 1580 250 0 1 {name=l42 lab=tap_local}
C {lab_pin.sym} 1620 280 0 0 {name=l43 lab=tapn}
C {lab_pin.sym} 1620 250 0 0 {name=l44 lab=vss}
T {small, little injection as it opens at the strobe} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MP_tap_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 280 0 0 {name=l45 lab=plate_n}
C {lab_pin.sym} 1980 250 0 1 {name=l46 lab=tap_local_b}
C {lab_pin.sym} 2020 220 0 0 {name=l47 lab=tapn}
C {lab_pin.sym} 2020 250 0 0 {name=l48 lab=vdd}
T {pass 0.2 to 1.0 V with the nmos} 2050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C_in_p model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=gate_p}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=plate_p}
T {150 fF, 1.5x the input gate, so the pair's own offset dominates} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C_in_n model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=plate_n}
T {150 fF, 1.5x the input gate, so the pair's own offset dominates} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C_plate_p model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l53 lab=plate_p}
C {lab_pin.sym} 800 530 0 0 {name=l54 lab=vss}
T {25 fF, holds the far plate while it floats in the strobe} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C_plate_n model=cap_cmim w=4.08u l=4.08u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l55 lab=plate_n}
C {lab_pin.sym} 1200 530 0 0 {name=l56 lab=vss}
T {25 fF, holds the far plate while it floats in the strobe} 1250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MN_sample_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l57 lab=gate_p}
C {lab_pin.sym} 1580 500 0 1 {name=l58 lab=sample}
C {lab_pin.sym} 1620 530 0 0 {name=l59 lab=vcmc}
C {lab_pin.sym} 1620 500 0 0 {name=l60 lab=vss}
T {long, low injection, the pmos alone stalls near 0.55 V} 1650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MP_sample_p l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l61 lab=gate_p}
C {lab_pin.sym} 1980 500 0 1 {name=l62 lab=sample_b}
C {lab_pin.sym} 2020 470 0 0 {name=l63 lab=vcmc}
C {lab_pin.sym} 2020 500 0 0 {name=l64 lab=vdd}
T {long, low leakage and injection} 2050 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MN_sample_n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l65 lab=gate_n}
C {lab_pin.sym} -20 750 0 1 {name=l66 lab=sample}
C {lab_pin.sym} 20 780 0 0 {name=l67 lab=vcmc}
C {lab_pin.sym} 20 750 0 0 {name=l68 lab=vss}
T {long, low injection, the pmos alone stalls near 0.55 V} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MP_sample_n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 780 0 0 {name=l69 lab=gate_n}
C {lab_pin.sym} 380 750 0 1 {name=l70 lab=sample_b}
C {lab_pin.sym} 420 720 0 0 {name=l71 lab=vcmc}
C {lab_pin.sym} 420 750 0 0 {name=l72 lab=vdd}
T {long, low leakage and injection} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MN_inv_sel_in l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l73 lab=sel_in_b}
C {lab_pin.sym} 780 750 0 1 {name=l74 lab=sel_in}
C {lab_pin.sym} 820 780 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 750 0 0 {name=l76 lab=vss}
T {minimum, drives two gates} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MP_inv_sel_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l77 lab=sel_in_b}
C {lab_pin.sym} 1180 750 0 1 {name=l78 lab=sel_in}
C {lab_pin.sym} 1220 720 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 750 0 0 {name=l80 lab=vdd}
T {minimum, drives two gates} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MN_inv_sel_out l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 0 {name=l81 lab=sel_out_b}
C {lab_pin.sym} 1580 750 0 1 {name=l82 lab=sel_out}
C {lab_pin.sym} 1620 780 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 750 0 0 {name=l84 lab=vss}
T {minimum, drives two gates} 1650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=MP_inv_sel_out l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 780 0 0 {name=l85 lab=sel_out_b}
C {lab_pin.sym} 1980 750 0 1 {name=l86 lab=sel_out}
C {lab_pin.sym} 2020 720 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2020 750 0 0 {name=l88 lab=vdd}
T {minimum, drives two gates} 2050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN_inv_tap l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l89 lab=tap_b}
C {lab_pin.sym} -20 1000 0 1 {name=l90 lab=tap}
C {lab_pin.sym} 20 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l92 lab=vss}
T {minimum, drives two gates} 50 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP_inv_tap l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l93 lab=tap_b}
C {lab_pin.sym} 380 1000 0 1 {name=l94 lab=tap}
C {lab_pin.sym} 420 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l96 lab=vdd}
T {minimum, drives two gates} 450 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN_inv_sample l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l97 lab=sample_b}
C {lab_pin.sym} 780 1000 0 1 {name=l98 lab=sample}
C {lab_pin.sym} 820 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l100 lab=vss}
T {minimum, drives two gates} 850 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP_inv_sample l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l101 lab=sample_b}
C {lab_pin.sym} 1180 1000 0 1 {name=l102 lab=sample}
C {lab_pin.sym} 1220 970 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=vdd}
T {minimum, drives two gates} 1250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN_inv_strobe l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l105 lab=strobe_b}
C {lab_pin.sym} 1580 1000 0 1 {name=l106 lab=strobe}
C {lab_pin.sym} 1620 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l108 lab=vss}
T {minimum, local copy of the strobe} 1650 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP_inv_strobe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l109 lab=strobe_b}
C {lab_pin.sym} 1980 1000 0 1 {name=l110 lab=strobe}
C {lab_pin.sym} 2020 970 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2020 1000 0 0 {name=l112 lab=vdd}
T {minimum, local copy of the strobe} 2050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN_buf_strobe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l113 lab=strobe_late}
C {lab_pin.sym} -20 1250 0 1 {name=l114 lab=strobe_b}
C {lab_pin.sym} 20 1280 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l116 lab=vss}
T {two gate delays, taps open before the tail} 50 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=MP_buf_strobe l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1280 0 0 {name=l117 lab=strobe_late}
C {lab_pin.sym} 380 1250 0 1 {name=l118 lab=strobe_b}
C {lab_pin.sym} 420 1220 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 420 1250 0 0 {name=l120 lab=vdd}
T {two gate delays, taps open before the tail} 450 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=MP_tap_local_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1280 0 0 {name=l121 lab=stack_tap}
C {lab_pin.sym} 780 1250 0 1 {name=l122 lab=strobe}
C {lab_pin.sym} 820 1220 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1250 0 0 {name=l124 lab=vdd}
T {series pair, wider} 850 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MP_tap_local_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 0 {name=l125 lab=tap_local}
C {lab_pin.sym} 1180 1250 0 1 {name=l126 lab=tap_b}
C {lab_pin.sym} 1220 1220 0 0 {name=l127 lab=stack_tap}
C {lab_pin.sym} 1220 1250 0 0 {name=l128 lab=vdd}
T {series pair, wider} 1250 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=MN_tap_local_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l129 lab=tap_local}
C {lab_pin.sym} 1580 1250 0 1 {name=l130 lab=strobe}
C {lab_pin.sym} 1620 1280 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1620 1250 0 0 {name=l132 lab=vss}
T {minimum, opens the taps at the strobe} 1650 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=MN_tap_local_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l133 lab=tap_local}
C {lab_pin.sym} 1980 1250 0 1 {name=l134 lab=tap_b}
C {lab_pin.sym} 2020 1280 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2020 1250 0 0 {name=l136 lab=vss}
T {minimum, opens the taps at the strobe} 2050 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN_inv_tap_local l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l137 lab=tap_local_b}
C {lab_pin.sym} -20 1500 0 1 {name=l138 lab=tap_local}
C {lab_pin.sym} 20 1530 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l140 lab=vss}
T {minimum, drives two gates} 50 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP_inv_tap_local l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=tap_local_b}
C {lab_pin.sym} 380 1500 0 1 {name=l142 lab=tap_local}
C {lab_pin.sym} 420 1470 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 420 1500 0 0 {name=l144 lab=vdd}
T {minimum, drives two gates} 450 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN_tail l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 780 1500 0 1 {name=l146 lab=strobe_late}
C {lab_pin.sym} 820 1530 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l148 lab=vss}
T {weak, keeps the pair near weak inversion} 850 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN_in_p l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l149 lab=drain_p}
C {lab_pin.sym} 1180 1500 0 1 {name=l150 lab=gate_p}
C {lab_pin.sym} 1220 1530 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 1220 1500 0 0 {name=l152 lab=vss}
T {12 um2, 1.1 mV sigma, gm/I near its limit} 1250 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MN_in_n l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l153 lab=drain_n}
C {lab_pin.sym} 1580 1500 0 1 {name=l154 lab=gate_n}
C {lab_pin.sym} 1620 1530 0 0 {name=l155 lab=tail}
C {lab_pin.sym} 1620 1500 0 0 {name=l156 lab=vss}
T {12 um2, 1.1 mV sigma, gm/I near its limit} 1650 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MN_cross_p l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l157 lab=latch_p}
C {lab_pin.sym} 1980 1500 0 1 {name=l158 lab=latch_n}
C {lab_pin.sym} 2020 1530 0 0 {name=l159 lab=drain_p}
C {lab_pin.sym} 2020 1500 0 0 {name=l160 lab=vss}
T {1 um2, divided by the integration gain} 2050 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MN_cross_n l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l161 lab=latch_n}
C {lab_pin.sym} -20 1750 0 1 {name=l162 lab=latch_p}
C {lab_pin.sym} 20 1780 0 0 {name=l163 lab=drain_n}
C {lab_pin.sym} 20 1750 0 0 {name=l164 lab=vss}
T {1 um2, divided by the integration gain} 50 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=MP_cross_p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1780 0 0 {name=l165 lab=latch_p}
C {lab_pin.sym} 380 1750 0 1 {name=l166 lab=latch_n}
C {lab_pin.sym} 420 1720 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 420 1750 0 0 {name=l168 lab=vdd}
T {long for matching, acts last} 450 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=MP_cross_n l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1780 0 0 {name=l169 lab=latch_n}
C {lab_pin.sym} 780 1750 0 1 {name=l170 lab=latch_p}
C {lab_pin.sym} 820 1720 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1750 0 0 {name=l172 lab=vdd}
T {long for matching, acts last} 850 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=MP_precharge_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 0 {name=l173 lab=latch_p}
C {lab_pin.sym} 1180 1750 0 1 {name=l174 lab=strobe_late}
C {lab_pin.sym} 1220 1720 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 1750 0 0 {name=l176 lab=vdd}
T {minimum, resets in well under 0.5 us} 1250 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=MP_precharge_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1780 0 0 {name=l177 lab=latch_n}
C {lab_pin.sym} 1580 1750 0 1 {name=l178 lab=strobe_late}
C {lab_pin.sym} 1620 1720 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1750 0 0 {name=l180 lab=vdd}
T {minimum, resets in well under 0.5 us} 1650 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1750 0 0 {name=MP_precharge_drain_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1780 0 0 {name=l181 lab=drain_p}
C {lab_pin.sym} 1980 1750 0 1 {name=l182 lab=strobe_late}
C {lab_pin.sym} 2020 1720 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 2020 1750 0 0 {name=l184 lab=vdd}
T {minimum, clears the last decision} 2050 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP_precharge_drain_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l185 lab=drain_n}
C {lab_pin.sym} -20 2000 0 1 {name=l186 lab=strobe_late}
C {lab_pin.sym} 20 1970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l188 lab=vdd}
T {minimum, clears the last decision} 50 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MN_inv_latch_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l189 lab=reset}
C {lab_pin.sym} 380 2000 0 1 {name=l190 lab=latch_p}
C {lab_pin.sym} 420 2030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l192 lab=vss}
T {equal load, isolates the latch state} 450 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP_inv_latch_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l193 lab=reset}
C {lab_pin.sym} 780 2000 0 1 {name=l194 lab=latch_p}
C {lab_pin.sym} 820 1970 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 2000 0 0 {name=l196 lab=vdd}
T {equal load, isolates the latch state} 850 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MN_inv_latch_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l197 lab=set}
C {lab_pin.sym} 1180 2000 0 1 {name=l198 lab=latch_n}
C {lab_pin.sym} 1220 2030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l200 lab=vss}
T {equal load, isolates the latch state} 1250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MP_inv_latch_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2030 0 0 {name=l201 lab=set}
C {lab_pin.sym} 1580 2000 0 1 {name=l202 lab=latch_n}
C {lab_pin.sym} 1620 1970 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 2000 0 0 {name=l204 lab=vdd}
T {equal load, isolates the latch state} 1650 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MP_dout_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 0 {name=l205 lab=stack_dout}
C {lab_pin.sym} 1980 2000 0 1 {name=l206 lab=reset}
C {lab_pin.sym} 2020 1970 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 2000 0 0 {name=l208 lab=vdd}
T {series pair, wider} 2050 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MP_dout_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2280 0 0 {name=l209 lab=dout}
C {lab_pin.sym} -20 2250 0 1 {name=l210 lab=dout_b}
C {lab_pin.sym} 20 2220 0 0 {name=l211 lab=stack_dout}
C {lab_pin.sym} 20 2250 0 0 {name=l212 lab=vdd}
T {series pair, wider} 50 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=MN_dout_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2220 0 0 {name=l213 lab=dout}
C {lab_pin.sym} 380 2250 0 1 {name=l214 lab=reset}
C {lab_pin.sym} 420 2280 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 420 2250 0 0 {name=l216 lab=vss}
T {minimum, static hold} 450 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=MN_dout_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2220 0 0 {name=l217 lab=dout}
C {lab_pin.sym} 780 2250 0 1 {name=l218 lab=dout_b}
C {lab_pin.sym} 820 2280 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 820 2250 0 0 {name=l220 lab=vss}
T {minimum, static hold} 850 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MP_dout_b_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2280 0 0 {name=l221 lab=stack_dout_b}
C {lab_pin.sym} 1180 2250 0 1 {name=l222 lab=set}
C {lab_pin.sym} 1220 2220 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1220 2250 0 0 {name=l224 lab=vdd}
T {series pair, wider} 1250 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2250 0 0 {name=MP_dout_b_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2280 0 0 {name=l225 lab=dout_b}
C {lab_pin.sym} 1580 2250 0 1 {name=l226 lab=dout}
C {lab_pin.sym} 1620 2220 0 0 {name=l227 lab=stack_dout_b}
C {lab_pin.sym} 1620 2250 0 0 {name=l228 lab=vdd}
T {series pair, wider} 1650 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2250 0 0 {name=MN_dout_b_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2220 0 0 {name=l229 lab=dout_b}
C {lab_pin.sym} 1980 2250 0 1 {name=l230 lab=set}
C {lab_pin.sym} 2020 2280 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2020 2250 0 0 {name=l232 lab=vss}
T {minimum, static hold} 2050 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MN_dout_b_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l233 lab=dout_b}
C {lab_pin.sym} -20 2500 0 1 {name=l234 lab=dout}
C {lab_pin.sym} 20 2530 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=l236 lab=vss}
T {minimum, static hold} 50 2540 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=tapp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=tapn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcmc}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel_in}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sel_out}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tap}
C {ipin.sym} -400 400 0 0 {name=p11 lab=sample}
C {ipin.sym} -400 440 0 0 {name=p12 lab=strobe}
C {opin.sym} -400 480 0 0 {name=p13 lab=dout}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
