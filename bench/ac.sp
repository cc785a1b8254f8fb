ac: trimmed cutoff, passband gain and a kick on node A
.include ../ip/alk_gmc_baseband.spice
.param force_f=-1 force_q=-1 start_offset=0
.option klu

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE
vbias_en bias_en 0 {vdd}
vldo_en ldo_en 0 {vdd}
vclamp clamp 0 0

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
vsp in_p in_cm dc 0 ac 0.5
vsn in_n in_cm dc 0 ac -0.5
rsp in_p inp 200
rsn in_n inn 200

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

* 1 mV differential kick on node A: 2.1 uA for 1 ns into about 2.1 pF
ikick xdut.a_n xdut.a_p pulse(0 2.1u 20n 0.1n 0.1n 1n 1)

.control
source bench/trim_search.ngs

* RESPONSE AT THE CHOSEN CODES
ac dec 200 1e5 1e8
let h = v(outp) - v(outn)
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac gain_1m_db find hdb at=1e6
let h3 = gain_1m_db - 3.0103
meas ac fc when hdb=h3 fall=1
meas ac phase_fc_deg find hph at=fc
meas ac phase_20m_deg find hph at=20e6
let fc_mhz = fc/1e6
echo "ftrim = $trim_f"
echo "qtrim = $trim_q"
echo "offset = $trim_offset"
print fc_mhz gain_1m_db phase_fc_deg phase_20m_deg

* KICK ON NODE A
save xdut.a_p xdut.a_n
tran 0.5n 220n
let va = v(xdut.a_p) - v(xdut.a_n)
meas tran kick_base find va at=19n
let vk = abs(va - kick_base)*1e3
meas tran kick_peak_mv max vk from=20n to=60n
meas tran kick_tail_mv max vk from=180n to=220n
let kick_decay = kick_tail_mv/kick_peak_mv
print kick_peak_mv kick_tail_mv kick_decay
.endc
.end
