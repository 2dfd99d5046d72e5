v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=trk_p}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=trk_n}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=itail}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vquad}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=gnd}
T {input followers} -40 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {in_p follower, one base on the clock line} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=e_n}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=gnd}
T {in_n follower} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 400 0 0 {name=Q3 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=e_p}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=e_sp}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=gnd}
T {follower sink 0.26 mA, hv because its collector sits one Vbe under vcc} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 0 600 0 0 {name=Q4 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=e_n}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=e_sn}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=gnd}
T {follower sink} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=R1 w=0.5e-6 l=112.00e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=e_sp}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=gnd}
T {1.55k copies the bias drop} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=R2 w=0.5e-6 l=112.00e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l19 lab=e_sn}
C {lab_pin.sym} 0 1030 0 0 {name=l20 lab=gnd}
T {sink emitter} 60 980 0 0 0.2 0.2 {}
T {level shift} 460 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=R3 w=0.5e-6 l=333.83e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 500 30 0 0 {name=l22 lab=b_p}
T {4.6k over 4k puts the core base high near vcc - 0.42 V} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 200 0 0 {name=R4 w=0.5e-6 l=290.12e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l23 lab=b_p}
C {lab_pin.sym} 500 230 0 0 {name=l24 lab=e_p}
T {lower leg of the divider} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 400 0 0 {name=R5 w=0.5e-6 l=333.83e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 500 430 0 0 {name=l26 lab=b_n}
T {4.6k upper leg} 560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 600 0 0 {name=R6 w=0.5e-6 l=290.12e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l27 lab=b_n}
C {lab_pin.sym} 500 630 0 0 {name=l28 lab=e_n}
T {4k lower leg} 560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=C1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l29 lab=b_p}
C {lab_pin.sym} 500 830 0 0 {name=l30 lab=e_p}
T {speed-up cap near the core base load, since a larger one slows the falling follower} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l31 lab=b_n}
C {lab_pin.sym} 500 1030 0 0 {name=l32 lab=e_n}
T {speed-up cap} 560 980 0 0 0.2 0.2 {}
T {core} 960 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=a_n}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=b_p}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=e_core}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=gnd}
T {core pair, collector swing clamped} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=a_p}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=b_n}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=e_core}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=gnd}
T {core pair} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=e_core}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=itail}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=e_tail}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=gnd}
T {core tail, ten times itail, Nx=10 keeps the density of the reference} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=R7 w=0.5e-6 l=27.83e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=e_tail}
C {lab_pin.sym} 1000 630 0 0 {name=l46 lab=gnd}
T {400 ohm, a tenth of the 4k reference} 1060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 0 {name=l47 lab=d_ref}
C {lab_pin.sym} 980 800 0 0 {name=l48 lab=itail}
C {lab_pin.sym} 1020 830 0 0 {name=l49 lab=e_ref}
C {lab_pin.sym} 1020 800 0 0 {name=l50 lab=gnd}
T {I/10 copy for the pmos loads} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 1000 0 0 {name=R8 w=0.5e-6 l=290.12e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l51 lab=e_ref}
C {lab_pin.sym} 1000 1030 0 0 {name=l52 lab=gnd}
T {4k, same drop as the reference} 1060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 980 1200 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 1020 1230 0 0 {name=l55 lab=d_ref}
C {lab_pin.sym} 1020 1200 0 0 {name=l56 lab=gnd}
T {diode keeps Q8 under 1.5 V} 1060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1430 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 980 1400 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1020 1370 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1020 1400 0 0 {name=l60 lab=vcc}
T {pmos reference at I/10} 1060 1380 0 0 0.2 0.2 {}
T {core loads and clamps} 1460 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 30 0 0 {name=l61 lab=a_p}
C {lab_pin.sym} 1480 0 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1520 -30 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l64 lab=vcc}
T {load 0.4 I, four times M1} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 230 0 0 {name=l65 lab=a_n}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 1520 170 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 1520 200 0 0 {name=l68 lab=vcc}
T {load 0.4 I} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=vcc}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=a_p}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=gnd}
T {bottom clamp at vcc - Vbe} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=vcc}
C {lab_pin.sym} 1520 630 0 0 {name=l75 lab=a_n}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=gnd}
T {bottom clamp} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=a_p}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=a_p}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=e_core}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=gnd}
T {top catch into the core emitters, holds the top near the base high level} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 970 0 0 {name=l81 lab=a_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l82 lab=a_n}
C {lab_pin.sym} 1520 1030 0 0 {name=l83 lab=e_core}
C {lab_pin.sym} 1520 1000 0 0 {name=l84 lab=gnd}
T {top catch} 1560 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1230 0 0 {name=l179 lab=a_p}
C {lab_pin.sym} 1480 1200 0 0 {name=l180 lab=pu}
C {lab_pin.sym} 1520 1170 0 0 {name=l181 lab=vcc}
C {lab_pin.sym} 1520 1200 0 0 {name=l182 lab=vcc}
T {fixed 15 uA into a_p only, so the core swing before the measured edge finishes at low itail while that edge slows} 1560 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1430 0 0 {name=l183 lab=pu}
C {lab_pin.sym} 1480 1400 0 0 {name=l184 lab=pu}
C {lab_pin.sym} 1520 1370 0 0 {name=l185 lab=vcc}
C {lab_pin.sym} 1520 1400 0 0 {name=l186 lab=vcc}
T {pmos reference for M6} 1560 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1500 1600 0 0 {name=Q23 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 1520 1570 0 0 {name=l187 lab=pu}
C {lab_pin.sym} 1480 1600 0 0 {name=l188 lab=nb}
C {lab_pin.sym} 1520 1630 0 0 {name=l189 lab=e_pu}
C {lab_pin.sym} 1520 1600 0 0 {name=l190 lab=gnd}
T {15 uA sink, hv because its collector sits one Vgs under vcc} 1560 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 1800 0 0 {name=R20 w=0.5e-6 l=1941.60e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l191 lab=e_pu}
C {lab_pin.sym} 1500 1830 0 0 {name=l192 lab=gnd}
T {26.7k for 15 uA, which must stay well below the 0.2 I clamp current at the lowest itune or a_p loses its bottom clamp} 1560 1780 0 0 0.2 0.2 {}
T {preamplifier} 1960 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l85 lab=p_n}
C {lab_pin.sym} 1980 0 0 0 {name=l86 lab=a_p}
C {lab_pin.sym} 2020 30 0 0 {name=l87 lab=e_pre}
C {lab_pin.sym} 2020 0 0 0 {name=l88 lab=gnd}
T {preamplifier at a fixed 0.65 mA restores the slope} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 0 {name=l89 lab=p_p}
C {lab_pin.sym} 1980 200 0 0 {name=l90 lab=a_n}
C {lab_pin.sym} 2020 230 0 0 {name=l91 lab=e_pre}
C {lab_pin.sym} 2020 200 0 0 {name=l92 lab=gnd}
T {preamplifier} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l93 lab=e_pre}
C {lab_pin.sym} 1980 400 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 2020 430 0 0 {name=l95 lab=e_pt}
C {lab_pin.sym} 2020 400 0 0 {name=l96 lab=gnd}
T {preamplifier tail} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 600 0 0 {name=R9 w=0.5e-6 l=35.12e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l97 lab=e_pt}
C {lab_pin.sym} 2000 630 0 0 {name=l98 lab=gnd}
T {500 ohm for 0.65 mA} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 800 0 0 {name=R10 w=1e-6 l=66.52e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 2000 830 0 0 {name=l100 lab=m}
T {common drop of 0.4 V keeps the output pair out of saturation} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 1000 0 0 {name=R11 w=0.5e-6 l=47.0e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l101 lab=m}
C {lab_pin.sym} 2000 1030 0 0 {name=l102 lab=p_p}
T {670 ohm for 0.44 V swing; the slower preamplifier delays both quads by about 5 ps, which sets the gap between the reset release and quad B off} 2060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 1200 0 0 {name=R12 w=0.5e-6 l=47.0e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l103 lab=m}
C {lab_pin.sym} 2000 1230 0 0 {name=l104 lab=p_n}
T {670 ohm load} 2060 1180 0 0 0.2 0.2 {}
T {regeneration} 2460 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l105 lab=p_p}
C {lab_pin.sym} 2480 0 0 0 {name=l106 lab=p_n}
C {lab_pin.sym} 2520 30 0 0 {name=l107 lab=e_x}
C {lab_pin.sym} 2520 0 0 0 {name=l108 lab=gnd}
T {cross-coupled pair at 0.19 mA adds gain so the edges follow itune less} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 200 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 170 0 0 {name=l109 lab=p_n}
C {lab_pin.sym} 2480 200 0 0 {name=l110 lab=p_p}
C {lab_pin.sym} 2520 230 0 0 {name=l111 lab=e_x}
C {lab_pin.sym} 2520 200 0 0 {name=l112 lab=gnd}
T {cross-coupled pair} 2560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 2500 400 0 0 {name=Q19 model=npn13G2v spiceprefix=X Nx=1 El=1.0}
C {lab_pin.sym} 2520 370 0 0 {name=l113 lab=e_x}
C {lab_pin.sym} 2480 400 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 2520 430 0 0 {name=l115 lab=e_xt}
C {lab_pin.sym} 2520 400 0 0 {name=l116 lab=gnd}
T {latch tail of about 0.1 mA, hv because its collector sits one Vbe under vcc} 2560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2500 600 0 0 {name=R13 w=0.5e-6 l=288.80e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l117 lab=e_xt}
C {lab_pin.sym} 2500 630 0 0 {name=l118 lab=gnd}
T {4k: at 0.2 mA the latch had a dc loop gain near 3 and was bistable wherever ngspice's gmin and source stepping took the preamplifier's drive away, which lost the operating point at fast_hot; at 0.1 mA its loop gain is near 1.5} 2560 580 0 0 0.2 0.2 {}
T {output} 2960 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l119 lab=trk_n}
C {lab_pin.sym} 2980 0 0 0 {name=l120 lab=p_p}
C {lab_pin.sym} 3020 30 0 0 {name=l121 lab=e_out}
C {lab_pin.sym} 3020 0 0 0 {name=l122 lab=gnd}
T {output pair, fixed tail} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 170 0 0 {name=l123 lab=trk_p}
C {lab_pin.sym} 2980 200 0 0 {name=l124 lab=p_n}
C {lab_pin.sym} 3020 230 0 0 {name=l125 lab=e_out}
C {lab_pin.sym} 3020 200 0 0 {name=l126 lab=gnd}
T {output pair} 3060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 400 0 0 {name=R14 w=0.75e-6 l=14.35e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l127 lab=vquad}
C {lab_pin.sym} 3000 430 0 0 {name=l128 lab=trk_p}
T {143 ohm from vquad, 0.3 V swing} 3060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 600 0 0 {name=R15 w=0.75e-6 l=14.35e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l129 lab=vquad}
C {lab_pin.sym} 3000 630 0 0 {name=l130 lab=trk_n}
T {215 ohm load} 3060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=M4 l=0.13u w=16.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.35p as=4.7p pd=16.78u ps=33.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 770 0 0 {name=l131 lab=e_nt}
C {lab_pin.sym} 2980 800 0 0 {name=l132 lab=ng}
C {lab_pin.sym} 3020 830 0 0 {name=l133 lab=gnd}
C {lab_pin.sym} 3020 800 0 0 {name=l134 lab=gnd}
T {output tail, about 2.1 mA, so the quads turn off fast enough for the 20 ps settling allowance} 3060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 1000 0 0 {name=R19 w=1.5e-6 l=13.13e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l135 lab=e_out}
C {lab_pin.sym} 3000 1030 0 0 {name=l136 lab=e_nt}
T {100 ohm takes 0.15 V so M4 stays under 1.3 V at fast_hot} 3060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.348p as=0.348p pd=2.98u ps=2.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 1170 0 0 {name=l137 lab=ng}
C {lab_pin.sym} 2980 1200 0 0 {name=l138 lab=ng}
C {lab_pin.sym} 3020 1230 0 0 {name=l139 lab=gnd}
C {lab_pin.sym} 3020 1200 0 0 {name=l140 lab=gnd}
T {nmos reference, ratio 9} 3060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 1400 0 0 {name=R16 w=0.5e-6 l=1164.40e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1370 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 3000 1430 0 0 {name=l142 lab=ng}
T {sets the reference from vcc} 3060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1600 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1570 0 0 {name=l143 lab=ng}
C {lab_pin.sym} 3000 1630 0 0 {name=l144 lab=gnd}
T {decoupling} 3060 1580 0 0 0.2 0.2 {}
T {bias} 3460 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l145 lab=nb}
C {lab_pin.sym} 3480 0 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 3520 30 0 0 {name=l147 lab=e_b}
C {lab_pin.sym} 3520 0 0 0 {name=l148 lab=gnd}
T {npn bias diode, about 0.19 mA} 3560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 200 0 0 {name=R17 w=0.5e-6 l=144.40e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 170 0 0 {name=l149 lab=e_b}
C {lab_pin.sym} 3500 230 0 0 {name=l150 lab=gnd}
T {2k, every nb tail copies this drop} 3560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 400 0 0 {name=R18 w=0.5e-6 l=508.69e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 370 0 0 {name=l151 lab=vcc}
C {lab_pin.sym} 3500 430 0 0 {name=l152 lab=nb}
T {7k from vcc} 3560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 600 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l153 lab=nb}
C {lab_pin.sym} 3500 630 0 0 {name=l154 lab=gnd}
T {decoupling} 3560 580 0 0 0.2 0.2 {}
T {wire loads} 3960 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l155 lab=a_p}
C {lab_pin.sym} 4000 30 0 0 {name=l156 lab=gnd}
T {core node wire} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 170 0 0 {name=l157 lab=a_n}
C {lab_pin.sym} 4000 230 0 0 {name=l158 lab=gnd}
T {core node wire} 4060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 400 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l159 lab=p_p}
C {lab_pin.sym} 4000 430 0 0 {name=l160 lab=gnd}
T {preamplifier wire} 4060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 600 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l161 lab=p_n}
C {lab_pin.sym} 4000 630 0 0 {name=l162 lab=gnd}
T {preamplifier wire} 4060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 800 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 770 0 0 {name=l163 lab=trk_p}
C {lab_pin.sym} 4000 830 0 0 {name=l164 lab=gnd}
T {trk wire to the quads} 4060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1000 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4000 970 0 0 {name=l165 lab=trk_n}
C {lab_pin.sym} 4000 1030 0 0 {name=l166 lab=gnd}
T {trk wire to the quads} 4060 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1170 0 0 {name=l167 lab=b_p}
C {lab_pin.sym} 4000 1230 0 0 {name=l168 lab=gnd}
T {shift wire} 4060 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1400 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1370 0 0 {name=l169 lab=b_n}
C {lab_pin.sym} 4000 1430 0 0 {name=l170 lab=gnd}
T {shift wire} 4060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1600 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1570 0 0 {name=l171 lab=e_p}
C {lab_pin.sym} 4000 1630 0 0 {name=l172 lab=gnd}
T {follower wire} 4060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1800 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1770 0 0 {name=l173 lab=e_n}
C {lab_pin.sym} 4000 1830 0 0 {name=l174 lab=gnd}
T {follower wire} 4060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 2000 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 1970 0 0 {name=l175 lab=e_core}
C {lab_pin.sym} 4000 2030 0 0 {name=l176 lab=gnd}
T {core emitter wire} 4060 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 2200 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 2170 0 0 {name=l177 lab=e_out}
C {lab_pin.sym} 4000 2230 0 0 {name=l178 lab=gnd}
T {output emitter wire} 4060 2180 0 0 0.2 0.2 {}
