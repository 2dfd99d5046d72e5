v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input termination, 50 ohm a side to vcmi} -160 -360 0 0 0.25 0.25 {}
T {pair A, eight emitters a side as separate instances, so that their Vbe mismatch averages (copies made with m share one draw)} 80 -360 0 0 0.25 0.25 {}
T {inn devices feed ia_p, so a positive input lowers x_n and raises outp} 80 -330 0 0 0.2 0.2 {}
T {pair B, identical to A, crossed in the switch} 80 140 0 0 0.25 0.25 {}
T {170 ohm between the emitters sets Gm_d near 10 mS; 150 ohm left the third harmonic at -37.7 dBc at fast_cold} 1800 -360 0 0 0.2 0.2 {}
T {140 ohm tails carry 1.8 mA a side with about 0.25 V across them} 1800 -330 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 120 -230 0 0 {name=lqa1c lab=ia_p}
C {lab_pin.sym} 80 -200 0 0 {name=lqa1b lab=inn}
C {lab_pin.sym} 120 -170 0 0 {name=lqa1e lab=ea_n}
C {lab_pin.sym} 120 -200 0 0 {name=lqa1s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=lqa2c lab=ia_p}
C {lab_pin.sym} 180 -200 0 0 {name=lqa2b lab=inn}
C {lab_pin.sym} 220 -170 0 0 {name=lqa2e lab=ea_n}
C {lab_pin.sym} 220 -200 0 0 {name=lqa2s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -230 0 0 {name=lqa3c lab=ia_p}
C {lab_pin.sym} 280 -200 0 0 {name=lqa3b lab=inn}
C {lab_pin.sym} 320 -170 0 0 {name=lqa3e lab=ea_n}
C {lab_pin.sym} 320 -200 0 0 {name=lqa3s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=lqa4c lab=ia_p}
C {lab_pin.sym} 380 -200 0 0 {name=lqa4b lab=inn}
C {lab_pin.sym} 420 -170 0 0 {name=lqa4e lab=ea_n}
C {lab_pin.sym} 420 -200 0 0 {name=lqa4s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -200 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -230 0 0 {name=lqa5c lab=ia_p}
C {lab_pin.sym} 480 -200 0 0 {name=lqa5b lab=inn}
C {lab_pin.sym} 520 -170 0 0 {name=lqa5e lab=ea_n}
C {lab_pin.sym} 520 -200 0 0 {name=lqa5s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=lqa6c lab=ia_p}
C {lab_pin.sym} 580 -200 0 0 {name=lqa6b lab=inn}
C {lab_pin.sym} 620 -170 0 0 {name=lqa6e lab=ea_n}
C {lab_pin.sym} 620 -200 0 0 {name=lqa6s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -230 0 0 {name=lqa7c lab=ia_p}
C {lab_pin.sym} 680 -200 0 0 {name=lqa7b lab=inn}
C {lab_pin.sym} 720 -170 0 0 {name=lqa7e lab=ea_n}
C {lab_pin.sym} 720 -200 0 0 {name=lqa7s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=lqa8c lab=ia_p}
C {lab_pin.sym} 780 -200 0 0 {name=lqa8b lab=inn}
C {lab_pin.sym} 820 -170 0 0 {name=lqa8e lab=ea_n}
C {lab_pin.sym} 820 -200 0 0 {name=lqa8s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -230 0 0 {name=lqa9c lab=ia_n}
C {lab_pin.sym} 880 -200 0 0 {name=lqa9b lab=inp}
C {lab_pin.sym} 920 -170 0 0 {name=lqa9e lab=ea_p}
C {lab_pin.sym} 920 -200 0 0 {name=lqa9s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 0 {name=lqa10c lab=ia_n}
C {lab_pin.sym} 980 -200 0 0 {name=lqa10b lab=inp}
C {lab_pin.sym} 1020 -170 0 0 {name=lqa10e lab=ea_p}
C {lab_pin.sym} 1020 -200 0 0 {name=lqa10s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -230 0 0 {name=lqa11c lab=ia_n}
C {lab_pin.sym} 1080 -200 0 0 {name=lqa11b lab=inp}
C {lab_pin.sym} 1120 -170 0 0 {name=lqa11e lab=ea_p}
C {lab_pin.sym} 1120 -200 0 0 {name=lqa11s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -230 0 0 {name=lqa12c lab=ia_n}
C {lab_pin.sym} 1180 -200 0 0 {name=lqa12b lab=inp}
C {lab_pin.sym} 1220 -170 0 0 {name=lqa12e lab=ea_p}
C {lab_pin.sym} 1220 -200 0 0 {name=lqa12s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -230 0 0 {name=lqa13c lab=ia_n}
C {lab_pin.sym} 1280 -200 0 0 {name=lqa13b lab=inp}
C {lab_pin.sym} 1320 -170 0 0 {name=lqa13e lab=ea_p}
C {lab_pin.sym} 1320 -200 0 0 {name=lqa13s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -230 0 0 {name=lqa14c lab=ia_n}
C {lab_pin.sym} 1380 -200 0 0 {name=lqa14b lab=inp}
C {lab_pin.sym} 1420 -170 0 0 {name=lqa14e lab=ea_p}
C {lab_pin.sym} 1420 -200 0 0 {name=lqa14s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -230 0 0 {name=lqa15c lab=ia_n}
C {lab_pin.sym} 1480 -200 0 0 {name=lqa15b lab=inp}
C {lab_pin.sym} 1520 -170 0 0 {name=lqa15e lab=ea_p}
C {lab_pin.sym} 1520 -200 0 0 {name=lqa15s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=QA16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 0 {name=lqa16c lab=ia_n}
C {lab_pin.sym} 1580 -200 0 0 {name=lqa16b lab=inp}
C {lab_pin.sym} 1620 -170 0 0 {name=lqa16e lab=ea_p}
C {lab_pin.sym} 1620 -200 0 0 {name=lqa16s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=lqb1c lab=ib_p}
C {lab_pin.sym} 80 200 0 0 {name=lqb1b lab=inn}
C {lab_pin.sym} 120 230 0 0 {name=lqb1e lab=eb_n}
C {lab_pin.sym} 120 200 0 0 {name=lqb1s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=lqb2c lab=ib_p}
C {lab_pin.sym} 180 200 0 0 {name=lqb2b lab=inn}
C {lab_pin.sym} 220 230 0 0 {name=lqb2e lab=eb_n}
C {lab_pin.sym} 220 200 0 0 {name=lqb2s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 0 {name=lqb3c lab=ib_p}
C {lab_pin.sym} 280 200 0 0 {name=lqb3b lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=lqb3e lab=eb_n}
C {lab_pin.sym} 320 200 0 0 {name=lqb3s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=lqb4c lab=ib_p}
C {lab_pin.sym} 380 200 0 0 {name=lqb4b lab=inn}
C {lab_pin.sym} 420 230 0 0 {name=lqb4e lab=eb_n}
C {lab_pin.sym} 420 200 0 0 {name=lqb4s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=lqb5c lab=ib_p}
C {lab_pin.sym} 480 200 0 0 {name=lqb5b lab=inn}
C {lab_pin.sym} 520 230 0 0 {name=lqb5e lab=eb_n}
C {lab_pin.sym} 520 200 0 0 {name=lqb5s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=lqb6c lab=ib_p}
C {lab_pin.sym} 580 200 0 0 {name=lqb6b lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=lqb6e lab=eb_n}
C {lab_pin.sym} 620 200 0 0 {name=lqb6s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 170 0 0 {name=lqb7c lab=ib_p}
C {lab_pin.sym} 680 200 0 0 {name=lqb7b lab=inn}
C {lab_pin.sym} 720 230 0 0 {name=lqb7e lab=eb_n}
C {lab_pin.sym} 720 200 0 0 {name=lqb7s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=lqb8c lab=ib_p}
C {lab_pin.sym} 780 200 0 0 {name=lqb8b lab=inn}
C {lab_pin.sym} 820 230 0 0 {name=lqb8e lab=eb_n}
C {lab_pin.sym} 820 200 0 0 {name=lqb8s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 0 {name=lqb9c lab=ib_n}
C {lab_pin.sym} 880 200 0 0 {name=lqb9b lab=inp}
C {lab_pin.sym} 920 230 0 0 {name=lqb9e lab=eb_p}
C {lab_pin.sym} 920 200 0 0 {name=lqb9s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=lqb10c lab=ib_n}
C {lab_pin.sym} 980 200 0 0 {name=lqb10b lab=inp}
C {lab_pin.sym} 1020 230 0 0 {name=lqb10e lab=eb_p}
C {lab_pin.sym} 1020 200 0 0 {name=lqb10s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 170 0 0 {name=lqb11c lab=ib_n}
C {lab_pin.sym} 1080 200 0 0 {name=lqb11b lab=inp}
C {lab_pin.sym} 1120 230 0 0 {name=lqb11e lab=eb_p}
C {lab_pin.sym} 1120 200 0 0 {name=lqb11s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=lqb12c lab=ib_n}
C {lab_pin.sym} 1180 200 0 0 {name=lqb12b lab=inp}
C {lab_pin.sym} 1220 230 0 0 {name=lqb12e lab=eb_p}
C {lab_pin.sym} 1220 200 0 0 {name=lqb12s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 170 0 0 {name=lqb13c lab=ib_n}
C {lab_pin.sym} 1280 200 0 0 {name=lqb13b lab=inp}
C {lab_pin.sym} 1320 230 0 0 {name=lqb13e lab=eb_p}
C {lab_pin.sym} 1320 200 0 0 {name=lqb13s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 0 {name=lqb14c lab=ib_n}
C {lab_pin.sym} 1380 200 0 0 {name=lqb14b lab=inp}
C {lab_pin.sym} 1420 230 0 0 {name=lqb14e lab=eb_p}
C {lab_pin.sym} 1420 200 0 0 {name=lqb14s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 0 {name=lqb15c lab=ib_n}
C {lab_pin.sym} 1480 200 0 0 {name=lqb15b lab=inp}
C {lab_pin.sym} 1520 230 0 0 {name=lqb15e lab=eb_p}
C {lab_pin.sym} 1520 200 0 0 {name=lqb15s lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 0 {name=lqb16c lab=ib_n}
C {lab_pin.sym} 1580 200 0 0 {name=lqb16b lab=inp}
C {lab_pin.sym} 1620 230 0 0 {name=lqb16e lab=eb_p}
C {lab_pin.sym} 1620 200 0 0 {name=lqb16s lab=gnd}
C {sg13g2_pr/rsil.sym} 1800 -200 0 0 {name=RDA w=1e-6 l=24.4e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 0 0 {name=l37 lab=ea_p}
C {lab_pin.sym} 1800 -170 0 0 {name=l38 lab=ea_n}
C {sg13g2_pr/rsil.sym} 1900 -200 0 0 {name=RTAP w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l39 lab=ea_p}
C {lab_pin.sym} 1900 -170 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rsil.sym} 2000 -200 0 0 {name=RTAN w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l41 lab=ea_n}
C {lab_pin.sym} 2000 -170 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/rsil.sym} 1800 200 0 0 {name=RDB w=1e-6 l=24.4e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l75 lab=eb_p}
C {lab_pin.sym} 1800 230 0 0 {name=l76 lab=eb_n}
C {sg13g2_pr/rsil.sym} 1900 200 0 0 {name=RTBP w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l77 lab=eb_p}
C {lab_pin.sym} 1900 230 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/rsil.sym} 2000 200 0 0 {name=RTBN w=1e-6 l=20.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l79 lab=eb_n}
C {lab_pin.sym} 2000 230 0 0 {name=l80 lab=gnd}
T {estimated wire loads} 1000 380 0 0 0.25 0.25 {}
