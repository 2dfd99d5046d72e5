Holdwin window tuning range, itune at both ends of its range
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc
vsigp sigp 0 0
vsign sign 0 0

.control
set num_threads=1
set filetype=binary
* shortest window at the top of the itune range
alterparam itrim = 50e-6
reset
tran 1p 1.35n
source benches/probes.ngs
write window_short.raw time out vin trka trkb gate vcc vth

* longest window at the bottom of the itune range
alterparam itrim = 15e-6
reset
tran 1p 1.35n
source benches/probes.ngs
write window_long.raw time out vin trka trkb gate vcc vth
.endc
.end
