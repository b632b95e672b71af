v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 280 100 280 {}
L 4 -100 -20 -100 280 {}
L 4 100 -20 100 280 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=botp0 dir=inout}
L 7 -120 0 -100 0 {}
T {botp0} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=botp1 dir=inout}
L 7 -120 20 -100 20 {}
T {botp1} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=botp2 dir=inout}
L 7 -120 40 -100 40 {}
T {botp2} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=botp3 dir=inout}
L 7 -120 60 -100 60 {}
T {botp3} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=botp4 dir=inout}
L 7 -120 80 -100 80 {}
T {botp4} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=botp5 dir=inout}
L 7 -120 100 -100 100 {}
T {botp5} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=botp6 dir=inout}
L 7 -120 120 -100 120 {}
T {botp6} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=botp7 dir=inout}
L 7 -120 140 -100 140 {}
T {botp7} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=botn0 dir=inout}
L 7 -120 160 -100 160 {}
T {botn0} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=botn1 dir=inout}
L 7 -120 180 -100 180 {}
T {botn1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=botn2 dir=inout}
L 7 -120 200 -100 200 {}
T {botn2} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=botn3 dir=inout}
L 7 -120 220 -100 220 {}
T {botn3} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=botn4 dir=inout}
L 7 -120 240 -100 240 {}
T {botn4} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=botn5 dir=inout}
L 7 -120 260 -100 260 {}
T {botn5} -95 254 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=botn6 dir=inout}
L 7 100 0 120 0 {}
T {botn6} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=botn7 dir=inout}
L 7 100 20 120 20 {}
T {botn7} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=sump dir=inout}
L 7 100 40 120 40 {}
T {sump} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=sumn dir=inout}
L 7 100 60 120 60 {}
T {sumn} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=outp dir=inout}
L 7 100 80 120 80 {}
T {outp} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=outn dir=inout}
L 7 100 100 120 100 {}
T {outn} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=vcmi dir=inout}
L 7 100 120 120 120 {}
T {vcmi} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=vcm dir=inout}
L 7 100 140 120 140 {}
T {vcm} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=top dir=in}
L 7 100 160 120 160 {}
T {top} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=sum dir=in}
L 7 100 180 120 180 {}
T {sum} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=fb dir=in}
L 7 100 200 120 200 {}
T {fb} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=rst dir=in}
L 7 100 220 120 220 {}
T {rst} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=vdd dir=inout}
L 7 100 240 120 240 {}
T {vdd} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=vss dir=inout}
L 7 100 260 120 260 {}
T {vss} 95 254 0 1 0.15 0.15 {}
T {@symname} -40 285 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
