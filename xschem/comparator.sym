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
L 4 -60 250 60 250 {}
L 4 -60 -10 -60 250 {}
L 4 60 -10 60 250 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vinp dir=in}
L 7 -80 10 -60 10 {}
T {vinp} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vinn dir=in}
L 7 -80 30 -60 30 {}
T {vinn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=outp dir=in}
L 7 -80 50 -60 50 {}
T {outp} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=outn dir=in}
L 7 -80 70 -60 70 {}
T {outn} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=tapp dir=in}
L 7 -80 90 -60 90 {}
T {tapp} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=tapn dir=in}
L 7 -80 110 -60 110 {}
T {tapn} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vcmc dir=in}
L 7 -80 130 -60 130 {}
T {vcmc} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=sel_in dir=in}
L 7 -80 150 -60 150 {}
T {sel_in} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=sel_out dir=in}
L 7 -80 170 -60 170 {}
T {sel_out} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=tap dir=in}
L 7 -80 190 -60 190 {}
T {tap} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=sample dir=in}
L 7 -80 210 -60 210 {}
T {sample} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=strobe dir=in}
L 7 -80 230 -60 230 {}
T {strobe} -55 224 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=dout dir=out}
L 7 60 10 80 10 {}
T {dout} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 7 60 30 80 30 {}
T {vdd} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 7 60 50 80 50 {}
T {vss} 55 44 0 1 0.15 0.15 {}
T {@symname} -30 -30 0 0 0.2 0.2 {}
T {@name} -30 255 0 0 0.2 0.2 {}
