model_macro: trimmed cutoff, rails per code, and a wake-up with two tones
.option klu
.include ../ip/alk_gmc_baseband.spice
.param force_f=-1 force_q=-1 start_offset=0 tone=0.05

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* ENABLES
* Each enable is a hold source in series with its wake-up edge. The holds keep the
* macro awake for the search and are set to 0 before the transient, which then
* starts in power-down. The edges lie far apart, so that each block settles from
* its own edge.
vbias_hold bias_src bias_edge {vdd}
vbias_edge bias_edge 0 pwl(0 0 10n 0 10.2n {vdd})
rbias bias_src bias_en 50
vldo_hold ldo_src ldo_edge {vdd}
vldo_edge ldo_edge 0 pwl(0 0 100n 0 100.2n {vdd})
rldo ldo_src ldo_en 50
vclamp_hold clamp_src clamp_edge {-vdd}
vclamp_edge clamp_edge 0 pwl(0 {vdd} 1000n {vdd} 1000.2n 0)
rclamp clamp_src clamp 50

* TRIM PINS, SET BY THE SEARCH
vf0 ftrim0 0 0
vf1 ftrim1 0 0
vf2 ftrim2 0 0
vf3 ftrim3 0 0
vf4 ftrim4 0 0
vf5 ftrim5 0 0
vq0 qtrim0 0 0
vq1 qtrim1 0 0
vq2 qtrim2 0 0
vq3 qtrim3 0 0
vq4 qtrim4 0 0
vq5 qtrim5 0 0
vforce_f nforce_f 0 {force_f}
vforce_q nforce_q 0 {force_q}
vstart_offset nstart_offset 0 {start_offset}

* INPUT, 200 OHM A SIDE, CM AT VCM
ecm in_cm 0 vcm 0 1
* 200 mVpp differential a tone at 4 and 5 MHz
vsp in_p in_cm dc 0 ac 0.5 sin(0 {tone} 4e6)
vsp2 in_p2 in_p dc 0 sin(0 {tone} 5e6)
vsn in_n in_cm dc 0 ac -0.5 sin(0 {-tone} 4e6)
vsn2 in_n2 in_n dc 0 sin(0 {-tone} 5e6)
rsp in_p2 inp 200
rsn in_n2 inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

* MASTER OFF, ITS OUTPUTS INTO THE DIGITAL TOP'S INPUTS
vmaster_en master_en 0 0
vmaster_leg master_leg 0 0
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

.control
source bench/trim_search.ngs
echo "macro_trim ftrim $trim_f qtrim $trim_q"

* RESPONSE AT THE CHOSEN CODES, AS IN THE AC BENCH
ac dec 200 1e5 1e8
let h = v(outp) - v(outn)
let hdb = db(h)
meas ac gain_1m_db find hdb at=1e6
let h3 = gain_1m_db - 3.0103
meas ac fc when hdb=h3 fall=1
echo "macro_cutoff fc_hz $&fc gain_1m_db $&gain_1m_db"

* RAILS AND VCM AT THE CHOSEN CODES
op
let rail_f = v(xdut.vdd_f)
let rail_q = v(xdut.vdd_q)
let cm_ref = v(vcm)
echo "macro_rails vdd_f $&rail_f vdd_q $&rail_q vcm $&cm_ref"

* RAILS AT EVERY CODE, BOTH LADDERS AT THE SAME CODE
set rail_code = 0
dowhile $rail_code < 64
  let rail_bit = $trim_vhi*(floor($rail_code/2^vector(6)) - 2*floor($rail_code/2^(vector(6)+1)))
  let rail_x = rail_bit[0]
  alter vf0 dc = $&rail_x
  alter vq0 dc = $&rail_x
  let rail_x = rail_bit[1]
  alter vf1 dc = $&rail_x
  alter vq1 dc = $&rail_x
  let rail_x = rail_bit[2]
  alter vf2 dc = $&rail_x
  alter vq2 dc = $&rail_x
  let rail_x = rail_bit[3]
  alter vf3 dc = $&rail_x
  alter vq3 dc = $&rail_x
  let rail_x = rail_bit[4]
  alter vf4 dc = $&rail_x
  alter vq4 dc = $&rail_x
  let rail_x = rail_bit[5]
  alter vf5 dc = $&rail_x
  alter vq5 dc = $&rail_x
  op
  let rail_f = v(xdut.vdd_f)
  let rail_q = v(xdut.vdd_q)
  echo "macro_rail code $rail_code vdd_f $&rail_f vdd_q $&rail_q"
  let rail_x = $rail_code + 1
  set rail_code = "$&rail_x"
end

* chosen codes back on the pins
let rail_bit = $trim_vhi*(floor($trim_f/2^vector(6)) - 2*floor($trim_f/2^(vector(6)+1)))
let rail_x = rail_bit[0]
alter vf0 dc = $&rail_x
let rail_x = rail_bit[1]
alter vf1 dc = $&rail_x
let rail_x = rail_bit[2]
alter vf2 dc = $&rail_x
let rail_x = rail_bit[3]
alter vf3 dc = $&rail_x
let rail_x = rail_bit[4]
alter vf4 dc = $&rail_x
let rail_x = rail_bit[5]
alter vf5 dc = $&rail_x
let rail_bit = $trim_vhi*(floor($trim_q/2^vector(6)) - 2*floor($trim_q/2^(vector(6)+1)))
let rail_x = rail_bit[0]
alter vq0 dc = $&rail_x
let rail_x = rail_bit[1]
alter vq1 dc = $&rail_x
let rail_x = rail_bit[2]
alter vq2 dc = $&rail_x
let rail_x = rail_bit[3]
alter vq3 dc = $&rail_x
let rail_x = rail_bit[4]
alter vq4 dc = $&rail_x
let rail_x = rail_bit[5]
alter vq5 dc = $&rail_x

* WAKE-UP FROM POWER-DOWN, TWO TONES THROUGHOUT
* bias_en at 10 ns, ldo_en at 100 ns, clamp released at 1 us, and a coherent
* 1 us window for IM3 from 1.2 us
alter vbias_hold dc = 0
alter vldo_hold dc = 0
alter vclamp_hold dc = 0
save ldo_en clamp xdut.vdd_f xdut.vdd_q vcm outp outn
tran 0.5n 2.2u 0 0.5n
linearize ldo_en clamp xdut.vdd_f xdut.vdd_q vcm outp outn
let vdd_f = v(xdut.vdd_f)
let vdd_q = v(xdut.vdd_q)
let vout = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata wake.dat ldo_en clamp vdd_f vdd_q vcm vout cm
.endc
.end
