Holdwin input-referred noise, an estimate from .noise in the window, gap and hold states
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.param noise_states=0 b_state=0 x_window={vdd-0.3} x_gap={vdd-0.2} x_hold={vdd-0.3} clock_p={vdd-0.25} clock_n={vdd-0.75}

* the transient channel and the .noise states are simulated apart, so that each operating point
* holds only the circuit it needs
.if (noise_states == 0)
.include benches/stimulus.inc

* input alternating +-150 mV from period to period, for the held gain at the output and at x
vsigp sigp 0 pwl(0 0 10p 0.15 200p 0.15 220p -0.15 450p -0.15 470p 0.15 700p 0.15) r=200p
vsign sign 0 pwl(0 0 10p -0.15 200p -0.15 220p 0.15 450p 0.15 470p -0.15 700p -0.15) r=200p

.else
vcc vcc 0 {vdd}
.include cells/holdwin.spice

* window and gap states: delay_a on, delay_b off (window) or on (gap), from held delay inputs
iiref_w vcc iref_w 100u
riref_w vcc iref_w 10meg
iitune_w vcc itune_w {itrim}
ritune_w vcc itune_w 10meg
xbias_w iref_w itune_w vbn_w vtune_w vcmi_w vquad_w vcc 0 bias
vaon_w ain_p_w 0 {vdd}
vaoff_w ain_n_w 0 {vdd-0.4}
bbp_w bin_p_w 0 v = {b_state} ? {vdd} : {vdd-0.4}
bbn_w bin_n_w 0 v = {b_state} ? {vdd-0.4} : {vdd}
xdelay_a_w ain_p_w ain_n_w trka_p_w trka_n_w vtune_w vquad_w vcc 0 delay
xdelay_b_w bin_p_w bin_n_w trkb_p_w trkb_n_w vbn_w vquad_w vcc 0 delay
vsig_w sigp_w 0 dc 0 ac 1
esig_w sign_w 0 sigp_w 0 -1
rinp_w sigp_w sigp1_w 50
rinn_w sign_w sign1_w 50
cinp_w sigp1_w inp_w 1n
cinn_w sign1_w inn_w 1n

* the core with its reset held off by a clock buffer whose clock is parked high
vckp_w ckp_w 0 {clock_p}
vckn_w ckn_w 0 {clock_n}
rckp_w ckp_w clkp_w 50
rckn_w ckn_w clkn_w 50
xclkbuf_w clkp_w clkn_w clk_p_w clk_n_w rst_p_w rst_n_w vbn_w vcc 0 clkbuf
xcore_w inp_w inn_w trka_p_w trka_n_w trkb_p_w trkb_n_w rst_p_w rst_n_w x_p_w x_n_w gate_w outp_w outn_w
+ vcmi_w vbn_w vcc 0 core
xloadp_w outp_w 0 cap_cmim w=8.1u l=8.1u m=1
xloadn_w outn_w 0 cap_cmim w=8.1u l=8.1u m=1

* x held at its level in the transient, the current into x read as a voltage across 1 ohm
vmp_w x_p_w xs_p_w 0
vmn_w x_n_w xs_n_w 0
vxp_w xs_p_w 0 {b_state ? x_gap : x_window}
vxn_w xs_n_w 0 {b_state ? x_gap : x_window}
hout_w nout_w 0 poly(2) vmp_w vmn_w 0 1 -1

