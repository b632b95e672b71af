comparator decision time and current

* supplies, the comparator has its own
vdd vdd 0 {vdd}
vss vss 0 0
vdd_comparator vdd_comparator 0 {vdd}

* the comparator common mode from the bias block, fed by the bench reference current
iref vdd iref 1u
xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd vss bias

* taps for the +0.1 V threshold, at the ladder's middle impedance
vtapp_source tp 0 0.65
rtapp tp tapp 100k
ctapp tapp 0 10f
vtapn_source tn 0 0.55
rtapn tn tapn 100k
ctapn tapn 0 10f

* signal 1 mV above and below the threshold in turn, slots of 8 us
.param vcm_signal=0.62 overdrive=1m
vsignal_p sp 0 pwl(0 {vcm_signal+(0.1+overdrive)/2} 7.6u {vcm_signal+(0.1+overdrive)/2}
+ 7.61u {vcm_signal+(0.1-overdrive)/2} 15.6u {vcm_signal+(0.1-overdrive)/2}
+ 15.61u {vcm_signal+(0.1+overdrive)/2} 23.6u {vcm_signal+(0.1+overdrive)/2}
+ 23.61u {vcm_signal+(0.1-overdrive)/2})
vsignal_n sn 0 pwl(0 {vcm_signal-(0.1+overdrive)/2} 7.6u {vcm_signal-(0.1+overdrive)/2}
+ 7.61u {vcm_signal-(0.1-overdrive)/2} 15.6u {vcm_signal-(0.1-overdrive)/2}
+ 15.61u {vcm_signal-(0.1+overdrive)/2} 23.6u {vcm_signal-(0.1+overdrive)/2}
+ 23.61u {vcm_signal-(0.1-overdrive)/2})
rsignal_p sp outp 5k
rsignal_n sn outn 5k
cwire_outp outp 0 40f
cwire_outn outn 0 40f
vinp vinp 0 0.6
vinn vinn 0 0.6

* registered enables, edges 0 to 4 at 5.5, 6.0, 6.5, 7.0 and 7.5 us of each slot
vsel_in_register sel_in_q 0 0
vsel_out_register sel_out_q 0 pulse({vdd} 0 6.0u 1n 1n 2.0u 8u)
vsample_register sample_q 0 pulse({vdd} 0 5.5u 1n 1n 2.5u 8u)
vtap_register tap_q 0 pulse(0 {vdd} 6.5u 1n 1n 1.0u 8u)
vstrobe_register strobe_q 0 pulse(0 {vdd} 7.0u 1n 1n 0.5u 8u)
xbuffer_sel_in sel_in sel_in_q vdd vss sg13g2_buf_1
xbuffer_sel_out sel_out sel_out_q vdd vss sg13g2_buf_1
xbuffer_sample sample sample_q vdd vss sg13g2_buf_1
xbuffer_tap tap tap_q vdd vss sg13g2_buf_1
xbuffer_strobe strobe strobe_q vdd vss sg13g2_buf_1

* the other seven comparators and the wiring load the enables
csel_in sel_in 0 60f
csel_out sel_out 0 60f
csample sample 0 60f
ctap tap 0 60f
cstrobe strobe 0 100f

xcomparator vinp vinn outp outn tapp tapn vcmc sel_in sel_out tap sample strobe dout
+ vdd_comparator vss comparator
cdout dout 0 5f

.control
set num_threads=1
save v(vdd) v(strobe) v(dout) i(vdd_comparator)
tran 100n 32u
meas tran supply find v(vdd) at=1u
let half = 0.5*supply

* dout alternates, so each slot from the second on makes one edge
let delay1 = 1
let delay2 = 1
let delay3 = 1
meas tran delay1 trig v(strobe) val=half rise=2 targ v(dout) val=half td=15u fall=1
meas tran delay2 trig v(strobe) val=half rise=3 targ v(dout) val=half td=23u rise=1
meas tran delay3 trig v(strobe) val=half rise=4 targ v(dout) val=half td=31u fall=1
let level0 = -1
let level1 = -1
let level2 = -1
let level3 = -1
meas tran level0 find v(dout) at=7.9u
meas tran level1 find v(dout) at=15.9u
meas tran level2 find v(dout) at=23.9u
meas tran level3 find v(dout) at=31.9u
let wrong = 0
if level0 < 0.8*supply
  let wrong = wrong + 1
end
if level1 > 0.2*supply
  let wrong = wrong + 1
end
if level2 < 0.8*supply
  let wrong = wrong + 1
end
if level3 > 0.2*supply
  let wrong = wrong + 1
end
let delays = vector(3)
let delays[0] = delay1
let delays[1] = delay2
let delays[2] = delay3
let slowest = 1e9*vecmax(delays)
echo "wrong decisions $&wrong"
if wrong = 0
  if slowest < 500
    echo "decision_ns = $&slowest"
  end
end

* one decision every 8 us, as in a conversion
meas tran charge integ i(vdd_comparator) from=8u to=32u
let current_na = -1e9*charge/24u
echo "current_na = $&current_na"
.endc
.end
