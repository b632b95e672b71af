* asscyc10 loop gain of the ota in the amplify-phase network

vdd vdd 0 {vdd}
iref vdd iref 1u
vcm vcm 0 0.6
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias
xota gp gn outp outn cmco vbp vbpc vbnc vdd 0 ota
xcmfb outp outn vcm vbn cmcf p1 p2 vdd 0 cmfb

* cmfb held in its p2 state
vp1 p1in 0 0
vp2 p2in 0 {vdd}
rp1 p1in p1a 1k
rp2 p2in p2a 1k
xbuf1 p1 p1a vdd 0 sg13g2_buf_1
xbuf2 p2 p2a vdd 0 sg13g2_buf_1

* loop breaks
vinjp gp sp dc 0 ac 0
vinjn gn sn dc 0 ac 0
vinjc cmco cmcf dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0
iinjc 0 cmco dc 0 ac 0

* holding bank, summing node p
xdp1 sp vrefp cap_cmim w=10u l=10u m=1
xdp2 sp vrefn cap_cmim w=10u l=10u m=1
xdp3 sp vrefp cap_cmim w=10u l=10u m=1
xdp4 sp vrefn cap_cmim w=10u l=10u m=1
xdp5 sp vrefp cap_cmim w=10u l=10u m=1
xdp6 sp vrefn cap_cmim w=10u l=10u m=1
xdp7 sp vrefp cap_cmim w=10u l=10u m=1
xdp8 sp vrefn cap_cmim w=10u l=10u m=1
xfp1 sp outn cap_cmim w=10u l=10u m=1
xfp2 sp outn cap_cmim w=10u l=10u m=1
cwsp sp 0 80f

* holding bank, summing node n
xdn1 sn vrefn cap_cmim w=10u l=10u m=1
xdn2 sn vrefp cap_cmim w=10u l=10u m=1
xdn3 sn vrefn cap_cmim w=10u l=10u m=1
xdn4 sn vrefp cap_cmim w=10u l=10u m=1
xdn5 sn vrefn cap_cmim w=10u l=10u m=1
xdn6 sn vrefp cap_cmim w=10u l=10u m=1
xdn7 sn vrefn cap_cmim w=10u l=10u m=1
xdn8 sn vrefp cap_cmim w=10u l=10u m=1
xfn1 sn outp cap_cmim w=10u l=10u m=1
xfn2 sn outp cap_cmim w=10u l=10u m=1
cwsn sn 0 80f

* sampling bank and comparators on outp
xlp1 vcmi outp cap_cmim w=10u l=10u m=1
xlp2 vcmi outp cap_cmim w=10u l=10u m=1
xlp3 vcmi outp cap_cmim w=10u l=10u m=1
xlp4 vcmi outp cap_cmim w=10u l=10u m=1
xlp5 vcmi outp cap_cmim w=10u l=10u m=1
xlp6 vcmi outp cap_cmim w=10u l=10u m=1
xlp7 vcmi outp cap_cmim w=10u l=10u m=1
xlp8 vcmi outp cap_cmim w=10u l=10u m=1
xkp1 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp2 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp3 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp4 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp5 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp6 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp7 vcmc outp cap_cmim w=5.77u l=5.77u m=1
xkp8 vcmc outp cap_cmim w=5.77u l=5.77u m=1
cwop outp 0 100f

* sampling bank and comparators on outn
xln1 vcmi outn cap_cmim w=10u l=10u m=1
xln2 vcmi outn cap_cmim w=10u l=10u m=1
xln3 vcmi outn cap_cmim w=10u l=10u m=1
xln4 vcmi outn cap_cmim w=10u l=10u m=1
xln5 vcmi outn cap_cmim w=10u l=10u m=1
xln6 vcmi outn cap_cmim w=10u l=10u m=1
xln7 vcmi outn cap_cmim w=10u l=10u m=1
xln8 vcmi outn cap_cmim w=10u l=10u m=1
xkn1 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn2 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn3 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn4 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn5 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn6 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn7 vcmc outn cap_cmim w=5.77u l=5.77u m=1
xkn8 vcmc outn cap_cmim w=5.77u l=5.77u m=1
cwon outn 0 100f

* bench-only dc paths: the summing nodes and cmc float in the circuit, so 1 GH inductors
* close the loops at dc and open above a few kHz, and vdiff sets the differential output
vdiff dnode 0 0
esp kp 0 vol='v(outn)+v(vcmi)-v(vcm)+v(dnode)/2'
esn kn 0 vol='v(outp)+v(vcmi)-v(vcm)-v(dnode)/2'
lsp kp sp 1g
lsn kn sn 1g
ecm kc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbn)'
lcm kc cmcf 1g

.control
set num_threads=1
save outp outn gp gn sp sn cmco cmcf vinjp#branch vinjn#branch vinjc#branch

* dc gain over the output swing
dc vdiff -0.5 0.5 0.005
let outd = v(outp)-v(outn)
let ind = v(gp)-v(gn)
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
let tv = -(v(sp)-v(sn))/(v(gp)-v(gn))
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
print pm_deg ugf_mhz

* common-mode loop through the cmfb
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjc acmag=1
ac dec 40 100 1g
let tv = -v(cmcf)/v(cmco)
alter vinjc acmag=0
alter iinjc acmag=1
ac dec 40 100 1g
let iy = i(vinjc)
let ti = iy/(1-iy)
let tv = ac3.tv
let tcm = (tv*ti-1)/(tv+ti+2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm_hz when tcm_db=0
meas ac ph_cm find tcm_ph at=ugf_cm_hz
let pm_cm_deg = 180+ph_cm
let ugf_cm_mhz = ugf_cm_hz/1e6
print pm_cm_deg ugf_cm_mhz
.endc
.end
