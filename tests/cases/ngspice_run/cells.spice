* stress probe cells: ideal sources pin every terminal voltage
.SUBCKT holdwin vcc tp tn
XSW vcc tp switch
xint vcc tn integrator
XQ9 vcc b9 e9 0 npn13G2v Nx=1 El=1.0
vb9 b9 0 0.5
ve9 e9 0 0.5
.ENDS holdwin

.subckt switch vcc t
xq1 c1 b1 e1 0 npn13G2
+ Nx=1
vc1 c1 0 1.6
vb1 b1 0 0.8 ; base well below the collector
ve1 e1 0 0.3
xq2 t b2 gnd 0 npn13G2 Nx=1
vb2 b2 0 0.6
xr1 c1 mid 0 rsil w=1e-6 l=2e-6 m=1 b=0
xc1 mid 0 cap_cmim w=7e-6 l=7e-6 m=1
.ends

.subckt integrator vcc g
xq3 c3 b3 e3 0 npn13G2 Nx=1
vc3 c3 0 0.5
vb3 b3 0 0.9
ve3 e3 0 0.3
XQ4 c4 b4 0 0 npn13G2v Nx=1 El=1.0
vc4 c4 0 1.0
vb4 b4 0 0.3
xm1 d1 g1 vcc vcc sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1 m=1
vd1 d1 0 2.2
vg1 g1 0 1.3
xm2 d2 g 0 0 sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
vd2 d2 0 0.9
xw1 d2 0 cparasitic C=5f
.ends
