v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
T {25 kOhm, 2 uA from the references} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=t2}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=t1}
T {25 kOhm, 2 uA from the references} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R3 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=t3}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=t2}
T {25 kOhm, 2 uA from the references} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=t4}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=t3}
T {25 kOhm, 2 uA from the references} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R5 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=t4}
T {25 kOhm, 2 uA from the references} 1650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R6 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=t6}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=t5}
T {25 kOhm, 2 uA from the references} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R7 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=t6}
T {25 kOhm, 2 uA from the references} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R8 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l15 lab=t8}
C {lab_pin.sym} 400 280 0 0 {name=l16 lab=t7}
T {25 kOhm, 2 uA from the references} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=R9 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 220 0 0 {name=l17 lab=t9}
C {lab_pin.sym} 800 280 0 0 {name=l18 lab=t8}
T {25 kOhm, 2 uA from the references} 850 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R10 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l19 lab=t10}
C {lab_pin.sym} 1200 280 0 0 {name=l20 lab=t9}
T {25 kOhm, 2 uA from the references} 1250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=R11 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l21 lab=t11}
C {lab_pin.sym} 1600 280 0 0 {name=l22 lab=t10}
T {25 kOhm, 2 uA from the references} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=R12 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 0 {name=l23 lab=t12}
C {lab_pin.sym} 2000 280 0 0 {name=l24 lab=t11}
T {25 kOhm, 2 uA from the references} 2050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R13 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l25 lab=t13}
C {lab_pin.sym} 0 530 0 0 {name=l26 lab=t12}
T {25 kOhm, 2 uA from the references} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R14 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l27 lab=t14}
C {lab_pin.sym} 400 530 0 0 {name=l28 lab=t13}
T {25 kOhm, 2 uA from the references} 450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R15 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l29 lab=t15}
C {lab_pin.sym} 800 530 0 0 {name=l30 lab=t14}
T {25 kOhm, 2 uA from the references} 850 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R16 w=1u l=96.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l31 lab=vrefp}
C {lab_pin.sym} 1200 530 0 0 {name=l32 lab=t15}
T {25 kOhm, 2 uA from the references} 1250 540 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 80 0 0 {name=p3 lab=t1}
C {opin.sym} -400 120 0 0 {name=p4 lab=t2}
C {opin.sym} -400 160 0 0 {name=p5 lab=t3}
C {opin.sym} -400 200 0 0 {name=p6 lab=t4}
C {opin.sym} -400 240 0 0 {name=p7 lab=t5}
C {opin.sym} -400 280 0 0 {name=p8 lab=t6}
C {opin.sym} -400 320 0 0 {name=p9 lab=t7}
C {opin.sym} -400 360 0 0 {name=p10 lab=t8}
C {opin.sym} -400 400 0 0 {name=p11 lab=t9}
C {opin.sym} -400 440 0 0 {name=p12 lab=t10}
C {opin.sym} -400 480 0 0 {name=p13 lab=t11}
C {opin.sym} -400 520 0 0 {name=p14 lab=t12}
C {opin.sym} -400 560 0 0 {name=p15 lab=t13}
C {opin.sym} -400 600 0 0 {name=p16 lab=t14}
C {opin.sym} -400 640 0 0 {name=p17 lab=t15}
C {iopin.sym} -400 680 0 0 {name=p18 lab=vss}
