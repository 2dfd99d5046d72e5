resistor noise written by ngspice for the noise reader tests
* 1 kohm at 27 C gives a flat 4.07 nV/sqrt(Hz), read here as the current density
vin in 0 dc 0 ac 1
rsrc in n 1e9
rnoise n 0 1k
* 100 ohm across 100 fF integrates to kT/C over the whole band, 203.5 uV at 27 C
vhold hin 0 dc 0 ac 1
rhsrc hin h 1e15
rhold h 0 100
chold h 0 100f
.options temp=27 tnom=27
.control
set num_threads=1
noise v(n) vin lin 501 1e6 500e9
setplot noise1
write noise_window.raw onoise_spectrum
set filetype=ascii
noise v(n) vin lin 101 1e6 500e9
write noise_gap.raw noise3.onoise_spectrum
set filetype=binary
noise v(h) vhold dec 50 10meg 5t
setplot noise5
write noise_hold.raw onoise_spectrum
echo c_node_ff = 280
echo window_trka_v = 0.3
echo window_trkb_v = -0.3
echo gap_trkb_v = 0.3
echo hold_trka_v = -0.3
echo hold_trkb_v = -0.3
echo hold_gate_v = 0.01
echo window_gate_v = 0.02
.endc
.end
