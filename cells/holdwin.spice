* holdwin: one STI integrate-and-hold channel
.subckt holdwin inp inn clkp clkn itune iref outp outn vcc gnd
xbias iref itune vbn vtune vcmi vquad vcc gnd bias
xclkbuf clkp clkn clk_p clk_n rst_p rst_n vbn vcc gnd clkbuf

* the quads turn off on the rising clock, so both delays take it inverted
xdelay_b clk_n clk_p trkb_p trkb_n vbn vquad vcc gnd delay
xdelay_a clk_n clk_p trka_p trka_n vtune vquad vcc gnd delay

* gm, switch and integrator, drawn as one cell
xcore inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc gnd core

* estimated wire loads between the blocks outside the drawn core
xw_clkp clk_p gnd cparasitic C=15f
xw_clkn clk_n gnd cparasitic C=15f
xw_rstp rst_p gnd cparasitic C=10f
xw_rstn rst_n gnd cparasitic C=10f
xw_trkap trka_p gnd cparasitic C=8f
xw_trkan trka_n gnd cparasitic C=8f
xw_trkbp trkb_p gnd cparasitic C=8f
xw_trkbn trkb_n gnd cparasitic C=8f
.ends holdwin
