Holdwin SFDR, full-scale 1.9375 GHz (31/64 of 4 GS/s), 64 coherent held samples
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc

* full-scale input, 300 mVpp differential at the pins
vsigp sigp 0 sin(0 0.15 1.9375g)
vsign sign 0 sin(0 -0.15 1.9375g)

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 17.6n
source benches/probes.ngs
write sfdr.raw time out vin trka trkb gate vcc vth xcm
.endc
.end
