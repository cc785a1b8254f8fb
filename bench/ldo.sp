ldo: regulator outputs at the end codes and dropout, with the whole macro and the running master as load
.include ../ip/alk_gmc_baseband.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE, LOGIC PINS FOLLOW THE SUPPLY
vbias_en bias_en vdd 0
vldo_en ldo_en vdd 0
vclamp clamp 0 0

* TRIM PINS
ef0 ftrim0 0 vdd 0 0
ef1 ftrim1 0 vdd 0 0
ef2 ftrim2 0 vdd 0 0
ef3 ftrim3 0 vdd 0 0
ef4 ftrim4 0 vdd 0 0
ef5 ftrim5 0 vdd 0 0
eq0 qtrim0 0 vdd 0 0
eq1 qtrim1 0 vdd 0 0
eq2 qtrim2 0 vdd 0 0
eq3 qtrim3 0 vdd 0 0
eq4 qtrim4 0 vdd 0 0
eq5 qtrim5 0 vdd 0 0

* INPUT AT VCM THROUGH 200 OHM
ecm in_cm 0 vcm 0 1
rsp in_cm inp 200
rsn in_cm inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

* MASTER RUNNING WITH ITS LEG ON, THE HEAVIEST LOAD OF EITHER RAIL
vmaster_en master_en vdd 0
vmaster_leg master_leg vdd 0
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* OPERATING POINT GUESS
* Each op starts from the bias and regulator amplifier nodes of the tt operating point.
* Without them most ops of this macro fall back to gmin stepping, about 2.5 s each.
.nodeset v(xdut.xbias.gate_p)=1.066 v(xdut.xbias.gate_n)=0.686 v(xdut.xbias.degen)=0.102
.nodeset v(xdut.xbias.held)=1.8 v(xdut.xbias.idle)=0 v(xdut.xbias.kick)=0
.nodeset v(xdut.xldo_f.pbias)=1.131 v(xdut.xldo_f.nbias)=0.613 v(xdut.xldo_f.vbn)=0.796
.nodeset v(xdut.xldo_f.tail)=1.154 v(xdut.xldo_f.dfb)=0.756 v(xdut.xldo_f.dref)=0.756
.nodeset v(xdut.xldo_f.sfb)=0.235 v(xdut.xldo_f.sref)=0.235 v(xdut.xldo_f.sout)=0.238 v(xdut.xldo_f.smir)=0.236
.nodeset v(xdut.xldo_q.pbias)=1.131 v(xdut.xldo_q.nbias)=0.613 v(xdut.xldo_q.vbn)=0.796
.nodeset v(xdut.xldo_q.tail)=1.154 v(xdut.xldo_q.dfb)=0.756 v(xdut.xldo_q.dref)=0.756
.nodeset v(xdut.xldo_q.sfb)=0.235 v(xdut.xldo_q.sref)=0.235 v(xdut.xldo_q.sout)=0.238 v(xdut.xldo_q.smir)=0.236

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ master_en master_leg mclk_a mclk_b mlevel alk_gmc_baseband

.control
* code 0 on both rails
op
let f_low_v = v(xdut.vdd_f)
let q_low_v = v(xdut.vdd_q)
print f_low_v q_low_v

* code 63 on both rails
alter ef0 gain = 1
alter ef1 gain = 1
alter ef2 gain = 1
alter ef3 gain = 1
alter ef4 gain = 1
alter ef5 gain = 1
alter eq0 gain = 1
alter eq1 gain = 1
alter eq2 gain = 1
alter eq3 gain = 1
alter eq4 gain = 1
alter eq5 gain = 1
op
let f_high_v = v(xdut.vdd_f)
let q_high_v = v(xdut.vdd_q)
let supply_ma = -i(vdd)*1e3
print f_high_v q_high_v supply_ma

* supply lowered at code 63
* One op a supply step, because a dc sweep of the macro gmin-steps at every point. The
* supply falls in 40 mV steps until both rails lie 1 % under their value at 1.89 V, then
* the 10 mV steps inside each rail's last interval are filled in, which gives the same
* dropout as a 10 mV sweep.
echo "vdd f q" > ldo.dat
alter vdd dc = 1.89
op
let f_top = v(xdut.vdd_f)
let q_top = v(xdut.vdd_q)
echo "1.89 $&f_top $&q_top" >> ldo.dat
let f_level = 0.99*f_top
let q_level = 0.99*q_top
set f_level = "$&f_level"
set q_level = "$&q_level"
set f_below = 0
set q_below = 0
set supply = 1.70
let going = 1
dowhile going
  alter vdd dc = $supply
  op
  let f = v(xdut.vdd_f)
  let q = v(xdut.vdd_q)
  echo "$supply $&f $&q" >> ldo.dat
  if f lt $f_level and $f_below = 0
    set f_below = $supply
  end
  if q lt $q_level and $q_below = 0
    set q_below = $supply
  end
  let going = ($f_below = 0 or $q_below = 0) and $supply gt 1.305
  let next = $supply - 0.04
  set supply = "$&next"
end

foreach below $f_below $q_below
  if $below = 0 or ($below = $f_below and $below = $q_below and $?filled)
    continue
  end
  set filled
  foreach offset 0.01 0.02 0.03
    let fill = $below + $offset
    set fill = "$&fill"
    alter vdd dc = $fill
    op
    let f = v(xdut.vdd_f)
    let q = v(xdut.vdd_q)
    echo "$fill $&f $&q" >> ldo.dat
  end
end
.endc
.end
