v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref reference: two diodes over 4.0 kohm, and the follower QHI takes one Vbe off, so vbn = Vbe + 0.4 V, the level every npn current source mirrors} -100 -420 0 0 0.25 0.25 {}
T {no feedback loop: a beta-helper loop here failed to find its operating point at fast_hot and slow_cold. QHI is npn13G2v, with vcc - vbn across it} -100 -390 0 0 0.2 0.2 {}
T {itune reference, built as the iref one, sets the core tail of delay_a; its follower runs at 30 uA so that its Vbe matches the diodes over the 15 to 50 uA range, and its 54 fF decoupling keeps it settling within a period for the trim} 500 -420 0 0 0.25 0.25 {}
T {1 Mohm rhigh bleeds give iref and itune a dc path of their own besides the diode stacks, for the operating point. They take 1.4 to 2.1 uA, which the itune trim absorbs, and RRI is 2 % longer so that it keeps 0.4 V at the 98 uA left in the iref diodes} 500 -390 0 0 0.2 0.2 {}
T {vcmi follows the iref node 80 mV under vbn, so the gm tails see about 0.25 V and the gm pair keeps VBC under 0.3 V at slow_cold} -100 100 0 0 0.25 0.25 {}
T {quad drive rail: the delay output stages draw a constant current through RQ} 500 100 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=itune}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vtune}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vcmi}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vquad}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QRI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=mri}
C {sg13g2_pr/npn13G2.sym} 0 -320 0 0 {name=QRI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -350 0 0 {name=l3a lab=mri}
C {lab_pin.sym} -20 -320 0 0 {name=l3b lab=mri}
C {lab_pin.sym} 20 -290 0 0 {name=l3c lab=eri}
C {lab_pin.sym} 20 -320 0 0 {name=l3d lab=gnd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rsil.sym} 20 -80 0 0 {name=RRI w=0.5e-6 l=296e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=eri}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 150 -200 0 0 {name=QHI model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 170 -230 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 130 -200 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 170 -170 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 170 -200 0 0 {name=l10 lab=gnd}
T {200 uA keeps QHI fast against the base currents it supplies; El 2.5 um puts it at the current density of the diodes} 200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 170 -80 0 0 {name=RHI w=0.5e-6 l=428e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -110 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 170 -50 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 320 -80 0 0 {name=CBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -110 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 320 -50 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QRT model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l15 lab=itune}
C {lab_pin.sym} 580 -200 0 0 {name=l16 lab=itune}
C {lab_pin.sym} 620 -170 0 0 {name=l17 lab=mrt}
C {sg13g2_pr/npn13G2.sym} 600 -320 0 0 {name=QRT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -350 0 0 {name=l17a lab=mrt}
C {lab_pin.sym} 580 -320 0 0 {name=l17b lab=mrt}
C {lab_pin.sym} 620 -290 0 0 {name=l17c lab=ert}
C {lab_pin.sym} 620 -320 0 0 {name=l17d lab=gnd}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/rsil.sym} 620 -80 0 0 {name=RRT w=0.5e-6 l=290e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -110 0 0 {name=l19 lab=ert}
C {lab_pin.sym} 620 -50 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 750 -200 0 0 {name=QHT model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 770 -230 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 730 -200 0 0 {name=l22 lab=itune}
C {lab_pin.sym} 770 -170 0 0 {name=l23 lab=vtune}
C {lab_pin.sym} 770 -200 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/rsil.sym} 770 -80 0 0 {name=RHT w=0.5e-6 l=1965e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 770 -110 0 0 {name=l25 lab=vtune}
C {lab_pin.sym} 770 -50 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 920 -80 0 0 {name=CBT model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l27 lab=vtune}
C {lab_pin.sym} 920 -50 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 0 200 0 0 {name=QCM model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=ecm}
C {sg13g2_pr/rsil.sym} -100 320 0 0 {name=RSM w=0.5e-6 l=30.6e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 290 0 0 {name=l43 lab=ecm}
C {lab_pin.sym} -100 350 0 0 {name=l44 lab=vcmi}
T {drops 80 mV, a fixed share of vcmi} -220 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/rsil.sym} 20 320 0 0 {name=RCM w=0.5e-6 l=428e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=vcmi}
C {lab_pin.sym} 20 350 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 170 320 0 0 {name=CCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 170 290 0 0 {name=l35 lab=vcmi}
C {lab_pin.sym} 170 350 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/rsil.sym} 600 240 0 0 {name=RQ w=4e-6 l=34.8e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 600 270 0 0 {name=l38 lab=vquad}
C {sg13g2_pr/cap_cmim.sym} 750 240 0 0 {name=CQ1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 210 0 0 {name=l39 lab=vquad}
C {lab_pin.sym} 750 270 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 850 240 0 0 {name=CQ2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 210 0 0 {name=l41 lab=vquad}
C {lab_pin.sym} 850 270 0 0 {name=l42 lab=vcc}
C {sg13g2_pr/rhigh.sym} -150 -80 0 0 {name=RBI w=0.5e-6 l=368e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -110 0 0 {name=l45 lab=iref}
C {lab_pin.sym} -150 -50 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/rhigh.sym} 450 -80 0 0 {name=RBT w=0.5e-6 l=368e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -110 0 0 {name=l47 lab=itune}
C {lab_pin.sym} 450 -50 0 0 {name=l48 lab=gnd}
