Holdwin held-value gain at 6 GHz, one and a half times the sample rate, in two input phases
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u lag=0
.include benches/stimulus.inc

* full-scale input, 300 mVpp differential at the pins; the second phase is the first delayed by a
* quarter cycle, since a source that starts at its peak leaves the coupling capacitors charged off centre
vsigp sigp 0 sin(0 0.15 6g {lag})
vsign sign 0 sin(0 -0.15 6g {lag})

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs

* each held sample of a tone at 1.5 fs has the sign of its period, so one phase gives one
* projection of the held phasor and the second, a quarter cycle later, gives the other
foreach phase 0 90
  let lag_now = $phase / 360 / 6e9
  alterparam lag = $&lag_now
  reset
  tran 1p 3.35n
  source benches/probes.ngs
  write tone_{$phase}.raw time out vin trka trkb gate vcc vth
end
.endc
.end
