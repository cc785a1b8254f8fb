master_ratio: threshold and count of the master against the filter's w0 at the same codes
.include ../ip/alk_gmc_baseband.spice
.include ../ip/gmc_master.spice
.include master_rule.sp
.param force_f=-1 force_q=-1 start_offset=0
.param release=105.5n
.csparam release={release}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 10k

* SEQUENCER OUTPUTS HELD AWAKE
vbias_en bias_en 0 {vdd}
vldo_en ldo_en 0 {vdd}
vclamp clamp 0 0

* TRIM PINS, SET BY THE SEARCH AND THE PROBES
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

* The macro's own master stays off, and the copy below runs on its rails, so its
* supply currents can be sensed apart.
vtop_master_off top_master_off 0 0

xdut vdd 0 vref inp inn outp outn vcm
+ ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 qtrim5
+ bias_en ldo_en clamp
+ top_master_off top_master_off top_mclk_a top_mclk_b top_mlevel alk_gmc_baseband

* MASTER ON THE MACRO'S RAILS
* The sense sources carry the master's own supply currents.
vsense_vdd vdd master_vdd 0
vsense_f xdut.vdd_f master_f 0
vsense_q xdut.vdd_q master_q 0
xmaster master_vdd 0 master_f master_q vcm master_en master_leg mclk_a mclk_b mlevel gmc_master
* standard-cell inputs
cmclk_a mclk_a 0 10f
cmclk_b mclk_b 0 10f
cmlevel mlevel 0 10f

* CLOCK AND RELEASE
* The release follows a clock edge by 0.5 ns, as from a flop of the tuner.
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
ren en_src master_en 50

* LEG RULE OF THE TUNER
* vrule low holds the leg off for the threshold probes.
vrule rule 0 0
xrule clk mlevel master_en rule vdd leg_src master_rule
rleg leg_src master_leg 50

.control
source bench/trim_search.ngs
echo "ftrim = $trim_f"
echo "qtrim = $trim_q"
echo "offset = $trim_offset"
set search_f = $trim_f
set search_offset = $trim_offset
set search_w0 = $trim_probe_w0
let x = $search_w0/1e6
echo "w0_search_mhz = $&x"
set supply = $trim_vhi
let x = $supply/2
set half_supply = "$&x"
let x = const.release
set release = "$&x"
echo "release $release" > master_run.txt
echo "supply $supply" >> master_run.txt
echo "w0_search $search_w0" >> master_run.txt
* the search leaves one plot a probe
destroy all
let x = $release + 2.0e-6
set probe_stop = "$&x"
let x = $release + 0.5e-6 + 1.28e-6
set count_stop = "$&x"

save xmaster.a_p xmaster.a_n xmaster.b_p xmaster.b_n mclk_a mclk_b mlevel master_leg
save xdut.vdd_f xdut.vdd_q xmaster.cell_f xmaster.cell_q
* the closing search reads these
save outp outn vdd nforce_f nforce_q nstart_offset
save vsense_vdd#branch vsense_f#branch vsense_q#branch
set wr_singlescale
set wr_vecnames

