* asscyc10 loop gain of the ota in the amplify-phase network

.include $ROOT/spice/ra_core.spice
.include $ROOT/spice/flash.spice

vdd vdd 0 {vdd}
iref vdd iref 1u
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

* input sources at zero, 1 kOhm a side
rinp vcm vinp 1k
rinn vcm vinn 1k

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias

* the core in the amplify phase: bank A holds the sample and amplifies with k = 0,
* bank B samples the output
xcore
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn loadp loadn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst p1 p2 vdd 0 ra_core

xswitchesa vinp vinn loadp loadn vrefp vrefn a_in a_out
+ a_dachi a_dachi a_dachi a_dachi a_daclo a_daclo a_daclo a_daclo
+ a_daclo a_daclo a_daclo a_daclo a_dachi a_dachi a_dachi a_dachi
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7 vdd 0 bottom_switches
xswitchesb vinp vinn loadp loadn vrefp vrefn b_in b_out
+ b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo
+ b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7 vdd 0 bottom_switches

* comparators sample the output
xflash vinp vinn loadp loadn vrefp vrefn vcmc cmp_in cmp_out cmp_tap cmp_sample cmp_strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 flash

* wiring estimates of asscyc10_analog
cwire_outp loadp 0 80f
cwire_outn loadn 0 80f
cwire_vinp vinp 0 80f
cwire_vinn vinn 0 80f
cwire_vrefp vrefp 0 100f
cwire_vrefn vrefn 0 100f

* enables from dc levels through kit buffers
von on 0 {vdd}
voff off 0 0
ra_top off a_top_a 1k
ra_sum on a_sum_a 1k
ra_fb on a_fb_a 1k
ra_rst off a_rst_a 1k
ra_in off a_in_a 1k
ra_out off a_out_a 1k
ra_dachi on a_dachi_a 1k
ra_daclo off a_daclo_a 1k
rb_top on b_top_a 1k
rb_sum off b_sum_a 1k
rb_fb off b_fb_a 1k
rb_rst on b_rst_a 1k
rb_in off b_in_a 1k
rb_out on b_out_a 1k
rb_daclo off b_daclo_a 1k
rcmp_in off cmp_in_a 1k
rcmp_out on cmp_out_a 1k
rcmp_tap off cmp_tap_a 1k
rcmp_sample on cmp_sample_a 1k
rcmp_strobe off cmp_strobe_a 1k
rp1 off p1_a 1k
rp2 on p2_a 1k
xbuf_a_top a_top a_top_a vdd 0 sg13g2_buf_1
xbuf_a_sum a_sum a_sum_a vdd 0 sg13g2_buf_1
xbuf_a_fb a_fb a_fb_a vdd 0 sg13g2_buf_1
xbuf_a_rst a_rst a_rst_a vdd 0 sg13g2_buf_1
xbuf_a_in a_in a_in_a vdd 0 sg13g2_buf_1
xbuf_a_out a_out a_out_a vdd 0 sg13g2_buf_1
xbuf_a_dachi a_dachi a_dachi_a vdd 0 sg13g2_buf_1
xbuf_a_daclo a_daclo a_daclo_a vdd 0 sg13g2_buf_1
xbuf_b_top b_top b_top_a vdd 0 sg13g2_buf_1
xbuf_b_sum b_sum b_sum_a vdd 0 sg13g2_buf_1
xbuf_b_fb b_fb b_fb_a vdd 0 sg13g2_buf_1
xbuf_b_rst b_rst b_rst_a vdd 0 sg13g2_buf_1
xbuf_b_in b_in b_in_a vdd 0 sg13g2_buf_1
xbuf_b_out b_out b_out_a vdd 0 sg13g2_buf_1
xbuf_b_daclo b_daclo b_daclo_a vdd 0 sg13g2_buf_1
xbuf_cmp_in cmp_in cmp_in_a vdd 0 sg13g2_buf_1
xbuf_cmp_out cmp_out cmp_out_a vdd 0 sg13g2_buf_1
xbuf_cmp_tap cmp_tap cmp_tap_a vdd 0 sg13g2_buf_1
xbuf_cmp_sample cmp_sample cmp_sample_a vdd 0 sg13g2_buf_1
xbuf_cmp_strobe cmp_strobe cmp_strobe_a vdd 0 sg13g2_buf_1
xbuf_p1 p1 p1_a vdd 0 sg13g2_buf_1
xbuf_p2 p2 p2_a vdd 0 sg13g2_buf_1

