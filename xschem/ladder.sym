v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 370 60 370 {}
L 4 -60 -10 -60 370 {}
L 4 60 -10 60 370 {}
B 5 77.5 7.5 82.5 12.5 {name=vrefp dir=inout}
L 7 60 10 80 10 {}
T {vrefp} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vrefn dir=inout}
L 7 60 30 80 30 {}
T {vrefn} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=t1 dir=out}
L 7 60 50 80 50 {}
T {t1} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=t2 dir=out}
L 7 60 70 80 70 {}
T {t2} 55 64 0 1 0.15 0.15 {}
B 5 77.5 87.5 82.5 92.5 {name=t3 dir=out}
L 7 60 90 80 90 {}
T {t3} 55 84 0 1 0.15 0.15 {}
B 5 77.5 107.5 82.5 112.5 {name=t4 dir=out}
L 7 60 110 80 110 {}
T {t4} 55 104 0 1 0.15 0.15 {}
B 5 77.5 127.5 82.5 132.5 {name=t5 dir=out}
L 7 60 130 80 130 {}
T {t5} 55 124 0 1 0.15 0.15 {}
B 5 77.5 147.5 82.5 152.5 {name=t6 dir=out}
L 7 60 150 80 150 {}
T {t6} 55 144 0 1 0.15 0.15 {}
B 5 77.5 167.5 82.5 172.5 {name=t7 dir=out}
L 7 60 170 80 170 {}
T {t7} 55 164 0 1 0.15 0.15 {}
B 5 77.5 187.5 82.5 192.5 {name=t8 dir=out}
L 7 60 190 80 190 {}
T {t8} 55 184 0 1 0.15 0.15 {}
B 5 77.5 207.5 82.5 212.5 {name=t9 dir=out}
L 7 60 210 80 210 {}
T {t9} 55 204 0 1 0.15 0.15 {}
B 5 77.5 227.5 82.5 232.5 {name=t10 dir=out}
L 7 60 230 80 230 {}
T {t10} 55 224 0 1 0.15 0.15 {}
B 5 77.5 247.5 82.5 252.5 {name=t11 dir=out}
L 7 60 250 80 250 {}
T {t11} 55 244 0 1 0.15 0.15 {}
B 5 77.5 267.5 82.5 272.5 {name=t12 dir=out}
L 7 60 270 80 270 {}
T {t12} 55 264 0 1 0.15 0.15 {}
B 5 77.5 287.5 82.5 292.5 {name=t13 dir=out}
L 7 60 290 80 290 {}
T {t13} 55 284 0 1 0.15 0.15 {}
B 5 77.5 307.5 82.5 312.5 {name=t14 dir=out}
L 7 60 310 80 310 {}
T {t14} 55 304 0 1 0.15 0.15 {}
B 5 77.5 327.5 82.5 332.5 {name=t15 dir=out}
L 7 60 330 80 330 {}
T {t15} 55 324 0 1 0.15 0.15 {}
B 5 77.5 347.5 82.5 352.5 {name=vss dir=inout}
L 7 60 350 80 350 {}
T {vss} 55 344 0 1 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 375 0 0 0.2 0.2 {}
