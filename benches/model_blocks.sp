Holdwin model parameters, a staircase of input levels from period to period
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/stimulus.inc

* one level a period, its steps inside the reset phase; three settling periods, then levels in an
* order where a level and the one before it are not tied, so that gain, cubic term and residue separate
vsigp sigp 0 pwl(0p 0 10p 0.15 200p 0.15 220p -0.15 450p -0.15 470p 0.15 700p 0.15 720p 0 950p 0
+ 970p 0.15 1200p 0.15 1220p 0.1 1450p 0.1 1470p -0.05 1700p -0.05 1720p -0.15 1950p -0.15 1970p 0.05
+ 2200p 0.05 2220p 0.125 2450p 0.125 2470p -0.1 2700p -0.1 2720p -0.125 2950p -0.125 2970p 0.075
+ 3200p 0.075 3220p 0.025 3450p 0.025 3470p -0.025 3700p -0.025 3720p 0.15 3950p 0.15 3970p -0.075)
vsign sign 0 pwl(0p 0 10p -0.15 200p -0.15 220p 0.15 450p 0.15 470p -0.15 700p -0.15 720p 0 950p 0
+ 970p -0.15 1200p -0.15 1220p -0.1 1450p -0.1 1470p 0.05 1700p 0.05 1720p 0.15 1950p 0.15 1970p -0.05
+ 2200p -0.05 2220p -0.125 2450p -0.125 2470p 0.1 2700p 0.1 2720p 0.125 2950p 0.125 2970p -0.075
+ 3200p -0.075 3220p -0.025 3450p -0.025 3470p 0.025 3700p 0.025 3720p -0.15 3950p -0.15 3970p 0.075)

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs

* the window shape is the slope of the integration nodes, so the step is kept at 0.5 ps
tran 0.5p 4.3n 0 0.5p
source benches/probes.ngs
let xd = v(xdut.x_p) - v(xdut.x_n)
write blocks.raw time out vin trka trkb gate vcc vth xd
.endc
.end
