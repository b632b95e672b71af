bank bottom-plate sampling, top-plate charge injection and dac step

.param vdiff=0.65

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
* bench references: a 10 Ohm buffer, 10 nF on the board, then 100 Ohm of pad and wiring
* to the pins, as the converter bench's references, with the pin wire estimate
vrefp_source refp_buffer 0 1.0
rrefp_buffer refp_buffer refp_board 10
crefp_board refp_board 0 10n
rrefp refp_board vrefp 100
cwire_vrefp vrefp 0 100f
vrefn_source refn_buffer 0 0.2
rrefn_buffer refn_buffer refn_board 10
crefn_board refn_board 0 10n
rrefn refn_board vrefn 100
cwire_vrefn vrefn 0 100f
vcm vcm 0 0.6

* input behind 1 kohm each side
vinp sinp 0 {0.6 + vdiff / 2}
vinn sinn 0 {0.6 - vdiff / 2}
rinp sinp vinp 1k
rinn sinn vinn 1k

* top-plate common mode and the absent ota's nodes
vcmi scmi 0 0.35
rcmi scmi vcmi 10k
ccmi vcmi 0 20p
rsump vcmi sump 1k
rsumn vcmi sumn 1k
rout vcm vout 10k
routp vout outp 1k
routn vout outn 1k
cout vout 0 1p

* enable sequence, one clock of 0.5 us between steps
vgtop gtop 0 pwl(0 {vdd} 7u {vdd} 7.001u 0)
vgrst grst 0 {vdd}
vgin gin 0 pwl(0 0 1u 0 1.001u {vdd} 7.5u {vdd} 7.501u 0)
vgpre gpre 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vgdacp gdacp 0 pwl(0 0 8u 0 8.001u {vdd})
vgdacn7 gdacn7 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 8u 0 8.001u {vdd})
vglo glo 0 0

* enable drivers
xbtop top gtop vdd vss sg13g2_buf_1
xbrst rst grst vdd vss sg13g2_buf_1
xbsum sum glo vdd vss sg13g2_buf_1
xbfb fb glo vdd vss sg13g2_buf_1
xbin in gin vdd vss sg13g2_buf_1
xbout out glo vdd vss sg13g2_buf_1
xbdacp0 dacp0 gdacp vdd vss sg13g2_buf_1
xbdacp1 dacp1 gdacp vdd vss sg13g2_buf_1
xbdacp2 dacp2 gdacp vdd vss sg13g2_buf_1
xbdacp3 dacp3 gdacp vdd vss sg13g2_buf_1
xbdacp4 dacp4 gdacp vdd vss sg13g2_buf_1
xbdacp5 dacp5 gdacp vdd vss sg13g2_buf_1
xbdacp6 dacp6 gdacp vdd vss sg13g2_buf_1
xbdacp7 dacp7 glo vdd vss sg13g2_buf_1
xbdacn0 dacn0 gpre vdd vss sg13g2_buf_1
xbdacn1 dacn1 gpre vdd vss sg13g2_buf_1
xbdacn2 dacn2 gpre vdd vss sg13g2_buf_1
xbdacn3 dacn3 gpre vdd vss sg13g2_buf_1
xbdacn4 dacn4 gpre vdd vss sg13g2_buf_1
xbdacn5 dacn5 gpre vdd vss sg13g2_buf_1
xbdacn6 dacn6 gpre vdd vss sg13g2_buf_1
xbdacn7 dacn7 gdacn7 vdd vss sg13g2_buf_1

* bank under test
xswitches vinp vinn outp outn vrefp vrefn in out
+ dacp0 dacp1 dacp2 dacp3 dacp4 dacp5 dacp6 dacp7 dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 vdd vss bottom_switches
xbank botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7
+ sump sumn outp outn vcmi vcm top sum fb rst vdd vss cap_bank

.control
set num_threads=1
save v(botp0) v(botn0) v(botp7) v(botn7) v(xbank.topp) v(xbank.topn) v(vcmi) v(vinp) v(vinn)
tran 1n 9u

* bottom-plate settling in the 6 us sample phase
let vbot0 = v(botp0) - v(botn0)
let vbot7 = v(botp7) - v(botn7)
let error0 = abs(vbot0 - (v(vinp) - v(vinn)))
let error7 = abs(vbot7 - (v(vinp) - v(vinn)))
meas tran settle_error0 find error0 at=6.99u
meas tran settle_error7 find error7 at=6.99u
meas tran settle_time0 when error0=100u fall=last from=1u to=6.99u
meas tran settle_time7 when error7=100u fall=last from=1u to=6.99u
let settle_error_uv = max(settle_error0, settle_error7) * 1e6
let settle_time_ns = (max(settle_time0, settle_time7) - 1u) * 1e9
echo "settle_error_uv = $&settle_error_uv"
echo "settle_time_ns = $&settle_time_ns"

* top plates before and after the top switches open
let vtop = v(xbank.topp) - v(xbank.topn)
let ctop = (v(xbank.topp) + v(xbank.topn)) / 2
meas tran top_diff_closed find vtop at=6.99u
meas tran top_diff_open find vtop at=7.49u
meas tran top_cm_closed find ctop at=6.99u
meas tran top_cm_open find ctop at=7.49u
meas tran top_diff_floating find vtop at=7.99u
meas tran top_diff_dac find vtop at=8.99u
let inject_diff_uv = (top_diff_open - top_diff_closed) * 1e6
let inject_cm_mv = (top_cm_open - top_cm_closed) * 1e3
let top_diff_floating_mv = (top_diff_floating - top_diff_closed) * 1e3
let dac_top_diff_mv = (top_diff_dac - top_diff_closed) * 1e3
echo "inject_diff_uv = $&inject_diff_uv"
echo "inject_cm_mv = $&inject_cm_mv"
echo "top_diff_floating_mv = $&top_diff_floating_mv"
echo "dac_top_diff_mv = $&dac_top_diff_mv"
.endc

.end
