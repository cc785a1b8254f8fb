core_ac: cutoff and passband gain of gmc_core alone at fixed rails
.include ../ip/gmc_core.spice
* The rails are where the whole macro trimmed the drawn core at tt when it was
* first drawn (ftrim 39 and offset -3 on a ladder of 11.27 mV a code), and cm is
* the vcm replica's level at that rail.
.param rail_f=1.2395 offset=-0.0338 cm=0.645

* RAILS AND CONTROL
vdd_f vdd_f 0 {rail_f}
vdd_q vdd_q 0 {rail_f + offset}
vcm vcm 0 {cm}
vclamp_on clamp_on 0 0
vclamp_off clamp_off 0 {vdd}

* INPUT, 200 OHM A SIDE, CM AT VCM
vsp in_p vcm dc 0 ac 0.5
vsn in_n vcm dc 0 ac -0.5
rsp in_p inp 200
rsn in_n inn 200

* NEXT STAGE
cload_p outp 0 0.2p
cload_n outn 0 0.2p

xdut inp inn outp outn a_p a_n vcm clamp_on clamp_off vdd_f vdd_q 0 gmc_core

.control
ac dec 200 1e5 1e8
let h = v(outp) - v(outn)
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac gain_1m_db find hdb at=1e6
let h3 = gain_1m_db - 3.0103
meas ac fc when hdb=h3 fall=1
meas ac phase_fc_deg find hph at=fc
let fc_mhz = fc/1e6
print fc_mhz gain_1m_db phase_fc_deg
.endc
.end
