comparator kickback into the ladder
.include $ROOT/spice/flash.spice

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

* the comparator common mode from the bias block, fed by the bench reference current
iref vdd iref 1u
xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd vss bias

* signal, one slot of 3 us for each comparator after a first slot that warms up the latches,
* common mode 20 mV above vcm
.param vcm_signal=0.62
* comparator 4 decides 5 mV above its threshold while comparator 3 on the same taps is 0.2 V away
.param vd0=0.105 vd1=0.105 vd2=0.105 vd3=0.105 vd4=0.105 vd5=0.105 vd6=0.105 vd7=0.105
vsignal_p sp 0 pwl(0 {vcm_signal+vd0/2}
+ 5.6u {vcm_signal+vd0/2} 5.61u {vcm_signal+vd1/2} 8.6u {vcm_signal+vd1/2} 8.61u {vcm_signal+vd2/2}
+ 11.6u {vcm_signal+vd2/2} 11.61u {vcm_signal+vd3/2} 14.6u {vcm_signal+vd3/2} 14.61u {vcm_signal+vd4/2}
+ 17.6u {vcm_signal+vd4/2} 17.61u {vcm_signal+vd5/2} 20.6u {vcm_signal+vd5/2} 20.61u {vcm_signal+vd6/2}
+ 23.6u {vcm_signal+vd6/2} 23.61u {vcm_signal+vd7/2})
vsignal_n sn 0 pwl(0 {vcm_signal-vd0/2}
+ 5.6u {vcm_signal-vd0/2} 5.61u {vcm_signal-vd1/2} 8.6u {vcm_signal-vd1/2} 8.61u {vcm_signal-vd2/2}
+ 11.6u {vcm_signal-vd2/2} 11.61u {vcm_signal-vd3/2} 14.6u {vcm_signal-vd3/2} 14.61u {vcm_signal-vd4/2}
+ 17.6u {vcm_signal-vd4/2} 17.61u {vcm_signal-vd5/2} 20.6u {vcm_signal-vd5/2} 20.61u {vcm_signal-vd6/2}
+ 23.6u {vcm_signal-vd6/2} 23.61u {vcm_signal-vd7/2})
rsignal_p sp outp 5k
rsignal_n sn outn 5k
vinp vinp 0 0.6
vinn vinn 0 0.6

* registered enables, edges 0 to 5 of each slot at 0.5, 1.0, 1.5, 2.0, 2.5 and 3.0 us
vsel_in_register sel_in_q 0 0
vsel_out_register sel_out_q 0 pulse({vdd} 0 1.0u 1n 1n 2.0u 3u)
vsample_register sample_q 0 pulse({vdd} 0 0.5u 1n 1n 2.5u 3u)
vtap_register tap_q 0 pulse(0 {vdd} 1.5u 1n 1n 1.0u 3u)
vstrobe_register strobe_q 0 pulse(0 {vdd} 2.0u 1n 1n 0.5u 3u)
xbuffer_sel_in sel_in sel_in_q vdd vss sg13g2_buf_1
xbuffer_sel_out sel_out sel_out_q vdd vss sg13g2_buf_1
xbuffer_sample sample sample_q vdd vss sg13g2_buf_1
xbuffer_tap tap tap_q vdd vss sg13g2_buf_1
xbuffer_strobe strobe strobe_q vdd vss sg13g2_buf_1

xflash vinp vinn outp outn vrefp vrefn vcmc sel_in sel_out tap sample strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss flash

* decision loads, one register input each
cload0 d0 0 2f
cload1 d1 0 2f
cload2 d2 0 2f
cload3 d3 0 2f
cload4 d4 0 2f
cload5 d5 0 2f
cload6 d6 0 2f
cload7 d7 0 2f

.control
set num_threads=1
save v(xflash.t7) v(xflash.t9)
tran 100n 6u
let tap_difference = v(xflash.t9) - v(xflash.t7)

* tap pair of comparators 3 and 4 just before and after the second strobe at 5 us
meas tran before find tap_difference at=4.99u
meas tran highest max tap_difference from=5u to=5.2u
meas tran lowest min tap_difference from=5u to=5.2u
meas tran tap7_before find v(xflash.t7) at=4.99u
meas tran tap7_lowest min v(xflash.t7) from=5u to=5.2u
meas tran tap7_highest max v(xflash.t7) from=5u to=5.2u
let swing = vector(2)
let swing[0] = abs(highest - before)
let swing[1] = abs(lowest - before)
let kickback_mv = 1000*vecmax(swing)
let swing[0] = abs(tap7_highest - tap7_before)
let swing[1] = abs(tap7_lowest - tap7_before)
let kickback_common_mv = 1000*vecmax(swing)
let tap_settle_uv = 1e6*abs(before - 0.1)
echo "kickback_mv = $&kickback_mv"
echo "kickback_common_mv = $&kickback_common_mv"
echo "tap_settle_uv = $&tap_settle_uv"
.endc
.end
