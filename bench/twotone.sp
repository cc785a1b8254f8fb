twotone: IM3 at 4 and 5 MHz, 200 mVpp differential a tone
.include ../ip/alk_gmc_baseband.spice
.param force_f=-1 force_q=-1 start_offset=0 tone=0.05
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
* 200 mVpp differential a tone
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
echo "ftrim = $trim_f"
echo "qtrim = $trim_q"

* 0.2 us to settle from the operating point, then one coherent 1 us window
save outp outn
tran 1n 1.2u 0 1n
linearize
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata twotone.dat vout
.endc
.end