* THRESHOLD
* Probes step the offset from the search's own code, up while the released master
* stays below the level for 2.0 us and down while it reaches it, until two
* neighbouring codes bracket the threshold. The leg stays off.
set offset = $search_offset
set fired_lowest = 99
set quiet_highest = -99
set probes = 0
set failed = 0
set fail = none
dowhile $probes < 12
  let x = $search_f + $offset
  set probe_q = "$&x"
  if $offset > 6
    set failed = 1
    set fail = "no offset up to +6 reaches the level"
    break
  end
  if $offset < -12
    set failed = 1
    set fail = "the master reaches the level down to offset -12"
    break
  end
  if $probe_q > 63
    set failed = 1
    set fail = "qtrim would pass code 63 at offset $offset"
    break
  end
  if $probe_q < 0
    set failed = 1
    set fail = "qtrim would fall below code 0 at offset $offset"
    break
  end
  let bit = $supply*(floor($search_f/2^vector(6)) - 2*floor($search_f/2^(vector(6)+1)))
  let x = bit[0]
  alter vf0 dc = $&x
  let x = bit[1]
  alter vf1 dc = $&x
  let x = bit[2]
  alter vf2 dc = $&x
  let x = bit[3]
  alter vf3 dc = $&x
  let x = bit[4]
  alter vf4 dc = $&x
  let x = bit[5]
  alter vf5 dc = $&x
  let bit = $supply*(floor($probe_q/2^vector(6)) - 2*floor($probe_q/2^(vector(6)+1)))
  let x = bit[0]
  alter vq0 dc = $&x
  let x = bit[1]
  alter vq1 dc = $&x
  let x = bit[2]
  alter vq2 dc = $&x
  let x = bit[3]
  alter vq3 dc = $&x
  let x = bit[4]
  alter vq4 dc = $&x
  let x = bit[5]
  alter vq5 dc = $&x
  tran 1n $probe_stop
  let va = v(xmaster.a_p) - v(xmaster.a_n)
  let inside = (time ge $release)*(time le $probe_stop)
  let fired = vecmax(v(mlevel)*inside) gt $half_supply
  let x = $probes + 1
  set probes = "$&x"
  let offset_column = va*0 + $offset
  let fired_column = va*0 + fired
  wrdata probe_{$probes}.dat va offset_column fired_column
  echo "probe probe_{$probes}.dat" >> master_run.txt
  let x = fired
  set probe_fired = "$&x"
  echo "master probe: ftrim $search_f offset $offset fired $probe_fired"
  if $probe_fired = 1
    set fired_lowest = $offset
    let x = $offset - 1
  else
    set quiet_highest = $offset
    let x = $offset + 1
  end
  set offset = "$&x"
  let x = $fired_lowest - $quiet_highest
  if x = 1
    break
  end
end
let x = $fired_lowest - $quiet_highest
if x <> 1
  if $failed = 0
    set failed = 1
    set fail = "no threshold after $probes probes"
  end
end
if $failed = 1
  echo "master threshold failed: $fail"
  quit 1
end
set threshold = $fired_lowest
echo "threshold = $threshold"
echo "threshold $threshold" >> master_run.txt

* COUNT
* The leg follows the rule at offset = threshold - 2, and the counts come from the
* window of 1.28 us that starts 0.5 us after the release.
let x = $search_f + $threshold - 2
set count_q = "$&x"
let bit = $supply*(floor($count_q/2^vector(6)) - 2*floor($count_q/2^(vector(6)+1)))
let x = bit[0]
alter vq0 dc = $&x
let x = bit[1]
alter vq1 dc = $&x
let x = bit[2]
alter vq2 dc = $&x
let x = bit[3]
alter vq3 dc = $&x
let x = bit[4]
alter vq4 dc = $&x
let x = bit[5]
alter vq5 dc = $&x
alter vrule dc = $supply
tran 0.5n $count_stop
let va = v(xmaster.a_p) - v(xmaster.a_n)
let vb = v(xmaster.b_p) - v(xmaster.b_n)
let leg = v(master_leg)
let ia_vdd = i(vsense_vdd)
let ia_f = i(vsense_f)
let ia_q = i(vsense_q)
let drop_f = v(xdut.vdd_f) - v(xmaster.cell_f)
let drop_q = v(xdut.vdd_q) - v(xmaster.cell_q)
wrdata master_count.dat va vb mclk_a mclk_b mlevel leg ia_vdd ia_f ia_q drop_f drop_q
echo "count master_count.dat" >> master_run.txt

* FILTER AT THE THRESHOLD
alter vrule dc = 0
alter vforce_f dc = $search_f
let x = $search_f + $threshold
alter vforce_q dc = $&x
source bench/trim_search.ngs
let x = $trim_probe_w0/1e6
echo "w0_threshold_mhz = $&x"
echo "w0_threshold $trim_probe_w0" >> master_run.txt
let x = $trim_probe_fc/1e6
echo "fc_threshold_mhz = $&x"
echo "fc_threshold $trim_probe_fc" >> master_run.txt
.endc
.end
