* asscyc10 input-referred noise of the converter

* the figure is an estimate from .noise of the amplify network plus kT/C of the sampled
* capacitors, because ngspice has no periodic noise analysis

.include $ROOT/spice/ra_core.spice
.include $ROOT/spice/flash.spice
.option sparse

vdd vdd 0 {vdd}
iref vdd iref 1u
vcm vcm 0 dc 0.6 ac 1
vrefp vrefp 0 1.0
vrefn vrefn 0 0.2

* input sources at zero, 1 kOhm a side
rinp vcm vinp 1k
rinn vcm vinn 1k

xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias

* the residue amplifier core: bank A holds the sample and amplifies with k = 0, bank B
* samples the output
xcore
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn outp outn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst p1 p2 vdd 0 ra_core

xswitchesa vinp vinn outp outn vrefp vrefn a_in a_out
+ a_dachi a_dachi a_dachi a_dachi a_daclo a_daclo a_daclo a_daclo
+ a_daclo a_daclo a_daclo a_daclo a_dachi a_dachi a_dachi a_dachi
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7 vdd 0 bottom_switches

xswitchesb vinp vinn outp outn vrefp vrefn b_in b_out
+ b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo
+ b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo b_daclo
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7 vdd 0 bottom_switches

* comparators sample the output
xflash vinp vinn outp outn vrefp vrefn vcmc cmp_in cmp_out cmp_tap cmp_sample cmp_strobe
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 flash

* wiring estimates of asscyc10_analog
cwire_outp outp 0 80f
cwire_outn outn 0 80f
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

* an unloaded copy of the bias gives the dc paths their vcmi and vbn, because an off
* top-plate switch between a summing node and vcmi closes a positive loop through them
iref_copy vdd iref_copy 1u
xbias_copy iref_copy vbp_copy vbpc_copy vbnc_copy vbn_copy vcmi_copy vcmc_copy vdd 0 bias

* bench-only dc paths: the summing nodes and cmc float in the circuit, so 1 PH inductors
* hold them at dc and open far below the noise band
esp kp 0 vol='v(outp)+v(vcmi_copy)-v(vcm)'
esn kn 0 vol='v(outn)+v(vcmi_copy)-v(vcm)'
lsp kp xcore.sump 1e15
lsn kn xcore.sumn 1e15
ecm kc 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbn_copy)'
lcm kc xcore.cmc 1e15

* unit capacitor at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=10u l=10u m=1

* rppd of the bias divider geometry on a bench capacitor, to show that it makes noise
xcheck check 0 0 rppd w=0.5u l=962u b=0
ccheck check 0 1p

* temperature as a voltage
btemp celsius 0 v=temper
rtemp celsius 0 1

.control
set num_threads=1

op
ac lin 1 1meg 1meg

* amplify network up to far above the loop bandwidth
* start the band at 1/(2 pi^2 T), with T = 12.5 us from the top plates opening to the end
* of step 1, because gate current noise on a summing node grows only over one hold in the
* circuit, and this limit gives its 1/f^2 spectrum exactly that variance
* flicker noise below 4 kHz, which moves whole conversions, is left out
noise v(outp,outn) vcm dec 20 4.05k 1g

* rppd noise against kt/c of its bench capacitor
noise v(check) vcm dec 20 4.05k 1g

let kelvin = op1.v(celsius)+273.15
let kt = 1.380649e-23*kelvin
let cu = abs(imag(ac1.i(vunit)))/(2*pi*1e6)
let cu_ff = 1e15*cu
let rppd_ratio = noise4.onoise_total/sqrt(kt/1p)

* kt/c of one sampling, differential, on the top plates of 8 Cu and Cf = 2 Cu
* with the 20 fF top-plate wire estimate of cap_bank, referred to the input of its step
* the input sampling counts once, the samplings of the outputs of steps 1 to 4 by
* 1/16, 1/256, 1/4096 and 1/65536 in power
* the comparator input capacitors only move decisions, which the redundancy absorbs
let sampled = 2*kt*(10*cu+20f)/(8*cu)^2
let kt_c_uv = 1e6*sqrt(sampled*(1+1/16+1/256+1/4096+1/65536))

* step n output noise reaches the input divided by 4^n, five steps in power
let output_uv = 1e6*noise2.onoise_total
let ota_uv = output_uv*sqrt(1/16+1/256+1/4096+1/65536+1/1048576)

print kelvin cu_ff output_uv rppd_ratio
print kt_c_uv ota_uv
if rppd_ratio > 0.9 and rppd_ratio < 1.1
  let input_uv = sqrt(kt_c_uv^2+ota_uv^2)
  print input_uv
else
  echo "rppd shows no thermal noise in .noise, so input_uv is not printed"
end
.endc
.end
