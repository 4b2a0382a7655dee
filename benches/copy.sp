* M1 to M2 current copy at gain 40, code 16, clocks held, schematic core

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
vck ck 0 0
vckin ckin 0 0

.control
set num_threads=1
op
let copy_l_pct = (@m.xamp.xcore.xm2l.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xamp.xcore.xm1l.msky130_fd_pr__pfet_01v8_lvt[id] - 1)*100
let copy_r_pct = (@m.xamp.xcore.xm2r.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xamp.xcore.xm1r.msky130_fd_pr__pfet_01v8_lvt[id] - 1)*100
print copy_l_pct copy_r_pct
.endc
.end