* loop break where the level above joins the core's outp to loadp: the injected
* source sits between the amplifier (outp) and everything it drives (loadp)
vinjp loadp outp dc 0 ac 0
vinjn loadn outn dc 0 ac 0
iinjp 0 loadp dc 0 ac 0
iinjn 0 loadn dc 0 ac 0

* an unloaded copy of the bias gives the dc paths their vcmi and vbn, because an off
* top-plate switch between a summing node and vcmi closes a positive loop through them
iref_copy vdd iref_copy 1u
xbias_copy iref_copy vbp_copy vbpc_copy vbnc_copy vbn_copy vcmi_copy vcmc_copy vdd 0 bias

* bench-only dc paths: the summing nodes and cmc float in the circuit, so 1 GH inductors
* from the load side of the break close the loops at dc and open above a few kHz, and
* vdiff sets the differential output
vdiff dnode 0 0
esp kp 0 vol='v(loadp)+v(vcmi_copy)-v(vcm)-v(dnode)/2'
esn kn 0 vol='v(loadn)+v(vcmi_copy)-v(vcm)+v(dnode)/2'
lsp kp xcore.sump 1g
lsn kn xcore.sumn 1g
ecm kc 0 vol='(v(loadp)+v(loadn))/2-v(vcm)+v(vbn_copy)'
lcm kc xcore.cmc 1g

.control
set num_threads=1
save outp outn loadp loadn xcore.sump xcore.sumn vinjp#branch vinjn#branch

* dc gain over the output swing
dc vdiff -0.5 0.5 0.005
let outd = v(outp)-v(outn)
let ind = v(xcore.sumn)-v(xcore.sump)
let gain = deriv(outd)/deriv(ind)
meas dc gain_lo find gain when outd=-0.45
meas dc gain_hi find gain when outd=0.45
meas dc gain_mid find gain when outd=0
let gain_swing_db = db(min(abs(gain_lo), abs(gain_hi)))
let gain_db = db(abs(gain_mid))
print gain_swing_db gain_db

* differential loop, voltage then current injection
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vinjn acphase=180
ac dec 40 100 1g
let tv = -(v(outp)-v(outn))/(v(loadp)-v(loadn))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
ac dec 40 100 1g
let iy = i(vinjp)-i(vinjn)
let ti = iy/(1-iy)
let tv = ac1.tv
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_hz when tdm_db=0
meas ac ph_dm find tdm_ph at=ugf_hz
let pm_deg = 180+ph_dm
let ugf_mhz = ugf_hz/1e6
meas ac dm_low_db find tdm_db at=1e3

* a margin counts only for a loop with gain at low frequency and a phase that has not wrapped
if dm_low_db > 20 & pm_deg > 0 & pm_deg < 180
  print pm_deg ugf_mhz
else
  echo "differential loop gain at 1 kHz $&dm_low_db dB, phase margin $&pm_deg deg: not a valid margin"
end

* common-mode loop through the cmfb
alter iinjp acmag=0
alter iinjn acmag=0
alter iinjn acphase=0
alter vinjp acmag=0.5
alter vinjn acmag=0.5
alter vinjn acphase=0
ac dec 40 100 1g
let tv = -(v(outp)+v(outn))/(v(loadp)+v(loadn))
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
ac dec 40 100 1g
let iy = i(vinjp)+i(vinjn)
let ti = iy/(1-iy)
let tv = ac3.tv
let tcm = (tv*ti-1)/(tv+ti+2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm_hz when tcm_db=0
meas ac ph_cm find tcm_ph at=ugf_cm_hz
let pm_cm_deg = 180+ph_cm
let ugf_cm_mhz = ugf_cm_hz/1e6
meas ac cm_low_db find tcm_db at=1e3
if cm_low_db > 20 & pm_cm_deg > 0 & pm_cm_deg < 180
  print pm_cm_deg ugf_cm_mhz
else
  echo "common-mode loop gain at 1 kHz $&cm_low_db dB, phase margin $&pm_cm_deg deg: not a valid margin"
end
.endc
.end
