Holdwin hold time and droop, input alternating +-150 mV from period to period
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc

* square input at half the sample rate, its edges inside the reset phase
vsigp sigp 0 pwl(0 0 10p 0.15 200p 0.15 220p -0.15 450p -0.15 470p 0.15 700p 0.15) r=200p
vsign sign 0 pwl(0 0 10p -0.15 200p -0.15 220p 0.15 450p 0.15 470p -0.15 700p -0.15) r=200p

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 4.2n
source benches/probes.ngs
write hold.raw time out vin trka trkb gate vcc vth
.endc
.end
