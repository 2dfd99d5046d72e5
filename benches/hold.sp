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
let out = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let trka = v(xdut.trka_p) - v(xdut.trka_n)
let trkb = v(xdut.trkb_p) - v(xdut.trkb_n)
let gate = v(xdut.xintegrator.gate)
let vth = v(vcc) - v(vthg)
write hold.raw time out vin trka trkb gate vcc vth
.endc
.end
