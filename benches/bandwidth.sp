Holdwin large-signal bandwidth, full-scale sines at M/16 of 4 GS/s
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u fin=750meg
.include benches/stimulus.inc

* full-scale input, 300 mVpp differential at the pins
vsigp sigp 0 sin(0 0.15 {fin})
vsign sign 0 sin(0 -0.15 {fin})

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs

* three settling periods and eight held samples at each frequency, every 0.5 GHz up to 6.25 GHz
* and sparser above, up to 18.75 GHz, since at typ and the fast corners the band reaches past 14.75 GHz
foreach m 3 5 7 9 11 13 19 21 23 25 27 29 35 37 41 45 51 59 61 67 71 75
  let fin_now = $m * 250e6
  alterparam fin = $&fin_now
  reset
  tran 1p 3.35n
  source benches/probes.ngs
  write bw_{$m}.raw time out vin trka trkb gate vcc vth xcm
end

* 3.75, 4.25, 7.75 and 8.25 GHz alias to fs/16, so they get sixteen held samples, a whole cycle of
* the alias; the post line names them as 15:16, 17:16, 31:16 and 33:16, and the last two keep a
* peak near 2 fs from passing unseen by the 9 GHz row
foreach m 15 17 31 33
  let fin_now = $m * 250e6
  alterparam fin = $&fin_now
  reset
  tran 1p 5.35n
  source benches/probes.ngs
  write bw_{$m}.raw time out vin trka trkb gate vcc vth xcm
end
.endc
.end
