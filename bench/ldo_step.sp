ldo_step: closed-loop load steps on both rails at code 0 and code 63, whole macro as load
.include ../ip/alk_gmc_baseband.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE, TRIM PINS FOLLOW THE SUPPLY
vbias_en bias_en vdd 0
vldo_en ldo_en vdd 0
vclamp clamp 0 0
ecode code 0 vdd 0 0

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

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
+ code code code code code code
+ code code code code code code
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

* 100 uA load steps on each rail with 20 ns edges
istep_f xdut.vdd_f 0 pwl(0 0 1u 0 1.02u 100u)
istep_q xdut.vdd_q 0 pwl(0 0 1u 0 1.02u 100u)

.control
let code_high = 0
dowhile code_high < 2
  if code_high = 0
    alter ecode gain = 0
    set load = light
  else
    alter ecode gain = 1
    set load = heavy
  end
  save xdut.vdd_f xdut.vdd_q
  tran 1n 3u
  foreach rail f q
    let rail_v = v(xdut.vdd_{$rail})
    meas tran before find rail_v at=0.99u
    meas tran low min rail_v from=1u to=3u
    meas tran settled find rail_v at=2.99u
    let level = low + 0.9*(before - low)
    meas tran recovered when rail_v=level rise=1 from=1u
    meas tran peak max rail_v from=recovered to=3u
    let droop_mv = (before - low)*1e3
    let ring_pct = 100*(peak - settled)/(before - low)
    echo "{$rail}_{$load}_droop_mv = $&droop_mv"
    echo "{$rail}_{$load}_ring_pct = $&ring_pct"
  end
  let code_high = code_high + 1
end
.endc
.end
