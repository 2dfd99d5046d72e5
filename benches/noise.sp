Holdwin input-referred noise estimate from .noise, quads held in the window and gap states
.param vin_on={vdd} vin_off={vdd-0.4} b_state=0

* window and gap states: delay_a always on, delay_b off (window) or on (gap)
vcc vcc 0 {vdd}
iiref vcc iref 100u
iitune vcc itune 26u
riref vcc iref 10meg
ritune vcc itune 10meg
xbias iref itune vbn vtune vcmi vquad vcc 0 bias
vaon ain_p 0 {vin_on}
vaoff ain_n 0 {vin_off}
bbp bin_p 0 v = {b_state} ? {vin_on} : {vin_off}
bbn bin_n 0 v = {b_state} ? {vin_off} : {vin_on}
xdelay_a ain_p ain_n trka_p trka_n vtune vquad vcc 0 delay
xdelay_b bin_p bin_n trkb_p trkb_n vbn vquad vcc 0 delay

* 50 ohm differential source, ac-coupled as in the other benches
vsig sigp 0 dc 0 ac 1
esig sign 0 sigp 0 -1
rinp sigp sigp1 50
rinn sign sign1 50
cinp sigp1 inp 1n
cinn sign1 inn 1n
xgm inp inn ia_p ia_n ib_p ib_n vcmi 0 gm
xswitch ia_p ia_n ib_p ib_n trka_p trka_n trkb_p trkb_n x_p x_n vcc 0 switch

* integrator nodes held at their mid-window level, the current read as a voltage across 1 ohm
vmp x_p xs_p 0
vmn x_n xs_n 0
vxp xs_p 0 {vdd-0.45}
vxn xs_n 0 {vdd-0.45}
hout nout 0 poly(2) vmp vmn 0 1 -1

* hold state for the node capacitance: clock parked, quads off
xbias2 iref2 itune2 vbn2 vtune2 vcmi2 vquad2 vcc 0 bias
iiref2 vcc iref2 100u
iitune2 vcc itune2 26u
riref2 vcc iref2 10meg
ritune2 vcc itune2 10meg
xclkbuf2 0 0 clk_p2 clk_n2 rst_p2 rst_n2 vbn2 vcc 0 clkbuf
xdelay_a2 clk_n2 clk_p2 trka_p2 trka_n2 vtune2 vquad2 vcc 0 delay
xdelay_b2 clk_n2 clk_p2 trkb_p2 trkb_n2 vbn2 vquad2 vcc 0 delay
xgm2 inp2 inn2 ia_p2 ia_n2 ib_p2 ib_n2 vcmi2 0 gm
xswitch2 ia_p2 ia_n2 ib_p2 ib_n2 trka_p2 trka_n2 trkb_p2 trkb_n2 x_p2 x_n2 vcc 0 switch
xintegrator2 x_p2 x_n2 rst_p2 rst_n2 outp2 outn2 vbn2 vcc 0 integrator
xloadp outp2 0 cap_cmim w=8.1u l=8.1u m=1
xloadn outn2 0 cap_cmim w=8.1u l=8.1u m=1
iprobe 0 x_p2 dc 0 ac 1

.control
set num_threads=1
set filetype=binary

* transconductance in the window state at 100 MHz, node capacitance from the admittance at 10 GHz (points at 0.1, 1 and 10 GHz)
ac dec 1 100meg 10g
let current_out = v(nout)
let voltage_in = v(inp) - v(inn)
let admittance = 1 / v(x_p2)
let gm_d = abs(current_out[0] / voltage_in[0])
let c_node_ff = imag(admittance[2]) / (2 * pi * 10e9) * 1e15
print gm_d
print c_node_ff

* the trimmed window, and the upper bound of the gap that the channel bench holds
let ti_ps = 20
let gap_ps = 7
let gain = gm_d * ti_ps * 1e-12 / (c_node_ff * 1e-15)
print ti_ps
print gap_ps
print gain

noise v(nout) vsig dec 20 10meg 500g
setplot previous
write noise_window.raw frequency onoise_spectrum

alterparam b_state = 1
reset
noise v(nout) vsig dec 20 10meg 500g
setplot previous
write noise_gap.raw frequency onoise_spectrum
.endc
.end
