bank switch on-resistance over the signal range

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2
vcm vcm 0 0.6

* enable levels through kit buffers
xbon on hi vdd vss sg13g2_buf_1
xboff off lo vdd vss sg13g2_buf_1
vhi hi 0 {vdd}
vlo lo 0 0

* swept signal with a 1 mV drop across the switch under test
vsw sw 0 0.6
vtin bin sw 1m
vtout bout sw 1m
vtrefp brefp vrefp 1m
vtrefn brefn vrefn 1m
vttop btop sw 1m
vtsum bsum sw 1m
vtfb bfb sw 1m
vtrst brst vcm 1m

* input switches
xin sw sw 0 0 vrefp vrefn on off off off off off off off off off off off off off off off off off
+ bin fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15 vdd vss bottom_switches

* output switches
xout 0 0 sw sw vrefp vrefn off on off off off off off off off off off off off off off off off off
+ bout fout1 fout2 fout3 fout4 fout5 fout6 fout7 fout8 fout9 fout10 fout11 fout12 fout13 fout14 fout15 vdd vss bottom_switches

* reference switches, unit 0 on dacp and unit 1 on dacn
xref 0 0 0 0 vrefp vrefn off off on off off off off off off off off on off off off off off off
+ brefp fref1 fref2 fref3 fref4 fref5 fref6 fref7 brefn fref9 fref10 fref11 fref12 fref13 fref14 fref15 vdd vss bottom_switches

* top and feedback switches
xtop fa0 fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15 fa16 fa17 sw sw sw vcm on off on off vdd vss cap_bank
vforcetop xtop.topp btop 0
vforcefb xtop.fbp bfb 0

* summing and reset switches
xsum fb0 fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 sw fb17 fb18 fb19 fb20 vcm off on off on vdd vss cap_bank
vforcesum xsum.topp bsum 0
vforcerst xsum.fbp brst 0

.control
set num_threads=1

dc vsw 0.2 1.0 0.005
let rin = -1e-3 / i(vtin) / 1e3
let ron_in_kohm = vecmax(rin)
echo "ron_in_kohm = $&ron_in_kohm"

dc vsw 0.35 0.85 0.005
let rout = -1e-3 / i(vtout) / 1e3
let rfb = -1e-3 / i(vtfb) / 1e3
let ron_out_kohm = vecmax(rout)
let ron_fb_kohm = vecmax(rfb)
echo "ron_out_kohm = $&ron_out_kohm"
echo "ron_fb_kohm = $&ron_fb_kohm"

dc vsw 0.25 0.45 0.005
let rtop = -1e-3 / i(vttop) / 1e3
let rsum = -1e-3 / i(vtsum) / 1e3
let ron_top_kohm = vecmax(rtop)
let ron_sum_kohm = vecmax(rsum)
echo "ron_top_kohm = $&ron_top_kohm"
echo "ron_sum_kohm = $&ron_sum_kohm"

op
let ron_refp_kohm = -1e-3 / i(vtrefp) / 1e3
let ron_refn_kohm = -1e-3 / i(vtrefn) / 1e3
let ron_rst_kohm = -1e-3 / i(vtrst) / 1e3
echo "ron_refp_kohm = $&ron_refp_kohm"
echo "ron_refn_kohm = $&ron_refn_kohm"
echo "ron_rst_kohm = $&ron_rst_kohm"
.endc

.end
