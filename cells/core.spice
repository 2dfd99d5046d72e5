* core: gm, switch and integrator, drawn and extracted as one cell
* x_p and x_n are brought out for test access to the integration nodes
.subckt core inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n outp outn vcmi vbn vcc gnd
xgm inp inn ia_p ia_n ib_p ib_n vcmi gnd gm
xswitch ia_p ia_n ib_p ib_n trka_p trka_n trkb_p trkb_n x_p x_n vcc gnd switch
xintegrator x_p x_n rst_p rst_n outp outn vbn vcc gnd integrator
.ends core
