* asscyc10 analog start-up from a supply ramp, the logic in reset

vdd vdd 0 pwl(0 0 2u {vdd})
* the bench reference runs from the same supply: its 1 uA rises with the ramp and needs
* 50 mV of compliance, so the bias must start from a reference that is still coming up
biref vdd iref i='1u*min(1, v(vdd)/{vdd})*min(1, max(0, v(vdd, iref))/0.05)'
* a 1 Tohm shunt on every node, which a 1 pF node would need a second to feel, lets the
* operating point at zero supply converge without the transient fallback at slow_cold
.option rshunt=1e12

.include $ROOT/spice/ra_core.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/asscyc10_analog.spice

* references and inputs as the converter bench gives them
vrefp_source vrefp_ideal 0 1.0
vrefn_source vrefn_ideal 0 0.2
vcm_source vcm_ideal 0 0.6
rrefp vrefp_ideal vrefp 100
rrefn vrefn_ideal vrefn 100
rcm vcm_ideal vcm 100
rinp vcm vinp 1k
rinn vcm vinn 1k

* the logic holds its reset through power-up: bank a samples, bank b holds the ota at
* k = 0, the comparators sample, and both refresh phases tie the cmfb sense capacitors
* to vcm and vbn. the enables come through kit buffers on the ramping supply, one for
* each group of dac enables, which hold still through the reset
xadc vinp vinn vrefp vrefn vcm iref
+ a_top a_sum a_in a_out a_fb a_rst
+ a_dac a_dac a_dac a_dac a_dac a_dac a_dac a_dac
+ a_dac a_dac a_dac a_dac a_dac a_dac a_dac a_dac
+ b_top b_sum b_in b_out b_fb b_rst
+ b_daclo b_daclo b_daclo b_daclo b_dachi b_dachi b_dachi b_dachi
+ b_dachi b_dachi b_dachi b_dachi b_daclo b_daclo b_daclo b_daclo
+ cmp_in cmp_out cmp_sample cmp_tap cmp_strobe cmfb_p1 cmfb_p2
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 vdd 0 asscyc10_analog

vlow low 0 0
rhigh vdd high 1k
rlow low lowr 1k
xdrive_a_top a_top high vdd 0 sg13g2_buf_1
xdrive_a_sum a_sum lowr vdd 0 sg13g2_buf_1
xdrive_a_in a_in lowr vdd 0 sg13g2_buf_1
xdrive_a_out a_out lowr vdd 0 sg13g2_buf_1
xdrive_a_fb a_fb lowr vdd 0 sg13g2_buf_1
xdrive_a_rst a_rst high vdd 0 sg13g2_buf_1
xdrive_a_dac a_dac lowr vdd 0 sg13g2_buf_1
xdrive_b_top b_top lowr vdd 0 sg13g2_buf_1
xdrive_b_sum b_sum high vdd 0 sg13g2_buf_1
xdrive_b_in b_in lowr vdd 0 sg13g2_buf_1
xdrive_b_out b_out lowr vdd 0 sg13g2_buf_1
xdrive_b_fb b_fb high vdd 0 sg13g2_buf_1
xdrive_b_rst b_rst lowr vdd 0 sg13g2_buf_1
xdrive_b_dachi b_dachi high vdd 0 sg13g2_buf_1
xdrive_b_daclo b_daclo lowr vdd 0 sg13g2_buf_1
xdrive_cmp_in cmp_in high vdd 0 sg13g2_buf_1
xdrive_cmp_out cmp_out lowr vdd 0 sg13g2_buf_1
xdrive_cmp_sample cmp_sample high vdd 0 sg13g2_buf_1
xdrive_cmp_tap cmp_tap lowr vdd 0 sg13g2_buf_1
xdrive_cmp_strobe cmp_strobe lowr vdd 0 sg13g2_buf_1
xdrive_cmfb_p1 cmfb_p1 p1a vdd 0 sg13g2_buf_1
xdrive_cmfb_p2 cmfb_p2 p2a vdd 0 sg13g2_buf_1

* the reset is released at 4 us, 2 us after the supply is up, then the idle refresh
* alternates the phases every cycle of 0.5 us, p2 from the first edge after the release
vhold hold 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
vp1 p1pulse 0 pulse(0 {vdd} 5u 2n 2n 0.498u 1u)
vp2 p2pulse 0 pulse(0 {vdd} 4.5u 2n 2n 0.498u 1u)
bp1 p1in 0 v=max(v(hold), v(p1pulse))
bp2 p2in 0 v=max(v(hold), v(p2pulse))
rp1 p1in p1a 1k
rp2 p2in p2a 1k

