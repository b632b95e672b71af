comparator thresholds of the flash

* a 1 Tohm shunt on every node, which a 150 fF gate would need 150 ms to feel; without it
* the strobe stopped the fast_hot search once with "timestep too small" at vcmc
.option rshunt=1e12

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

* signal, common mode 20 mV above vcm. each comparator gets its own source, so one strobe
* decides all eight at their own search points; the flash's shared 5 kOhm source is
* eight 40 kOhm sources, which keeps the sampling time constant of each comparator
.param vcm_signal=0.62
.param vd0=-0.7 vd1=-0.5 vd2=-0.3 vd3=-0.1 vd4=0.1 vd5=0.3 vd6=0.5 vd7=0.7
vsignal_p0 sp0 0 {vcm_signal+vd0/2}
vsignal_n0 sn0 0 {vcm_signal-vd0/2}
rsignal_p0 sp0 outp0 40k
rsignal_n0 sn0 outn0 40k
vsignal_p1 sp1 0 {vcm_signal+vd1/2}
vsignal_n1 sn1 0 {vcm_signal-vd1/2}
rsignal_p1 sp1 outp1 40k
rsignal_n1 sn1 outn1 40k
vsignal_p2 sp2 0 {vcm_signal+vd2/2}
vsignal_n2 sn2 0 {vcm_signal-vd2/2}
rsignal_p2 sp2 outp2 40k
rsignal_n2 sn2 outn2 40k
vsignal_p3 sp3 0 {vcm_signal+vd3/2}
vsignal_n3 sn3 0 {vcm_signal-vd3/2}
rsignal_p3 sp3 outp3 40k
rsignal_n3 sn3 outn3 40k
vsignal_p4 sp4 0 {vcm_signal+vd4/2}
vsignal_n4 sn4 0 {vcm_signal-vd4/2}
rsignal_p4 sp4 outp4 40k
rsignal_n4 sn4 outn4 40k
vsignal_p5 sp5 0 {vcm_signal+vd5/2}
vsignal_n5 sn5 0 {vcm_signal-vd5/2}
rsignal_p5 sp5 outp5 40k
rsignal_n5 sn5 outn5 40k
vsignal_p6 sp6 0 {vcm_signal+vd6/2}
vsignal_n6 sn6 0 {vcm_signal-vd6/2}
rsignal_p6 sp6 outp6 40k
rsignal_n6 sn6 outn6 40k
vsignal_p7 sp7 0 {vcm_signal+vd7/2}
vsignal_n7 sn7 0 {vcm_signal-vd7/2}
rsignal_p7 sp7 outp7 40k
rsignal_n7 sn7 outn7 40k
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

* the flash of spice/flash.spice with the signal nets split, and its wiring estimates
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xcomparator0 vinp vinn outp0 outn0 t1 t15 vcmc sel_in sel_out tap sample strobe d0 vdd vss comparator
xcomparator1 vinp vinn outp1 outn1 t3 t13 vcmc sel_in sel_out tap sample strobe d1 vdd vss comparator
xcomparator2 vinp vinn outp2 outn2 t5 t11 vcmc sel_in sel_out tap sample strobe d2 vdd vss comparator
xcomparator3 vinp vinn outp3 outn3 t7 t9 vcmc sel_in sel_out tap sample strobe d3 vdd vss comparator
xcomparator4 vinp vinn outp4 outn4 t9 t7 vcmc sel_in sel_out tap sample strobe d4 vdd vss comparator
xcomparator5 vinp vinn outp5 outn5 t11 t5 vcmc sel_in sel_out tap sample strobe d5 vdd vss comparator
xcomparator6 vinp vinn outp6 outn6 t13 t3 vcmc sel_in sel_out tap sample strobe d6 vdd vss comparator
xcomparator7 vinp vinn outp7 outn7 t15 t1 vcmc sel_in sel_out tap sample strobe d7 vdd vss comparator
cwire_vinp vinp vss 40f
cwire_vinn vinn vss 40f
cwire_outp0 outp0 vss 5f
cwire_outn0 outn0 vss 5f
cwire_outp1 outp1 vss 5f
cwire_outn1 outn1 vss 5f
cwire_outp2 outp2 vss 5f
cwire_outn2 outn2 vss 5f
cwire_outp3 outp3 vss 5f
cwire_outn3 outn3 vss 5f
cwire_outp4 outp4 vss 5f
cwire_outn4 outn4 vss 5f
cwire_outp5 outp5 vss 5f
cwire_outn5 outn5 vss 5f
cwire_outp6 outp6 vss 5f
cwire_outn6 outn6 vss 5f
cwire_outp7 outp7 vss 5f
cwire_outn7 outn7 vss 5f
cwire_vcmc vcmc vss 40f
cwire_sel_in sel_in vss 30f
cwire_sel_out sel_out vss 30f
cwire_tap tap vss 30f
cwire_sample sample vss 30f
cwire_strobe strobe vss 30f
cwire_t1 t1 vss 10f
cwire_t3 t3 vss 10f
cwire_t5 t5 vss 10f
cwire_t7 t7 vss 10f
cwire_t9 t9 vss 10f
cwire_t11 t11 vss 10f
cwire_t13 t13 vss 10f
cwire_t15 t15 vss 10f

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
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

