v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integration capacitors, three 25 fF units a node for a common-centroid array; the drawn core adds about 75 fF of wiring and device parasitics to each node, so the units are half of what the schematic alone would need for the same held gain} -100 -560 0 0 0.25 0.25 {}
T {reset: 112 um node switches to vcc carry the quads' 3.6 mA a node, wide enough that the nodes return to their reset level at slow_cold, where 80 um left them 0.3 V under vcc; the across switch equalises the pair} 600 -560 0 0 0.25 0.25 {}
T {clamps hold x within a Vbe of vcc when the clock is missing and the quads are parked off} 1300 -560 0 0 0.25 0.25 {}
T {npn13G2v followers see vcc - x + Vbe, up to 1.7 V; eight separate 1 um devices a side average their Vbe mismatch, 0.3 mA each} -100 -60 0 0 0.25 0.25 {}
T {2.4 mA follower tails, twice the first cut, so the falling side keeps up at the window edge and the output settles within 20 ps of quad A off; npn13G2v because the reset can lift the outputs to within a Vbe of vcc} -100 -30 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=x_p}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=x_n}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=rst_p}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=rst_n}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=gnd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=gate}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=CP1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l1 lab=x_p}
C {lab_pin.sym} -100 -420 0 0 {name=l2 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -20 -450 0 0 {name=CP2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l3 lab=x_p}
C {lab_pin.sym} -20 -420 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 60 -450 0 0 {name=CP3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -480 0 0 {name=l5 lab=x_p}
C {lab_pin.sym} 60 -420 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 220 -450 0 0 {name=CN1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l9 lab=x_n}
C {lab_pin.sym} 220 -420 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 300 -450 0 0 {name=CN2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -480 0 0 {name=l11 lab=x_n}
C {lab_pin.sym} 300 -420 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 380 -450 0 0 {name=CN3 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l13 lab=x_n}
C {lab_pin.sym} 380 -420 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -450 0 0 {name=MRP l=0.13u w=112u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X ad=20.9p as=22.4p pd=118.6u ps=129.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 660 -420 0 0 {name=l17 lab=x_p}
C {lab_pin.sym} 620 -450 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 660 -480 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 660 -450 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=MRN l=0.13u w=112u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X ad=20.9p as=22.4p pd=118.6u ps=129.1u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 -420 0 0 {name=l21 lab=x_n}
C {lab_pin.sym} 780 -450 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 820 -480 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 820 -450 0 0 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -450 0 0 {name=MRA l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X ad=7.6p as=9.1p pd=43u ps=53.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 -420 0 0 {name=l25 lab=x_n}
C {lab_pin.sym} 940 -450 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 980 -480 0 0 {name=l27 lab=x_p}
C {lab_pin.sym} 980 -450 0 0 {name=l28 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1300 -450 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -480 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 1280 -450 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 1320 -420 0 0 {name=l31 lab=x_p}
C {lab_pin.sym} 1320 -450 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1450 -450 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 -480 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1430 -450 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 1470 -420 0 0 {name=l35 lab=x_n}
C {lab_pin.sym} 1470 -450 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -100 100 0 0 {name=QFP1 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -80 70 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} -120 100 0 0 {name=l38 lab=x_p}
C {lab_pin.sym} -80 130 0 0 {name=l39 lab=outp}
C {lab_pin.sym} -80 100 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 100 100 0 0 {name=QFN1 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 120 70 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 80 100 0 0 {name=l42 lab=x_n}
C {lab_pin.sym} 120 130 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 120 100 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -100 250 0 0 {name=QTP model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} -80 220 0 0 {name=l45 lab=outp}
C {lab_pin.sym} -120 250 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} -80 280 0 0 {name=l47 lab=etp}
C {lab_pin.sym} -80 250 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/rsil.sym} -80 360 0 0 {name=RTP w=2e-6 l=41.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 330 0 0 {name=l49 lab=etp}
C {lab_pin.sym} -80 390 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 100 250 0 0 {name=QTN model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 120 220 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 80 250 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 120 280 0 0 {name=l53 lab=etn}
C {lab_pin.sym} 120 250 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/rsil.sym} 120 360 0 0 {name=RTN w=2e-6 l=41.3e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 330 0 0 {name=l55 lab=etn}
C {lab_pin.sym} 120 390 0 0 {name=l56 lab=gnd}
T {reset driver: an npn13G2v pair pulling the gates down to a clamp 1.0 to 1.1 V below vcc} 600 -60 0 0 0.25 0.25 {}
T {its tail is a constant 12 mA mirrored from vbn, and the clamp QCL, not the tail, sets the low gate level} 600 -30 0 0 0.2 0.2 {}
T {npn13G2v near the current density of the vbn reference, so RREF sees its 0.4 V; its collector sits a PMOS Vgs under vcc} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 780 250 0 0 {name=QREF model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 800 220 0 0 {name=d13 lab=pm}
C {lab_pin.sym} 760 250 0 0 {name=d14 lab=vbn}
C {lab_pin.sym} 800 280 0 0 {name=d15 lab=sref}
C {lab_pin.sym} 800 250 0 0 {name=d16 lab=gnd}
C {sg13g2_pr/rsil.sym} 800 370 0 0 {name=RREF w=0.5e-6 l=93e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 340 0 0 {name=d17 lab=sref}
C {lab_pin.sym} 800 400 0 0 {name=d18 lab=gnd}
T {PMOS mirror 1 to 1, wide enough to keep QREF out of saturation at slow_cold} 940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MM1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8p as=8p pd=48u ps=48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 130 0 0 {name=d19 lab=pm}
C {lab_pin.sym} 940 100 0 0 {name=d20 lab=pm}
C {lab_pin.sym} 980 70 0 0 {name=d21 lab=vcc}
C {lab_pin.sym} 980 100 0 0 {name=d22 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MM2 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=8p as=8p pd=48u ps=48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 130 0 0 {name=d23 lab=pd}
C {lab_pin.sym} 1080 100 0 0 {name=d24 lab=pm}
C {lab_pin.sym} 1120 70 0 0 {name=d25 lab=vcc}
C {lab_pin.sym} 1120 100 0 0 {name=d26 lab=vcc}
T {drops about 0.9 V so MM2 stays under 1.25 V drain to source at fast_cold} 1160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 250 0 0 {name=RDROP w=0.5e-6 l=215e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 220 0 0 {name=d27 lab=pd}
C {lab_pin.sym} 1120 280 0 0 {name=d28 lab=md}
T {NMOS tail 1 to 40, about 12 mA: it keeps working with the 0.5 V left under the pair at slow_cold, where an npn tail saturates} 940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 420 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 390 0 0 {name=d29 lab=md}
C {lab_pin.sym} 940 420 0 0 {name=d30 lab=md}
C {lab_pin.sym} 980 450 0 0 {name=d31 lab=gnd}
C {lab_pin.sym} 980 420 0 0 {name=d32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 420 0 0 {name=MNT l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X ad=37.5p as=37.5p pd=187.5u ps=187.5u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1120 390 0 0 {name=d33 lab=tail}
C {lab_pin.sym} 1080 420 0 0 {name=d34 lab=md}
C {lab_pin.sym} 1120 450 0 0 {name=d35 lab=gnd}
C {lab_pin.sym} 1120 420 0 0 {name=d36 lab=gnd}
T {npn13G2v pair: the off side sees up to 1.95 V, and Nx 8 El 5 keeps 12 mA out of quasi-saturation} 1300 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1300 250 0 0 {name=QSA model=npn13G2v spiceprefix=X Nx=8 El=5.0}
C {lab_pin.sym} 1320 220 0 0 {name=d37 lab=gate}
C {lab_pin.sym} 1280 250 0 0 {name=d38 lab=rst_n}
C {lab_pin.sym} 1320 280 0 0 {name=d39 lab=tail}
C {lab_pin.sym} 1320 250 0 0 {name=d40 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 1450 250 0 0 {name=QSB model=npn13G2v spiceprefix=X Nx=8 El=5.0}
C {lab_pin.sym} 1470 220 0 0 {name=d41 lab=pg}
C {lab_pin.sym} 1430 250 0 0 {name=d42 lab=rst_p}
C {lab_pin.sym} 1470 280 0 0 {name=d43 lab=tail}
C {lab_pin.sym} 1470 250 0 0 {name=d44 lab=gnd}
T {250 ohm keeps the gate defined, most of the tail flows through the clamp} 1300 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1320 130 0 0 {name=RLOAD w=1e-6 l=35e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 100 0 0 {name=d45 lab=vcc}
C {lab_pin.sym} 1320 160 0 0 {name=d46 lab=gate}
T {release assist: the tail current moving to QSB pulls pg down and holds MU on from the release to the next reset} 1500 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1470 130 0 0 {name=RPG w=2e-6 l=23e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1470 100 0 0 {name=d47 lab=vcc}
C {lab_pin.sym} 1470 160 0 0 {name=d48 lab=pg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MU l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X ad=8p as=8p pd=96u ps=96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1620 280 0 0 {name=d49 lab=gate}
C {lab_pin.sym} 1580 250 0 0 {name=d50 lab=pg}
C {lab_pin.sym} 1620 220 0 0 {name=d51 lab=vcc}
C {lab_pin.sym} 1620 250 0 0 {name=d52 lab=vcc}
T {clamp: the gate slews at the full tail current until Vbe plus 16 ohm of drop is reached, so the reset PMOS get about 1.0 V at the slow corners} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 250 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1920 220 0 0 {name=d57 lab=vcc}
C {lab_pin.sym} 1880 250 0 0 {name=d58 lab=vcc}
C {lab_pin.sym} 1920 280 0 0 {name=d59 lab=cl}
C {lab_pin.sym} 1920 250 0 0 {name=d60 lab=gnd}
C {sg13g2_pr/rsil.sym} 1920 400 0 0 {name=RCL w=4e-6 l=8.5e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=d61 lab=cl}
C {lab_pin.sym} 1920 430 0 0 {name=d62 lab=gate}
C {sg13g2_pr/npn13G2v.sym} -700 600 0 0 {name=QFP2 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -680 570 0 0 {name=fP2c lab=vcc}
C {lab_pin.sym} -720 600 0 0 {name=fP2b lab=x_p}
C {lab_pin.sym} -680 630 0 0 {name=fP2e lab=outp}
C {lab_pin.sym} -680 600 0 0 {name=fP2s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -550 600 0 0 {name=QFN2 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -530 570 0 0 {name=fN2c lab=vcc}
C {lab_pin.sym} -570 600 0 0 {name=fN2b lab=x_n}
C {lab_pin.sym} -530 630 0 0 {name=fN2e lab=outn}
C {lab_pin.sym} -530 600 0 0 {name=fN2s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -400 600 0 0 {name=QFP3 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -380 570 0 0 {name=fP3c lab=vcc}
C {lab_pin.sym} -420 600 0 0 {name=fP3b lab=x_p}
C {lab_pin.sym} -380 630 0 0 {name=fP3e lab=outp}
C {lab_pin.sym} -380 600 0 0 {name=fP3s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -250 600 0 0 {name=QFN3 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -230 570 0 0 {name=fN3c lab=vcc}
C {lab_pin.sym} -270 600 0 0 {name=fN3b lab=x_n}
C {lab_pin.sym} -230 630 0 0 {name=fN3e lab=outn}
C {lab_pin.sym} -230 600 0 0 {name=fN3s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -100 600 0 0 {name=QFP4 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -80 570 0 0 {name=fP4c lab=vcc}
C {lab_pin.sym} -120 600 0 0 {name=fP4b lab=x_p}
C {lab_pin.sym} -80 630 0 0 {name=fP4e lab=outp}
C {lab_pin.sym} -80 600 0 0 {name=fP4s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 50 600 0 0 {name=QFN4 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 70 570 0 0 {name=fN4c lab=vcc}
C {lab_pin.sym} 30 600 0 0 {name=fN4b lab=x_n}
C {lab_pin.sym} 70 630 0 0 {name=fN4e lab=outn}
C {lab_pin.sym} 70 600 0 0 {name=fN4s lab=gnd}
T {pg clamp: a Vbe under vcc at most, so MU never sees more than about 1 V gate to source when the tail does not follow rsil} 1900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 600 0 0 {name=QPC model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1920 570 0 0 {name=d63 lab=vcc}
C {lab_pin.sym} 1880 600 0 0 {name=d64 lab=vcc}
C {lab_pin.sym} 1920 630 0 0 {name=d65 lab=pg}
C {lab_pin.sym} 1920 600 0 0 {name=d66 lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -700 900 0 0 {name=QFP5 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -680 870 0 0 {name=fP5c lab=vcc}
C {lab_pin.sym} -720 900 0 0 {name=fP5b lab=x_p}
C {lab_pin.sym} -680 930 0 0 {name=fP5e lab=outp}
C {lab_pin.sym} -680 900 0 0 {name=fP5s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -550 900 0 0 {name=QFN5 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -530 870 0 0 {name=fN5c lab=vcc}
C {lab_pin.sym} -570 900 0 0 {name=fN5b lab=x_n}
C {lab_pin.sym} -530 930 0 0 {name=fN5e lab=outn}
C {lab_pin.sym} -530 900 0 0 {name=fN5s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -400 900 0 0 {name=QFP6 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -380 870 0 0 {name=fP6c lab=vcc}
C {lab_pin.sym} -420 900 0 0 {name=fP6b lab=x_p}
C {lab_pin.sym} -380 930 0 0 {name=fP6e lab=outp}
C {lab_pin.sym} -380 900 0 0 {name=fP6s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -250 900 0 0 {name=QFN6 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -230 870 0 0 {name=fN6c lab=vcc}
C {lab_pin.sym} -270 900 0 0 {name=fN6b lab=x_n}
C {lab_pin.sym} -230 930 0 0 {name=fN6e lab=outn}
C {lab_pin.sym} -230 900 0 0 {name=fN6s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} -100 900 0 0 {name=QFP7 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} -80 870 0 0 {name=fP7c lab=vcc}
C {lab_pin.sym} -120 900 0 0 {name=fP7b lab=x_p}
C {lab_pin.sym} -80 930 0 0 {name=fP7e lab=outp}
C {lab_pin.sym} -80 900 0 0 {name=fP7s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 50 900 0 0 {name=QFN7 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 70 870 0 0 {name=fN7c lab=vcc}
C {lab_pin.sym} 30 900 0 0 {name=fN7b lab=x_n}
C {lab_pin.sym} 70 930 0 0 {name=fN7e lab=outn}
C {lab_pin.sym} 70 900 0 0 {name=fN7s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 200 900 0 0 {name=QFP8 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 220 870 0 0 {name=fP8c lab=vcc}
C {lab_pin.sym} 180 900 0 0 {name=fP8b lab=x_p}
C {lab_pin.sym} 220 930 0 0 {name=fP8e lab=outp}
C {lab_pin.sym} 220 900 0 0 {name=fP8s lab=gnd}
C {sg13g2_pr/npn13G2v.sym} 350 900 0 0 {name=QFN8 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 370 870 0 0 {name=fN8c lab=vcc}
C {lab_pin.sym} 330 900 0 0 {name=fN8b lab=x_n}
C {lab_pin.sym} 370 930 0 0 {name=fN8e lab=outn}
C {lab_pin.sym} 370 900 0 0 {name=fN8s lab=gnd}
