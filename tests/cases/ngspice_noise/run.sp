resistor noise written by ngspice for the noise reader tests
* 1 kohm at 27 C gives a flat 4.07 nV/sqrt(Hz), read here as the current density
vin in 0 dc 0 ac 1
rsrc in n 1e9
rnoise n 0 1k
.options temp=27 tnom=27
.control
set num_threads=1
noise v(n) vin lin 501 1e6 500e9
setplot noise1
write noise_window.raw onoise_spectrum
set filetype=ascii
noise v(n) vin lin 101 1e6 500e9
write noise_gap.raw noise3.onoise_spectrum
echo gm_d = 1.0e-2
echo ti_ps = 20
echo gap_ps = 5.0
echo c_node_ff = 280
echo temp_c = 27
echo gain = 0.8
.endc
.end