* bisection of all eight thresholds side by side: each transient warms the latches up in
* its first slot and reads all eight decisions in its second. four steps over 120/7 mV
* either side leave bins of 15/7 mV, so the outer bins begin 15 mV from the ideal and a
* threshold 15 mV or more off is stuck at an end, which voids the run
setplot const
let index = vector(8)
let ideal = (2*index - 7)*0.1
let span = 0.12/7
let low = ideal - span
let high = ideal + span
let decided = 0*index
let undecided = 0
let aborted = 0
let unread = 0
let points = 0
let finished = 0
let iteration = 0
while iteration < 4
  let middle = (low + high)/2
  let m0 = middle[0]
  let m1 = middle[1]
  let m2 = middle[2]
  let m3 = middle[3]
  let m4 = middle[4]
  let m5 = middle[5]
  let m6 = middle[6]
  let m7 = middle[7]
  alterparam vd0 = $&m0
  alterparam vd1 = $&m1
  alterparam vd2 = $&m2
  alterparam vd3 = $&m3
  alterparam vd4 = $&m4
  alterparam vd5 = $&m5
  alterparam vd6 = $&m6
  alterparam vd7 = $&m7
  reset
  tran 100n 6u

  * a transient stopped early leaves every later decision unread
  let points = length(time)
  let finished = time[points - 1]
  if finished < 5.99e-6
    echo "transient stopped at $&finished s"
    let aborted = aborted + 1
  end

  * a failed meas keeps its old value, so each level starts out of range
  let level = 0*index - 1
  let level0 = -1
  let level1 = -1
  let level2 = -1
  let level3 = -1
  let level4 = -1
  let level5 = -1
  let level6 = -1
  let level7 = -1
  meas tran level0 find v(d0) at=5.9u
  meas tran level1 find v(d1) at=5.9u
  meas tran level2 find v(d2) at=5.9u
  meas tran level3 find v(d3) at=5.9u
  meas tran level4 find v(d4) at=5.9u
  meas tran level5 find v(d5) at=5.9u
  meas tran level6 find v(d6) at=5.9u
  meas tran level7 find v(d7) at=5.9u
  let level[0] = level0
  let level[1] = level1
  let level[2] = level2
  let level[3] = level3
  let level[4] = level4
  let level[5] = level5
  let level[6] = level6
  let level[7] = level7
  let supply = -1
  meas tran supply find v(vdd) at=1u

  * a level or supply still at -1 was not measured, and voids the run
  let j = 0
  while j < 8
    if level[j] < -0.5
      let unread = unread + 1
    end
    let j = j + 1
  end
  if supply < 0.5
    let unread = unread + 1
  end

  * a high decision puts the threshold below the middle
  let j = 0
  while j < 8
    if level[j] > 0.8*supply
      let high[j] = middle[j]
    else
      if level[j] < 0.2*supply
        let low[j] = middle[j]
      else
        let undecided = undecided + 1
      end
    end
    let j = j + 1
  end
  destroy all
  let iteration = iteration + 1
end

* a bisection that stayed at an end of its span found nothing
let threshold = 1000*(low + high)/2
let error = abs(threshold - 1000*ideal)
let stuck = 0
let j = 0
while j < 8
  if low[j] < ideal[j] - span + 1e-6
    let stuck = stuck + 1
  end
  if high[j] > ideal[j] + span - 1e-6
    let stuck = stuck + 1
  end
  let j = j + 1
end
let width_mv = 1000*(high[0] - low[0])
echo "search width $&width_mv mV, $&stuck at an end, $&undecided undecided, $&aborted transients stopped early, $&unread measures failed"
if stuck + undecided + aborted + unread = 0
  let t0 = threshold[0]
  let t1 = threshold[1]
  let t2 = threshold[2]
  let t3 = threshold[3]
  let t4 = threshold[4]
  let t5 = threshold[5]
  let t6 = threshold[6]
  let t7 = threshold[7]
  let worst = vecmax(error)
  echo "thr0_mv = $&t0"
  echo "thr1_mv = $&t1"
  echo "thr2_mv = $&t2"
  echo "thr3_mv = $&t3"
  echo "thr4_mv = $&t4"
  echo "thr5_mv = $&t5"
  echo "thr6_mv = $&t6"
  echo "thr7_mv = $&t7"
  echo "thr_err_mv = $&worst"
end
.endc
.end
