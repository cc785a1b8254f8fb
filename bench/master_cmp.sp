master_cmp: trip points of the master's comparators after their storage sequence
.include ../ip/alk_gmc_baseband.spice
.param ramp=8m burst_from=10m burst_to=70m
.csparam vdd={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* ENABLE
* master_en rises at 20 ns, as from a flop of the tuner.
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 50

* NODE DRIVES
* The nodes are grounded until master_en rises and then come up to the common mode
* in 20 ns, as the master's clamps bring them. Each pair rests there until 0.25 us,
* past the release. mode 0 then ramps both pairs from -ramp up to +ramp by 1.1 us
* and back down by 1.9 us, at 20 mV/us. mode 1 puts a 20 MHz burst of rising
* amplitude on A from 0.3 us, with B in quadrature.
vcm_src cm_level 0 0.4
bcm cm 0 v = v(cm_level)*min(max((time - 20n)/20n, 0), 1)
vmode mode 0 0
bramp ramp_wave 0 v = time < 0.25u ? 0 : (time < 0.3u ? -{ramp} : {ramp} - 2*{ramp}*abs(time - 1.1u)/0.8u)
bamp amp 0 v = time < 0.3u ? 0 : {burst_from} + ({burst_to} - {burst_from})*(time - 0.3u)/1.6u
bda a_wave 0 v = v(mode) < 0.5 ? v(ramp_wave) : v(amp)*sin(2*pi*20meg*(time - 0.3u))
bdb b_wave 0 v = v(mode) < 0.5 ? v(ramp_wave) : -v(amp)*cos(2*pi*20meg*(time - 0.3u))*(time > 0.3u)
eap ap_src cm a_wave 0 0.5
ean an_src cm a_wave 0 -0.5
ebp bp_src cm b_wave 0 0.5
ebn bn_src cm b_wave 0 -0.5
* 200 Ohm a side into about the master's node capacitance
rap ap_src a_p 200
ran an_src a_n 200
rbp bp_src b_p 200
rbn bn_src b_n 200
cap a_p 0 5p
can a_n 0 5p
cbp b_p 0 5p
cbn b_n 0 5p

* COMPARATORS
xsense a_p a_n b_p b_n en mclk_a mclk_b mlevel settle settle_b kick_p kick_n vdd 0 gmc_master_sense

* LOADS
* standard-cell inputs on the outputs, the master's clamp gates and kick capacitors
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f
csettle settle 0 12f
csettle_b settle_b 0 12f
ckick_p kick_p 0 22f
ckick_n kick_n 0 22f

.control
save a_p a_n b_p b_n mclk_a mclk_b mlevel
let x = const.vdd/2
set half = "$&x"

* Each trip point keeps its sign at the common-mode end where it lies further from zero.
let a_rise_mv = 0
let b_rise_mv = 0
let a_fall_mv = 0
let b_fall_mv = 0
let level_min_mv = 1e3
let level_max_mv = -1e3
foreach cm 0.40 0.75
  alter vcm_src dc = $cm

  * trip points on the ramps
  alter vmode dc = 0
  tran 1n 1.9u
  let va = v(a_p) - v(a_n)
  let vb = v(b_p) - v(b_n)
  meas tran t_a when v(mclk_a) = $half rise = 1 from = 0.28u
  meas tran t_b when v(mclk_b) = $half rise = 1 from = 0.28u
  meas tran a_rise find va at = t_a
  meas tran b_rise find vb at = t_b
  meas tran t_a when v(mclk_a) = $half fall = 1 from = 1.1u
  meas tran t_b when v(mclk_b) = $half fall = 1 from = 1.1u
  meas tran a_fall find va at = t_a
  meas tran b_fall find vb at = t_b
  let x = a_rise*1e3
  let a_rise_mv = x*(abs(x) gt abs(a_rise_mv)) + a_rise_mv*(abs(x) le abs(a_rise_mv))
  let y = b_rise*1e3
  let b_rise_mv = y*(abs(y) gt abs(b_rise_mv)) + b_rise_mv*(abs(y) le abs(b_rise_mv))
  echo "common mode $cm: a_rise $&x b_rise $&y mV"
  let x = a_fall*1e3
  let a_fall_mv = x*(abs(x) gt abs(a_fall_mv)) + a_fall_mv*(abs(x) le abs(a_fall_mv))
  let y = b_fall*1e3
  let b_fall_mv = y*(abs(y) gt abs(b_fall_mv)) + b_fall_mv*(abs(y) le abs(b_fall_mv))
  echo "common mode $cm: a_fall $&x b_fall $&y mV"

  * level on the burst
  * The level is the positive peak of A just before mlevel first rises. A rise
  * before the burst reads as a level near zero.
  alter vmode dc = 1
  tran 0.5n 1.9u
  let va = v(a_p) - v(a_n)
  meas tran t_level when v(mlevel) = $half rise = 1
  let x = t_level - 30n
  set peak_from = "$&x"
  let x = t_level
  set peak_to = "$&x"
  meas tran level max va from = $peak_from to = $peak_to
  let x = level*1e3
  let level_min_mv = x*(x lt level_min_mv) + level_min_mv*(x ge level_min_mv)
  let level_max_mv = x*(x gt level_max_mv) + level_max_mv*(x le level_max_mv)
  echo "common mode $cm: level $&x mV"
end
print a_rise_mv a_fall_mv b_rise_mv b_fall_mv level_min_mv level_max_mv
.endc
.end
