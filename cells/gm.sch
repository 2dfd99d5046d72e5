v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input termination, 50 ohm a side to vcmi} -160 -360 0 0 0.25 0.25 {}
T {pair A, four emitters a side as separate instances so the mismatch averages} 80 -360 0 0 0.25 0.25 {}
T {inn devices feed ia_p, so a positive input lowers x_n and raises outp} 80 -330 0 0 0.2 0.2 {}
T {pair B, identical to A, crossed in the switch} 80 140 0 0 0.25 0.25 {}
T {150 ohm between the emitters sets Gm_d near 11 mS and a 0.3 V linear range} 1000 -360 0 0 0.2 0.2 {}
T {140 ohm tails carry 1.8 mA a side with about 0.25 V across them} 1000 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ia_p}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ia_n}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ib_p}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=ib_n}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vcmi}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/rsil.sym} -120 -200 0 0 {name=RTP w=2e-6 l=13.1e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -230 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 -170 0 0 {name=l2 lab=vcmi}
C {sg13g2_pr/rsil.sym} -40 -200 0 0 {name=RTN w=2e-6 l=13.1e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -230 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -40 -170 0 0 {name=l4 lab=vcmi}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=ia_p}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=ea_n}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=ia_p}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=ea_n}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=ia_p}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 -170 0 0 {name=l15 lab=ea_n}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=ia_p}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=ea_n}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -230 0 0 {name=l21 lab=ia_n}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=ea_p}
C {lab_pin.sym} 520 -200 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=ia_n}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=ea_p}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -230 0 0 {name=l29 lab=ia_n}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 720 -170 0 0 {name=l31 lab=ea_p}
C {lab_pin.sym} 720 -200 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=l33 lab=ia_n}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 820 -170 0 0 {name=l35 lab=ea_p}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/rsil.sym} 1000 -200 0 0 {name=RDA w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l37 lab=ea_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l38 lab=ea_n}
C {sg13g2_pr/rsil.sym} 1100 -200 0 0 {name=RTAP w=1e-6 l=18.9e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l39 lab=ea_p}
C {lab_pin.sym} 1100 -170 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rsil.sym} 1200 -200 0 0 {name=RTAN w=1e-6 l=18.9e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l41 lab=ea_n}
C {lab_pin.sym} 1200 -170 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l43 lab=ib_p}
C {lab_pin.sym} 80 200 0 0 {name=l44 lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=l45 lab=eb_n}
C {lab_pin.sym} 120 200 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l47 lab=ib_p}
C {lab_pin.sym} 180 200 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=l49 lab=eb_n}
C {lab_pin.sym} 220 200 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 0 {name=l51 lab=ib_p}
C {lab_pin.sym} 280 200 0 0 {name=l52 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l53 lab=eb_n}
C {lab_pin.sym} 320 200 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l55 lab=ib_p}
C {lab_pin.sym} 380 200 0 0 {name=l56 lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=l57 lab=eb_n}
C {lab_pin.sym} 420 200 0 0 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=l59 lab=ib_n}
C {lab_pin.sym} 480 200 0 0 {name=l60 lab=inp}
C {lab_pin.sym} 520 230 0 0 {name=l61 lab=eb_p}
C {lab_pin.sym} 520 200 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l63 lab=ib_n}
C {lab_pin.sym} 580 200 0 0 {name=l64 lab=inp}
C {lab_pin.sym} 620 230 0 0 {name=l65 lab=eb_p}
C {lab_pin.sym} 620 200 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 170 0 0 {name=l67 lab=ib_n}
C {lab_pin.sym} 680 200 0 0 {name=l68 lab=inp}
C {lab_pin.sym} 720 230 0 0 {name=l69 lab=eb_p}
C {lab_pin.sym} 720 200 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l71 lab=ib_n}
C {lab_pin.sym} 780 200 0 0 {name=l72 lab=inp}
C {lab_pin.sym} 820 230 0 0 {name=l73 lab=eb_p}
C {lab_pin.sym} 820 200 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/rsil.sym} 1000 200 0 0 {name=RDB w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l75 lab=eb_p}
C {lab_pin.sym} 1000 230 0 0 {name=l76 lab=eb_n}
C {sg13g2_pr/rsil.sym} 1100 200 0 0 {name=RTBP w=1e-6 l=18.9e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l77 lab=eb_p}
C {lab_pin.sym} 1100 230 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/rsil.sym} 1200 200 0 0 {name=RTBN w=1e-6 l=18.9e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l79 lab=eb_n}
C {lab_pin.sym} 1200 230 0 0 {name=l80 lab=gnd}
