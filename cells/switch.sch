v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad A steers straight, ia_p to x_p and ia_n to x_n, while trka is high} 80 -360 0 0 0.25 0.25 {}
T {quad B steers crossed, so during the reset and the gap its current cancels quad A's} 80 140 0 0 0.25 0.25 {}
T {each quad device is two separate instances of one emitter at 1 mA, so the quads' mismatch averages} 80 -330 0 0 0.2 0.2 {}
T {off sides dump straight to vcc. The quad drive rail sits 0.4 V under vcc, so these see 0.4 V + Vbe} 80 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ia_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=ia_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ib_p}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ib_n}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=trka_p}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=trka_n}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=trkb_p}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=trkb_n}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=x_p}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=x_n}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vcc}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=x_p}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=trka_p}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=ia_p}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 -200 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 -230 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 230 -200 0 0 {name=l6 lab=trka_n}
C {lab_pin.sym} 270 -170 0 0 {name=l7 lab=ia_p}
C {lab_pin.sym} 270 -200 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=x_n}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=trka_p}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=ia_n}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 550 -200 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 -230 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 530 -200 0 0 {name=l14 lab=trka_n}
C {lab_pin.sym} 570 -170 0 0 {name=l15 lab=ia_n}
C {lab_pin.sym} 570 -200 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=x_n}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=trkb_p}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=ib_p}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 200 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 170 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 230 200 0 0 {name=l22 lab=trkb_n}
C {lab_pin.sym} 270 230 0 0 {name=l23 lab=ib_p}
C {lab_pin.sym} 270 200 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=x_p}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=trkb_p}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=ib_n}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 550 200 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 170 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 530 200 0 0 {name=l30 lab=trkb_n}
C {lab_pin.sym} 570 230 0 0 {name=l31 lab=ib_n}
C {lab_pin.sym} 570 200 0 0 {name=l32 lab=gnd}
T {estimated wire loads} 800 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 370 0 0 {name=l1d lab=x_p}
C {lab_pin.sym} 80 400 0 0 {name=l2d lab=trka_p}
C {lab_pin.sym} 120 430 0 0 {name=l3d lab=ia_p}
C {lab_pin.sym} 120 400 0 0 {name=l4d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 400 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 370 0 0 {name=l5d lab=vcc}
C {lab_pin.sym} 230 400 0 0 {name=l6d lab=trka_n}
C {lab_pin.sym} 270 430 0 0 {name=l7d lab=ia_p}
C {lab_pin.sym} 270 400 0 0 {name=l8d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l9d lab=x_n}
C {lab_pin.sym} 380 400 0 0 {name=l10d lab=trka_p}
C {lab_pin.sym} 420 430 0 0 {name=l11d lab=ia_n}
C {lab_pin.sym} 420 400 0 0 {name=l12d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 550 400 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 370 0 0 {name=l13d lab=vcc}
C {lab_pin.sym} 530 400 0 0 {name=l14d lab=trka_n}
C {lab_pin.sym} 570 430 0 0 {name=l15d lab=ia_n}
C {lab_pin.sym} 570 400 0 0 {name=l16d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 800 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 770 0 0 {name=l17d lab=x_n}
C {lab_pin.sym} 80 800 0 0 {name=l18d lab=trkb_p}
C {lab_pin.sym} 120 830 0 0 {name=l19d lab=ib_p}
C {lab_pin.sym} 120 800 0 0 {name=l20d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 800 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 770 0 0 {name=l21d lab=vcc}
C {lab_pin.sym} 230 800 0 0 {name=l22d lab=trkb_n}
C {lab_pin.sym} 270 830 0 0 {name=l23d lab=ib_p}
C {lab_pin.sym} 270 800 0 0 {name=l24d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 0 {name=l25d lab=x_p}
C {lab_pin.sym} 380 800 0 0 {name=l26d lab=trkb_p}
C {lab_pin.sym} 420 830 0 0 {name=l27d lab=ib_n}
C {lab_pin.sym} 420 800 0 0 {name=l28d lab=gnd}
C {sg13g2_pr/npn13G2.sym} 550 800 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 570 770 0 0 {name=l29d lab=vcc}
C {lab_pin.sym} 530 800 0 0 {name=l30d lab=trkb_n}
C {lab_pin.sym} 570 830 0 0 {name=l31d lab=ib_n}
C {lab_pin.sym} 570 800 0 0 {name=l32d lab=gnd}
