* core: gm, switch and integrator, drawn and extracted as one cell
* x_p, x_n and the reset gate are brought out for test access
.subckt core inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn vcmi vbn vcc gnd
xgm inp inn ia_p ia_n ib_p ib_n vcmi gnd gm
xswitch ia_p ia_n ib_p ib_n trka_p trka_n trkb_p trkb_n x_p x_n vcc gnd switch
xintegrator x_p x_n rst_p rst_n outp outn vbn vcc gnd gate integrator
.ends core
