.subckt core inp inn ia_p ia_n x_p outp vbn vcc gnd
Cw0 x_p gnd 1.5e-14
X0 xgm_ea_p xgm_ea_n gnd rsil l=20.3u w=1u
X1 ia_p inn xgm_ea_n gnd npn13g2 nx=3
X2 ia_n inp xgm_ea_p gnd npn13g2 nx=3
X3 vcc x_p outp gnd npn13g2v nx=2 le=1e-06
Xintegrator_XQT outp vbn xintegrator_et gnd npn13g2v nx=4 le=2.5e-06
X4 x_p vcc vcc vcc sg13_lv_pmos ad=0.9p pd=5.4u as=0.9p ps=5.4u w=5u l=0.13u
.ends
.subckt bias iref vbn vcc gnd
XQ1 vbn vbn gnd gnd npn13G2 Nx=2
XR1 iref vbn gnd rsil w=1u l=6u m=1 b=0
xw vbn gnd cparasitic C=15f
.ends
