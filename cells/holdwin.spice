* holdwin: one STI integrate-and-hold channel
.subckt holdwin inp inn clkp clkn itune iref outp outn vcc gnd
xbias iref itune vbn vtune vcmi vquad vcc gnd bias
xclkbuf clkp clkn clk_p clk_n rst_p rst_n vbn vcc gnd clkbuf

* the quads turn off on the rising clock, so both delays take it inverted
xdelay_b clk_n clk_p trkb_p trkb_n vbn vquad vcc gnd delay
xdelay_a clk_n clk_p trka_p trka_n vtune vquad vcc gnd delay

xgm inp inn ia_p ia_n ib_p ib_n vcmi gnd gm
xswitch ia_p ia_n ib_p ib_n trka_p trka_n trkb_p trkb_n x_p x_n vcc gnd switch
xintegrator x_p x_n rst_p rst_n outp outn vbn vcc gnd integrator

* estimated wire loads between the blocks
xw_clkp clk_p gnd cparasitic C=15f
xw_clkn clk_n gnd cparasitic C=15f
xw_rstp rst_p gnd cparasitic C=10f
xw_rstn rst_n gnd cparasitic C=10f
xw_trkap trka_p gnd cparasitic C=8f
xw_trkan trka_n gnd cparasitic C=8f
xw_trkbp trkb_p gnd cparasitic C=8f
xw_trkbn trkb_n gnd cparasitic C=8f
xw_xp x_p gnd cparasitic C=6f
xw_xn x_n gnd cparasitic C=6f
.ends holdwin
