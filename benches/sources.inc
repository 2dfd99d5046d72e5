* supply and references
vcc vcc 0 {vdd}
iiref vcc iref 100u
* the system's reference sources, with 10 Mohm of output resistance; ideal ones leave the reference diodes without a start for the operating point
riref vcc iref 10meg
ritune vcc itune 10meg
bitune vcc itune i = {stair} ? (time < 610p ? {istep1} : (time < 1110p ? {istep2} : {istep3})) : {itrim}

* clock, 500 mVpp differential from 50 ohm per side, 20 ps 20-80 % edges, ac-coupled
* each period starts at the rising crossing, and the source starts at its mean so the coupling capacitors start charged right
vckp ckp 0 pwl(0 0 16.65p 0.25 108.35p 0.25 141.65p -0.25 233.35p -0.25 250p 0) r=0
vckn ckn 0 pwl(0 0 16.65p -0.25 108.35p -0.25 141.65p 0.25 233.35p 0.25 250p 0) r=0
rckp ckp ckp1 50
rckn ckn ckn1 50
cckp ckp1 clkp 10p
cckn ckn1 clkn 10p

* input from 50 ohm per side, ac-coupled
rinp sigp sigp1 50
rinn sign sign1 50
cinp sigp1 inp 1n
cinn sign1 inn 1n

* quantizer load
xloadp outp 0 cap_cmim w=8.1u l=8.1u m=1
xloadn outn 0 cap_cmim w=8.1u l=8.1u m=1

* reset threshold replica, |vgs| of a reset device at 1 uA/um
xvth vcc vthg vthg vcc sg13_lv_pmos w=80u l=0.13u ng=16 m=1
ivth vthg 0 80u
