v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=clkp}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=clkn}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=clk_p}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=clk_n}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=rst_p}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/rsil.sym} 0 -500 0 0 {name=RTP w=1u l=6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=clkp}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=vcbp}
T {50 ohm termination} -60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -500 0 0 {name=RTN w=1u l=6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l3 lab=clkn}
C {lab_pin.sym} 200 -470 0 0 {name=l4 lab=vcbn}
T {50 ohm termination} 140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -500 0 0 {name=RDT w=0.5u l=236u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 400 -470 0 0 {name=l6 lab=vcbp}
T {common mode near vcc - 0.5 V} 340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -500 0 0 {name=ROFF w=0.5u l=44u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l7 lab=vcbp}
C {lab_pin.sym} 600 -470 0 0 {name=l8 lab=vcbn}
T {duty offset of 0.037 vcc, a resistor ratio so the skew follows only the supply; it lengthens the quads' off phase and delays the reset turn-on} 540 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -500 0 0 {name=RDB w=0.5u l=900u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 0 {name=l9 lab=vcbn}
C {lab_pin.sym} 800 -470 0 0 {name=l10 lab=gnd}
T {divider foot} 740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=CPN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l11 lab=vcbp}
C {lab_pin.sym} 1000 -470 0 0 {name=l12 lab=vcbn}
T {closes the termination loop, 10 ohm at 4 GHz} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CNN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l13 lab=vcbn}
C {lab_pin.sym} 0 -220 0 0 {name=l14 lab=gnd}
T {common-mode decoupling} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -280 0 0 {name=l15 lab=clk_n}
C {lab_pin.sym} 180 -250 0 0 {name=l16 lab=clkp}
C {lab_pin.sym} 220 -220 0 0 {name=l17 lab=ct}
C {lab_pin.sym} 220 -250 0 0 {name=l18 lab=gnd}
T {input pair, 1.2 mA per emitter} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -280 0 0 {name=l19 lab=clk_p}
C {lab_pin.sym} 380 -250 0 0 {name=l20 lab=clkn}
C {lab_pin.sym} 420 -220 0 0 {name=l21 lab=ct}
C {lab_pin.sym} 420 -250 0 0 {name=l22 lab=gnd}
T {input pair} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -250 0 0 {name=RCP w=2u l=34.7u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -280 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 600 -220 0 0 {name=l24 lab=clk_pt}
T {0.4 V swing at 2.4 mA, split so rst_p follows a tap at three quarters of the swing} 540 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -120 0 0 {name=RCPT w=2u l=11.55u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 0 {name=l23t lab=clk_pt}
C {lab_pin.sym} 600 -90 0 0 {name=l24t lab=clk_p}
T {the tap leaves rst_p 0.1 V above clk_p when low, an offset that turns the reset on later and releases it earlier} 540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 -250 0 0 {name=RCN w=2u l=46.25u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -280 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 800 -220 0 0 {name=l26 lab=clk_n}
T {0.4 V swing at 2.4 mA} 740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -250 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 -280 0 0 {name=l27 lab=ct}
C {lab_pin.sym} 980 -250 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1020 -220 0 0 {name=l29 lab=et}
C {lab_pin.sym} 1020 -250 0 0 {name=l30 lab=gnd}
T {2.4 mA tail from vbn} 940 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RET w=1u l=15.25u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l31 lab=et}
C {lab_pin.sym} 0 30 0 0 {name=l32 lab=gnd}
T {tail degeneration} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=clk_pt}
C {lab_pin.sym} 220 30 0 0 {name=l35 lab=rst_p}
C {lab_pin.sym} 220 0 0 0 {name=l36 lab=gnd}
T {level shift, Nx=2 for low vbe} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=clk_n}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=ern}
C {sg13g2_pr/rsil.sym} 420 120 0 0 {name=RSER w=2u l=7.1u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 90 0 0 {name=l39s lab=ern}
C {lab_pin.sym} 420 150 0 0 {name=l40s lab=rst_n}
T {30 ohm under the rst_n follower: its rising edge into the driver base slows and its level drops, so the reset turns on later, while the sink still pulls rst_n down fast for the release; 40 ohm made the reset too short at slow_hot, and with the drawn core 35 ohm left a 7.3 ps gap and saturated quads at fast_cold} 460 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=gnd}
T {level shift, Nx=2 for low vbe} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 600 0 0 0 {name=QSP model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=rst_p}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=esp}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=gnd}
T {npn13G2v because its collector sits one vbe under vcc} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RSP w=2u l=52u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l45 lab=esp}
C {lab_pin.sym} 800 30 0 0 {name=l46 lab=gnd}
T {about 1.5 mA: rst_p must fall fast enough into the driver base charge for the reset gate to reach its clamp in time, and 1.2 mA left the nodes unreset at slow_hot} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=RSD w=1u l=39u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l47d lab=rst_n}
C {lab_pin.sym} 1200 30 0 0 {name=l50d lab=dn}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l51d lab=dn}
C {lab_pin.sym} 1280 0 0 0 {name=l52d lab=dn}
C {lab_pin.sym} 1320 30 0 0 {name=l53d lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l54d lab=gnd}
C {lab_pin.sym} 1020 -30 0 0 {name=l47 lab=rst_n}
C {lab_pin.sym} 1020 30 0 0 {name=l50 lab=gnd}
T {rst_n sink of about 2.0 mA through 270 ohm of rsil into a diode: it clears the driver base charge for the release, and its current follows 1/rsil and the supply less a Vbe, so the release slows at the slow corners and at low supply as delay_b does, and the gap stays within 3 to 7 ps over corners} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l53 lab=clk_p}
C {lab_pin.sym} 200 280 0 0 {name=l54 lab=gnd}
T {output wire} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l55 lab=clk_n}
C {lab_pin.sym} 400 280 0 0 {name=l56 lab=gnd}
T {output wire} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l57 lab=rst_p}
C {lab_pin.sym} 600 280 0 0 {name=l58 lab=gnd}
T {level shift wire} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l59 lab=rst_n}
C {lab_pin.sym} 800 280 0 0 {name=l60 lab=gnd}
T {level shift wire} 740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 250 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l61 lab=ct}
C {lab_pin.sym} 1000 280 0 0 {name=l62 lab=gnd}
T {tail wire} 940 300 0 0 0.2 0.2 {}
