Holdwin supply power of each block, the channel at full scale with every block on its own supply branch
.param stair=0 istep1=34u istep2=26u istep3=20u itrim=26u
.include benches/sources.inc

* the channel of cells/holdwin.spice, its instances and wire loads unchanged, with the supply of
* each block brought out so that a zero-volt source can read its current
.subckt holdwin_blocks inp inn clkp clkn itune iref outp outn vcc_bias vcc_clkbuf vcc_delay_b vcc_delay_a
+ vcc_core gnd
xbias iref itune vbn vtune vcmi vquad vcc_bias gnd bias
xclkbuf clkp clkn clk_p clk_n rst_p rst_n vbn vcc_clkbuf gnd clkbuf
xdelay_b clk_n clk_p trkb_p trkb_n vbn vquad vcc_delay_b gnd delay
xdelay_a clk_n clk_p trka_p trka_n vtune vquad vcc_delay_a gnd delay
xcore inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc_core gnd core
xw_clkp clk_p gnd cparasitic C=15f
xw_clkn clk_n gnd cparasitic C=15f
xw_rstp rst_p gnd cparasitic C=10f
xw_rstn rst_n gnd cparasitic C=10f
xw_trkap trka_p gnd cparasitic C=8f
xw_trkan trka_n gnd cparasitic C=8f
xw_trkbp trkb_p gnd cparasitic C=8f
xw_trkbn trkb_n gnd cparasitic C=8f
.ends holdwin_blocks

vsupply_bias vcc vcc_bias 0
vsupply_clkbuf vcc vcc_clkbuf 0
vsupply_delay_b vcc vcc_delay_b 0
vsupply_delay_a vcc vcc_delay_a 0
vsupply_core vcc vcc_core 0
xdut inp inn clkp clkn itune iref outp outn vcc_bias vcc_clkbuf vcc_delay_b vcc_delay_a vcc_core 0
+ holdwin_blocks

* full-scale input at 0.375 GHz, as in the channel bench
vsigp sigp 0 sin(0 0.15 375meg)
vsign sign 0 sin(0 -0.15 375meg)

.control
set num_threads=1
set filetype=binary
set trim_l1 = 34e-6
set trim_l2 = 26e-6
set trim_l3 = 20e-6
set trim_target = 20e-12
source benches/trim.ngs
tran 1p 2.2n
source benches/probes.ngs
let i_bias = i(vsupply_bias)
let i_clkbuf = i(vsupply_clkbuf)
let i_delay_b = i(vsupply_delay_b)
let i_delay_a = i(vsupply_delay_a)
let i_core = i(vsupply_core)
write power.raw time out vin trka trkb gate vcc vth isupply i_bias i_clkbuf i_delay_b i_delay_a i_core
.endc
.end
