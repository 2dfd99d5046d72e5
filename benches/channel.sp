Holdwin channel at full scale, 0.375 GHz (3/32 of 4 GS/s)
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc

* full-scale input, 300 mVpp differential at the pins
vsigp sigp 0 sin(0 0.15 375meg)
vsign sign 0 sin(0 -0.15 375meg)

.control
set num_threads=1
set filetype=binary

* parked with no clock (coupling capacitors open at dc)
op
write noclock.raw all

* stress at the longest window
set trim_l1 = 24e-6
set trim_l2 = 19e-6
set trim_l3 = 15e-6
set trim_target = 30e-12
source benches/trim.ngs
tran 1p 1.2n
write long_window.raw all

* main run at T_i = 20 ps
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 9.7n
source benches/probes.ngs
write channel.raw all
.endc
.end
