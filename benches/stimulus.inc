.include benches/sources.inc

.include cells/holdwin.spice
xdut inp inn clkp clkn itune iref outp outn vcc 0 holdwin