.control
set num_threads=1
save xadc.outp xadc.outn xadc.xcore.cmc xadc.vbp xadc.vbpc xadc.vbnc xadc.vbn xadc.vcmi xadc.vcmc vdd
+ vdd#branch @n.xadc.xbias.xmn1.nsg13_lv_nmos[ids] @n.xadc.xbias.xmn2.nsg13_lv_nmos[ids]
+ @n.xadc.xbias.xmp3.nsg13_lv_pmos[ids] @n.xadc.xbias.xmp4.nsg13_lv_pmos[ids] @n.xadc.xbias.xmp6.nsg13_lv_pmos[ids]
tran 5n 40u 0 100n

linearize

* the supply current, every bias branch and every bias voltage, sampled every 2 us,
* 50 ns before a p2 edge
let supply = vdd#branch
let bvbp = @n.xadc.xbias.xmn1.nsg13_lv_nmos[ids]
let bvbpc = @n.xadc.xbias.xmn2.nsg13_lv_nmos[ids]
let bvbnc = @n.xadc.xbias.xmp3.nsg13_lv_pmos[ids]
let bvbn = @n.xadc.xbias.xmp4.nsg13_lv_pmos[ids]
let bstr = @n.xadc.xbias.xmp6.nsg13_lv_pmos[ids]
let outcm = (v(xadc.outp)+v(xadc.outn))/2
let headp = v(vdd)-v(xadc.vbp)
let headpc = v(vdd)-v(xadc.vbpc)
let bvbnc_v = v(xadc.vbnc)
let bvbn_v = v(xadc.vbn)
let vcmi_v = v(xadc.vcmi)
let vcmc_v = v(xadc.vcmc)
let cmc_v = v(xadc.xcore.cmc)
let points = 400
let time_us = 0
let ripple_pct = 0
let dead = 0

* currents settle to 1 %, and each must reach half its design value; the supply's is
* the ota's 13.4 uA and the bias block's
let designs = vector(6)
let designs[0] = 16e-6
let designs[1] = 0.4e-6
let designs[2] = 0.2e-6
let designs[3] = 0.2e-6
let designs[4] = 0.4e-6
let designs[5] = 0.8e-6
let k = 0
foreach current supply bvbp bvbpc bvbnc bvbn bstr
  let present = abs($current)
  let final = present[points*19+90]
  if final < 0.5*designs[k]
    echo "$current ends at $&final A, under half its design current"
    let dead = dead+1
  end
  let period = 1
  while period < 19
    let sample = present[points*period+90]
    if abs(sample-final) > 0.01*final
      if 2*period+2.45 > time_us
        let time_us = 2*period+2.45
      end
    end
    let period = period+1
  end
  let last = present[points*19,points*20-1]
  if 100*(vecmax(last)-vecmin(last))/final > ripple_pct
    let ripple_pct = 100*(vecmax(last)-vecmin(last))/final
  end
  let k = k+1
end

* voltages settle to 1 % like the currents, the output common mode to 2 mV, its own
* tolerance, and each must end inside its window: the common mode within 20 mV of vcm,
* vcmi and vcmc near their targets, and every bias gate at least 0.1 V from its rail
let lows = vector(8)
let highs = vector(8)
let lows[0] = 0.58
let highs[0] = 0.62
let lows[1] = 0.1
let highs[1] = {vdd}
let lows[2] = 0.1
let highs[2] = {vdd}
let lows[3] = 0.1
let highs[3] = {vdd}
let lows[4] = 0.1
let highs[4] = {vdd}
let lows[5] = 0.2
let highs[5] = 0.45
let lows[6] = 0.45
let highs[6] = 0.85
let lows[7] = 0.1
let highs[7] = {vdd}
let k = 0
foreach voltage outcm headp headpc bvbnc_v bvbn_v vcmi_v vcmc_v cmc_v
  let present = $voltage
  let final = present[points*19+90]
  let tolerance = 0.01*abs(final)
  if k = 0
    let tolerance = 2e-3
  end
  if final < lows[k] | final > highs[k]
    echo "$voltage ends at $&final V, outside its window"
    let dead = dead+1
  end
  let period = 1
  while period < 19
    let sample = present[points*period+90]
    if abs(sample-final) > tolerance
      if 2*period+2.45 > time_us
        let time_us = 2*period+2.45
      end
    end
    let period = period+1
  end
  let k = k+1
end

if dead = 0
  print time_us ripple_pct
else
  echo "bias did not start: $&dead quantities outside their windows, so time_us is not printed"
end
.endc
.end
