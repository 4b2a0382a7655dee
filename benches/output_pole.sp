* Output pole at gain 40, code 16: differential output impedance with the clocks held

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}

* INPUT AT COMMON MODE
vsp sp 0 {vcm}
vsn sn 0 {vcm}

* CLOCKS HELD LOW, CROSSED STATE
vck ck 0 0
vckin ckin 0 0

* TEST CURRENT INTO THE OUTPUTS
iop 0 outp dc 0 ac 1
ion 0 outn dc 0 ac -1

.control
set num_threads=1
ac dec 50 1k 100meg
let zside = mag(v(outp) - v(outn))/2
let zlow = zside[0]
let rout_kohm = zlow/1e3
meas ac pole_hz when zside=zlow/sqrt(2) fall=1
let pole_mhz = pole_hz/1e6
let c_pf = 1/(2*pi*pole_hz*zlow)*1e12
print rout_kohm pole_mhz c_pf
.endc
.end
