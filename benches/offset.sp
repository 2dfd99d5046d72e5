Holdwin input offset, zero input and then a +150 mV step for the gain
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc

* step during the reset phase of period 6
vsigp sigp 0 pwl(0 0 1.5n 0 1.52n 0.15)
vsign sign 0 pwl(0 0 1.5n 0 1.52n -0.15)

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 2.8n
source benches/probes.ngs
write offset.raw time out vin trka trkb gate vcc vth
.endc
.end
