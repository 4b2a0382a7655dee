kakvec_bias output currents into their loads and start-up on a supply ramp

.include ../ip/kakvec_bias.spice

* STEADY SUPPLY
vdd vdda 0 {vdd}
ibias 0 ibias 5u
xbias vdda 0 ibias ota_l ota_r core_n core_p cmfb kakvec_bias

* LOADS
* Each OTA has a pfet diode at ib, the core an nfet diode at ibn and a pfet
* diode at ibp, the CMFB an nfet diode at ib.
vol ota_l lol 0
xlol lol lol vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
vor ota_r lor 0
xlor lor lor vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
vcn core_n lcn 0
xlcn lcn lcn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcp lcp core_p 0
xlcp lcp lcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm cmfb lcm 0
xlcm lcm lcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMPED SUPPLY COPY
* 0 to vdd in 10 us with the bench current already flowing.
vramp vr 0 pwl(0 0 10u {vdd})
iramp 0 ibr 5u
xramp vr 0 ibr rol ror rcn rcp rcm kakvec_bias
vrol rol rlol 0
xrlol rlol rlol vr vr sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrlor ror ror vr vr sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrlcn rcn rcn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlcp rcp rcp vr vr sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlcm rcm rcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let ota_l_ua = -i(vol) * 1e6
let ota_r_ua = -i(vor) * 1e6
let core_n_ua = i(vcn) * 1e6
let core_p_ua = i(vcp) * 1e6
let cmfb_ua = i(vcm) * 1e6
* Own current excludes what flows out to the loads.
let own_ua = (-i(vdd) - ota_l_ua * 1e-6 - ota_r_ua * 1e-6 - core_p_ua * 1e-6 - core_n_ua * 1e-6 - cmfb_ua * 1e-6) * 1e6
print ota_l_ua ota_r_ua core_n_ua core_p_ua cmfb_ua own_ua
let near = 0.99 * ota_l_ua
set near = "$&near"

tran 20n 40u
let iol = -i(vrol) * 1e6
meas tran startup_ota_l_ua find iol at=40u
meas tran t99 when iol=$near cross=last
let startup_settle_us = t99 * 1e6
print startup_settle_us
let startup_points = length(time)
print startup_points
.endc

.end
