Holdwin core alone, held-value gain with the window and reset driven from the bench

* supply, and the bias levels of the corner from 100 ohm
vcc vcc 0 {vdd}
vvcmi vcmi_source 0 {vcmi_level}
rvcmi vcmi_source vcmi 100
vvbn vbn_source 0 {vbn_level}
rvbn vbn_source vbn 100

* quad drives from 50 ohm, 306 mV a side under vcc, 13 ps (20 to 80 %) edges; quad B turns off at
* 68.1 ps and quad A at 88.1 ps of each 250 ps period, and they turn back on at 223 and 237.3 ps,
* as the delays drive them in the channel at typ with T_i = 20 ps
.param trk_on = {vdd - 0.246} trk_off = {vdd - 0.552}
vtrkap trkap 0 pwl(0p {trk_on} 77.27p {trk_on} 98.93p {trk_off} 226.47p {trk_off} 248.13p {trk_on} 250p {trk_on}) r=0
vtrkan trkan 0 pwl(0p {trk_off} 77.27p {trk_off} 98.93p {trk_on} 226.47p {trk_on} 248.13p {trk_off} 250p {trk_off}) r=0
vtrkbp trkbp 0 pwl(0p {trk_on} 57.27p {trk_on} 78.93p {trk_off} 212.17p {trk_off} 233.83p {trk_on} 250p {trk_on}) r=0
vtrkbn trkbn 0 pwl(0p {trk_off} 57.27p {trk_off} 78.93p {trk_on} 212.17p {trk_on} 233.83p {trk_off} 250p {trk_off}) r=0
rtrkap trkap trka_p 50
rtrkan trkan trka_n 50
rtrkbp trkbp trkb_p 50
rtrkbn trkbn trkb_n 50

* reset drive at the clock buffer's follower levels from 50 ohm; the reset is on while rst_n is
* above rst_p, from 185.2 ps to 24.2 ps of the next period at typ, and the corner parameters give
* the levels (below vcc), the 20 to 80 % edges and the shift of each edge against the quad drives
* as the clock buffer gives them in the channel
.param rstp_high = {vdd - rstp_high_drop} rstp_low = {vdd - rstp_low_drop}
.param rstn_high = {vdd - rstn_high_drop} rstn_low = {vdd - rstn_low_drop}
.param rst_swing = {rstp_high - rstp_low + rstn_high - rstn_low}
.param release_ramp = {rst_rise_ps * 1p / 0.6} on_ramp = {rst_fall_ps * 1p / 0.6}
.param release_start = {44.2p - (rstn_high - rstp_low) / rst_swing * release_ramp}
.param release_end = {release_start + release_ramp}
.param on_start = {205.2p + (rst_on_shift - rst_release_shift) * 1p - (rstp_high - rstn_low) / rst_swing * on_ramp}
.param on_end = {on_start + on_ramp}
.param rst_delay = {230p + rst_release_shift * 1p}
vrstp rstp 0 pwl(0p {rstp_low} {release_start} {rstp_low} {release_end} {rstp_high} {on_start} {rstp_high} {on_end} {rstp_low} 250p {rstp_low}) r=0 td={rst_delay}
vrstn rstn 0 pwl(0p {rstn_high} {release_start} {rstn_high} {release_end} {rstn_low} {on_start} {rstn_low} {on_end} {rstn_high} 250p {rstn_high}) r=0 td={rst_delay}
rrstp rstp rst_p 50
rrstn rstn rst_n 50

* input alternating +-150 mV differential from period to period, from 50 ohm per side, ac-coupled
* the edges fall inside the reset, and the sources start at their mean
vsigp sigp 0 pwl(0 0 10p 0.15 195p 0.15 215p -0.15 445p -0.15 465p 0.15 510p 0.15) r=10p
vsign sign 0 pwl(0 0 10p -0.15 195p -0.15 215p 0.15 445p 0.15 465p -0.15 510p -0.15) r=10p
rinp sigp sigp1 50
rinn sign sign1 50
cinp sigp1 inp 1n
cinn sign1 inn 1n

* quantizer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u m=1
xloadn outn 0 cap_cmim w=8.1u l=8.1u m=1

xdut inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc 0 core

.control
set num_threads=1
set filetype=binary
tran 0.5p 3n
let out = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let trka = v(trka_p) - v(trka_n)
let trkb = v(trkb_p) - v(trkb_n)
write held_gain.raw time out vin trka trkb
.endc
.end