* hold state: the whole channel with the clock parked high, so the quads and the reset are off
iiref_h vcc iref_h 100u
riref_h vcc iref_h 10meg
iitune_h vcc itune_h {itrim}
ritune_h vcc itune_h 10meg
vckp_h ckp_h 0 {clock_p}
vckn_h ckn_h 0 {clock_n}
rckp_h ckp_h clkp_h 50
rckn_h ckn_h clkn_h 50
vsig_h sigp_h 0 dc 0 ac 1
esig_h sign_h 0 sigp_h 0 -1
rinp_h sigp_h sigp1_h 50
rinn_h sign_h sign1_h 50
cinp_h sigp1_h inp_h 1n
cinn_h sign1_h inn_h 1n
xhold inp_h inn_h clkp_h clkn_h itune_h iref_h outp_h outn_h vcc 0 holdwin
xloadp_h outp_h 0 cap_cmim w=8.1u l=8.1u m=1
xloadn_h outn_h 0 cap_cmim w=8.1u l=8.1u m=1

* with the quads and the reset off, x would settle on its clamps at dc, so it is held at its
* level in the hold through 1 H, which is open over the whole sweep and adds no noise
vfeed_p feed_p 0 {x_hold}
vfeed_n feed_n 0 {x_hold}
lfeed_p feed_p xhold.x_p 1
lfeed_n feed_n xhold.x_n 1
iprobe_p 0 xhold.x_p dc 0 ac 1
iprobe_n 0 xhold.x_n dc 0 ac 1 180
.endif

.control
set num_threads=1
set filetype=binary
* KLU gives wrong .noise results
option sparse

* trimmed window, gain and levels from a short run of the channel
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 2.2n
source benches/probes.ngs
let xd = v(xdut.x_p) - v(xdut.x_n)
write noise_tran.raw time out vin trka trkb gate vcc vth xcm xd

* levels of the states from period 6 and from the clock pins over one period
meas tran state_b_off when trkb=0 fall=6
meas tran state_a_off when trka=0 fall=6
let state_centre = (state_b_off + state_a_off) / 2
let state_held = state_a_off + 50p
meas tran state_x_gap find xcm at=$&state_b_off
meas tran state_x_window find xcm at=$&state_centre
meas tran state_x_hold find xcm at=$&state_held
meas tran state_clock_p avg v(clkp) from=1.5n to=1.75n
meas tran state_clock_n avg v(clkn) from=1.5n to=1.75n
alterparam x_gap = $&state_x_gap
alterparam x_window = $&state_x_window
alterparam x_hold = $&state_x_hold
let clock_high = state_clock_p + 0.25
let clock_low = state_clock_n - 0.25
alterparam clock_p = $&clock_high
alterparam clock_n = $&clock_low
alterparam noise_states = 1
reset

* states as simulated: quad drives and the reset gate against vcc
op
let window_trka_v = v(trka_p_w) - v(trka_n_w)
let window_trkb_v = v(trkb_p_w) - v(trkb_n_w)
let hold_trka_v = v(xhold.trka_p) - v(xhold.trka_n)
let hold_trkb_v = v(xhold.trkb_p) - v(xhold.trkb_n)
let hold_gate_v = v(vcc) - v(xhold.gate)
let window_gate_v = v(vcc) - v(gate_w)
print window_trka_v window_trkb_v hold_trka_v hold_trkb_v hold_gate_v window_gate_v

* node capacitance in the hold state, from the differential admittance at 10 GHz
ac lin 1 10g 10g
let hold_admittance = 2 / (v(xhold.x_p) - v(xhold.x_n))
let c_node_ff = imag(hold_admittance) / (2 * pi * 10e9) * 1e15
print c_node_ff

* the output spectrum flattens above about 1 THz and would grow with the sweep, so every sweep
* stops at 500 GHz
noise v(outp_h, outn_h) vsig_h dec 20 10meg 500g
setplot previous
write noise_hold.raw frequency onoise_spectrum

noise v(nout_w) vsig_w dec 20 10meg 500g
setplot previous
write noise_window.raw frequency onoise_spectrum

alterparam b_state = 1
reset
op
let gap_trkb_v = v(trkb_p_w) - v(trkb_n_w)
print gap_trkb_v
noise v(nout_w) vsig_w dec 20 10meg 500g
setplot previous
write noise_gap.raw frequency onoise_spectrum
.endc
.end
