master_swing: frequency of the free master against its swing
.include ../ip/alk_gmc_baseband.spice
.include ../ip/gmc_master.spice
* The threshold codes grow slowly through the bound. Each ladder sets 0.80 V plus
* 11.83 mV a code as a ratio of vref, at every corner.
.param ftrim=40 qtrim=39 bound=70m
.param release=25.5n
.csparam bound={bound}

* RAILS AT THE CODES' SETPOINTS
* Ideal rails keep the rails' recovery after the release out of the frequency.
vdd vdd 0 {vdd}
vdd_f vdd_f 0 {0.8 + 0.01183*ftrim}
vdd_q vdd_q 0 {0.8 + 0.01183*qtrim}
xvcm vdd_f 0 vcm gmc_vcm

* MASTER, LEG OFF
xmaster vdd 0 vdd_f vdd_q vcm master_en master_leg mclk_a mclk_b mlevel gmc_master
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f
ven en_src 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
ren en_src master_en 50
vleg master_leg 0 0

.control
save xmaster.a_p xmaster.a_n
tran 0.5n 2u
let va = v(xmaster.a_p) - v(xmaster.a_n)

* CYCLES
* Period and swing of each cycle of A from 0.3 us, after the release
let cycles = 30
let frequency = vector(30)
let swing = vector(30)
let k = 0
dowhile k < cycles
  let x = k + 1
  set first = "$&x"
  let x = k + 2
  set second = "$&x"
  meas tran t_first when va = 0 rise = $first from = 0.3u
  meas tran t_second when va = 0 rise = $second from = 0.3u
  let x = t_first
  set from = "$&x"
  let x = t_second
  set to = "$&x"
  meas tran peak_high max va from = $from to = $to
  meas tran peak_low min va from = $from to = $to
  set index = "$&k"
  let frequency[$index] = 1/(t_second - t_first)
  let swing[$index] = (peak_high - peak_low)/2
  let k = k + 1
end

* SHIFT AT THE BOUND
* f = f0 + slope swing^2 by least squares over the cycles from 10 mV up to the
* bound, and the shift that the slope gives at the bound.
let kept = (swing ge 10m)*(swing le const.bound)
let square = swing*swing
let n = mean(kept)*length(kept)
let sx = mean(kept*square)*length(kept)
let sy = mean(kept*frequency)*length(kept)
let sxx = mean(kept*square*square)*length(kept)
let sxy = mean(kept*square*frequency)*length(kept)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let f0 = (sy - slope*sx)/n
let cycles_fitted = n
let swing_reached_mv = vecmax(swing)*1e3
let f_small_swing_mhz = f0/1e6
let shift_at_bound_pct = 100*slope*const.bound*const.bound/f0
let bound_mv = const.bound*1e3
print cycles_fitted swing_reached_mv f_small_swing_mhz bound_mv shift_at_bound_pct
.endc
.end
