Holdwin core alone, held-value gain with the window and reset driven from the bench

* supply, and the bias levels of the corner from 100 ohm
vcc vcc 0 {vdd}
vvcmi vcmi_source 0 {vcmi_level}
rvcmi vcmi_source vcmi 100
vvbn vbn_source 0 {vbn_level}
rvbn vbn_source vbn 100

* quad drives, 300 mV a side under vcc from 50 ohm, 12 ps ramps; quad B turns off at 68.7 ps and
* quad A at 88.6 ps of each 250 ps period, and they turn on at 216 and 230.1 ps, as the delays
* drive them at typ with T_i = 20 ps
.param trk_on = {vdd - 0.18} trk_off = {vdd - 0.48}
vtrkap trkap 0 pwl(0 {trk_on} 82.6p {trk_on} 94.6p {trk_off} 224.1p {trk_off} 236.1p {trk_on} 250p {trk_on}) r=0
vtrkan trkan 0 pwl(0 {trk_off} 82.6p {trk_off} 94.6p {trk_on} 224.1p {trk_on} 236.1p {trk_off} 250p {trk_off}) r=0
vtrkbp trkbp 0 pwl(0 {trk_on} 62.7p {trk_on} 74.7p {trk_off} 210p {trk_off} 222p {trk_on} 250p {trk_on}) r=0
vtrkbn trkbn 0 pwl(0 {trk_off} 62.7p {trk_off} 74.7p {trk_on} 210p {trk_on} 222p {trk_off} 250p {trk_off}) r=0
rtrkap trkap trka_p 50
rtrkan trkan trka_n 50
rtrkbp trkbp trkb_p 50
rtrkbn trkbn trkb_n 50

* reset drive at the follower levels of the clock buffer from 50 ohm, 20 ps ramps; the reset is on
* while rst_n is high, from 169 ps to 29.6 ps of the next period
.param rst_high = {vdd - 0.86} rst_low = {vdd - 1.27}
vrstp rstp 0 pwl(0 {rst_low} 19.6p {rst_low} 39.6p {rst_high} 159p {rst_high} 179p {rst_low} 250p {rst_low}) r=0
vrstn rstn 0 pwl(0 {rst_high} 19.6p {rst_high} 39.6p {rst_low} 159p {rst_low} 179p {rst_high} 250p {rst_high}) r=0
rrstp rstp rst_p 50
rrstn rstn rst_n 50

* input alternating +-150 mV differential from period to period, from 50 ohm per side, ac-coupled
* the edges fall inside the reset, and the sources start at their mean
vsigp sigp 0 pwl(0 0 10p 0.15 190p 0.15 210p -0.15 440p -0.15 460p 0.15 510p 0.15) r=10p
vsign sign 0 pwl(0 0 10p -0.15 190p -0.15 210p 0.15 440p 0.15 460p -0.15 510p -0.15) r=10p
rinp sigp sigp1 50
rinn sign sign1 50
cinp sigp1 inp 1n
cinn sign1 inn 1n

* quantizer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u m=1
xloadn outn 0 cap_cmim w=8.1u l=8.1u m=1

xdut inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n outp outn vcmi vbn vcc 0 core

.control
set num_threads=1
set filetype=binary
tran 0.5p 3n
let out = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let trka = v(trka_p) - v(trka_n)
let trkb = v(trkb_p) - v(trkb_n)
write core.raw time out vin trka trkb
.endc
.end
