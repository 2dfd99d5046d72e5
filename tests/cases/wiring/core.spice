* core, a small extraction with hand-set wiring for the tests of the wiring script
* another subcircuit with the same net names, none of whose capacitors count
.subckt other x_p x_n gate
C0 x_p x_n 100f
C1 gate 0 50f
.ends other

.subckt core inp inn trka_p trka_n trkb_p trkb_n rst_p rst_n x_p x_n gate outp outn
+ vcmi vbn vcc gnd
* a device capacitor, which is not wiring
X1 x_p gnd cap_cmim l=4.1u w=4.1u
Cw0 x_p gnd 6f
Cw1 x_n gnd 5.5e-15
Cw2 x_p x_n 1.0f
Cw3 gate
+ gnd 12.5fF
Cw4 gate x_p 2f ; coupling to both integration nodes
Cw5 gate x_n 2.0E-15 $ written otherwise
Cw6 outp gnd 3f
Cw7 outn gnd 0.003p
Cw8 trka_p x_p 0.3f
Cw9 trka_p x_n 0.2f
Cw10 trka_n x_p 0.25f
Cw11 trka_n x_n 0.25f
Cw12 trkb_p x_p 0.1f
Cw13 trkb_n x_p 0.1f
Cw14 trkb_n x_n 0.5f
Cw15 trka_p gnd 4f
Cw16 trka_n gnd 4f
Cw17 trkb_p gnd 4f
Cw18 trkb_n gnd 4f
Cw19 ia_p gnd 7f
Cw20 ia_n gnd 7f m=2
Cw21 ib_p gnd c=7f
Cw22 ib_n
+ gnd
+ 7f
Cw23 ia_p ib_p 1f
Cw24 vcc gnd 50f
.ends core
