Holdwin window tuning range, T_i against itune and against the supply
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

* the range between, for T_i against itune
foreach itune 20 26 34 42
  let itune_now = $itune * 1e-6
  alterparam itrim = $&itune_now
  reset
  tran 1p 1.35n
  source benches/probes.ngs
  write window_{$itune}ua.raw time trka trkb
end

* both ends of the supply at 26 uA, near T_i = 20 ps
alterparam itrim = 26e-6
foreach supply 2.375 2.625
  alterparam vdd = $supply
  reset
  tran 1p 1.35n
  source benches/probes.ngs
  write window_{$supply}v.raw time trka trkb
end
.endc
.end
