event and stress probe written by ngspice for the reader tests
.include header.spice
.include cells.spice

* supply, 250 ohm load draws 10 mA
vsup vcc 0 2.5
rload vcc 0 250

* quad drives, period 250 ps: B off 25, A off 45, B on 205, A on 215 ps
vtap tap 0 pulse(0.2 -0.2 40p 10p 10p 160p 250p)
vtan tan 0 0
vtbp tbp 0 pulse(0.2 -0.2 20p 10p 10p 170p 250p)
vtbn tbn 0 0

* reset gate against vcc - 0.45 V: released at 20 ps, on at 190 ps
vgate gp 0 pulse(1.6 2.5 15p 10p 10p 160p 250p)

* input and held output sines at 1 GHz, the output 60 ps behind the window centre
vinp inp 0 sin(0 0.1 1e9)
vinn inn 0 0
voutp outp 0 sin(0.02 0.08 1e9 0 0 -21.6)
voutn outn 0 0

* stress probes
vstp tp 0 pulse(0.4 1.45 300p 20p 20p 100p 1n)
vstn tn 0 pulse(0 1.25 500p 20p 20p 100p 1n)
xdut vcc tp tn holdwin

.control
set num_threads=1
tran 5p 1.1n 0 5p
let out = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let trka = v(tap) - v(tan)
let trkb = v(tbp) - v(tbn)
let gate = v(gp)
let vth = 0*time + 0.45
let isupply = -i(vsup)
write channel.raw out vin trka trkb gate vcc vth isupply tp tn v(xdut.b9) v(xdut.e9) xdut.xsw.c1 xdut.xsw.b1 xdut.xsw.e1 xdut.xsw.b2 xdut.xint.c3 xdut.xint.b3 xdut.xint.e3 xdut.xint.c4 xdut.xint.b4 xdut.xint.d1 xdut.xint.g1 xdut.xint.d2
set filetype=ascii
write channel_ascii.raw out vin trka trkb gate vcc vth
echo gm_d = 1.1e-2
let c_node = 140e-15
print c_node
.endc
.end
