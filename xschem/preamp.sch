v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
preamp.sch  chopped folded-cascode charge preamplifier
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -150 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -150 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -150 -260 0 0 {name=p3 lab=inp}
C {iopin.sym} -150 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -150 -220 0 0 {name=p5 lab=exc}
C {ipin.sym} -150 -200 0 0 {name=p6 lab=rst}
C {ipin.sym} -150 -180 0 0 {name=p7 lab=swap}
C {ipin.sym} -150 -160 0 0 {name=p8 lab=chop}
C {ipin.sym} -150 -140 0 0 {name=p9 lab=pd}
C {iopin.sym} -150 -120 0 0 {name=p10 lab=ib}
C {ipin.sym} -150 -100 0 0 {name=p11 lab=vcm}
C {ipin.sym} -150 -80 0 0 {name=p12 lab=vcmi}
C {opin.sym} -150 -60 0 0 {name=p13 lab=outp}
C {opin.sym} -150 -40 0 0 {name=p14 lab=outn}
T {Bias from ib} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {5 uA reference diode, long for matching} 90 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB1 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdda}
T {half reference for the sink bias} 90 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 l=6u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {sink reference, 1/6.4 of MN3} 90 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB2 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=ncas}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdda}
T {1.25 uA into the cascode diode} 90 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=ncas}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vss}
T {weak diode sets ncas near 0.57 V} 90 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=pcas}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=vss}
T {1.25 uA out of the pcas diode} 90 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP0 l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=pcas}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=pcas}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=vdda}
T {weak diode sets pcas near 0.48 V} 90 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MT l=2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=vdda}
T {tail, 28 uA = 5.6 x reference} 90 1390 0 0 0.15 0.15 {}
T {Input pair and folded cascode} 860 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=fa}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=tail}
T {80 um2 for flicker, weak inversion for gm} 990 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=fb}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=tail}
T {matched to M1} 990 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN3 l=6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l41 lab=fa}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 920 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l44 lab=vss}
T {18 uA sink, strong inversion for low gm} 990 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN4 l=6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l45 lab=fb}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 920 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l48 lab=vss}
T {matched to MN3} 990 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l49 lab=von}
C {lab_pin.sym} 880 800 0 0 {name=l50 lab=ncas}
C {lab_pin.sym} 920 830 0 1 {name=l51 lab=fa}
C {lab_pin.sym} 920 800 0 1 {name=l52 lab=vss}
T {4 uA cascode, low Vdsat for swing} 990 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l53 lab=vop}
C {lab_pin.sym} 880 1000 0 0 {name=l54 lab=ncas}
C {lab_pin.sym} 920 1030 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 920 1000 0 1 {name=l56 lab=vss}
T {matched to MN5} 990 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP3 l=4u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 880 1200 0 0 {name=l58 lab=ctl}
C {lab_pin.sym} 920 1230 0 1 {name=l59 lab=ta}
C {lab_pin.sym} 920 1200 0 1 {name=l60 lab=vdda}
T {top source, balances MN5 with ctl at ib} 990 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MP4 l=4u w=7.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 880 1400 0 0 {name=l62 lab=ctl}
C {lab_pin.sym} 920 1430 0 1 {name=l63 lab=tb}
C {lab_pin.sym} 920 1400 0 1 {name=l64 lab=vdda}
T {matched to MP3} 990 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=MP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l65 lab=ta}
C {lab_pin.sym} 880 1600 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 920 1630 0 1 {name=l67 lab=von}
C {lab_pin.sym} 920 1600 0 1 {name=l68 lab=vdda}
T {top cascode, low Vdsat for swing} 990 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l69 lab=tb}
C {lab_pin.sym} 880 1800 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 920 1830 0 1 {name=l71 lab=vop}
C {lab_pin.sym} 920 1800 0 1 {name=l72 lab=vdda}
T {matched to MP5} 990 1790 0 0 0.15 0.15 {}
T {Feedback and reset} 1760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cf1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l73 lab=inp}
C {lab_pin.sym} 1800 30 0 1 {name=l74 lab=von}
T {C_f 600 fF sets 1.2 V x dcap / C_f} 1890 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=Cf2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 1800 230 0 1 {name=l76 lab=vop}
T {matched to Cf1} 1890 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l77 lab=inp}
C {lab_pin.sym} 1780 400 0 0 {name=l78 lab=rsti}
C {lab_pin.sym} 1820 430 0 1 {name=l79 lab=vcmi}
C {lab_pin.sym} 1820 400 0 1 {name=l80 lab=vss}
T {input reset to vcmi, long channel} 1890 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l81 lab=inn}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=rsti}
C {lab_pin.sym} 1820 630 0 1 {name=l83 lab=vcmi}
C {lab_pin.sym} 1820 600 0 1 {name=l84 lab=vss}
T {matched to MN10} 1890 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MN8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l85 lab=von}
C {lab_pin.sym} 1780 800 0 0 {name=l86 lab=rsti}
C {lab_pin.sym} 1820 830 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 1820 800 0 1 {name=l88 lab=vss}
T {output reset at vcm, long channel} 1890 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MP8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 1780 1000 0 0 {name=l90 lab=rstb}
C {lab_pin.sym} 1820 1030 0 1 {name=l91 lab=von}
C {lab_pin.sym} 1820 1000 0 1 {name=l92 lab=vdda}
T {pmos half of the gate at vcm} 1890 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MN9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l93 lab=vop}
C {lab_pin.sym} 1780 1200 0 0 {name=l94 lab=rsti}
C {lab_pin.sym} 1820 1230 0 1 {name=l95 lab=vcm}
C {lab_pin.sym} 1820 1200 0 1 {name=l96 lab=vss}
T {matched to MN8} 1890 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MP9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 1780 1400 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 1820 1430 0 1 {name=l99 lab=vop}
C {lab_pin.sym} 1820 1400 0 1 {name=l100 lab=vdda}
T {matched to MP8} 1890 1390 0 0 0.15 0.15 {}
T {Switched-capacitor CMFB} 2660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=Ccm1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l101 lab=von}
C {lab_pin.sym} 2700 30 0 1 {name=l102 lab=ctl}
T {100 fF, light load on the outputs} 2790 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 200 0 0 {name=Ccm2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 1 {name=l103 lab=vop}
C {lab_pin.sym} 2700 230 0 1 {name=l104 lab=ctl}
T {matched to Ccm1} 2790 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=MN7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l105 lab=ctl}
C {lab_pin.sym} 2680 400 0 0 {name=l106 lab=rsti}
C {lab_pin.sym} 2720 430 0 1 {name=l107 lab=ib}
C {lab_pin.sym} 2720 400 0 1 {name=l108 lab=vss}
T {narrow, sees 1.3 V in power-down} 2790 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MP7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l109 lab=ib}
C {lab_pin.sym} 2680 600 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 2720 630 0 1 {name=l111 lab=ctl}
C {lab_pin.sym} 2720 600 0 1 {name=l112 lab=vdda}
T {pmos half carries the refresh near 0.64 V} 2790 590 0 0 0.15 0.15 {}
T {Baseline capacitors and swap} 3560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=Cb1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l113 lab=tb1}
C {lab_pin.sym} 3600 30 0 1 {name=l114 lab=bp1}
T {C_b 1 pF matches the rest sense capacitor} 3690 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 200 0 0 {name=Cb2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 170 0 1 {name=l115 lab=tb2}
C {lab_pin.sym} 3600 230 0 1 {name=l116 lab=bp2}
T {matched to Cb1} 3690 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MN12 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l117 lab=inp}
C {lab_pin.sym} 3580 400 0 0 {name=l118 lab=swapb}
C {lab_pin.sym} 3620 430 0 1 {name=l119 lab=tb1}
C {lab_pin.sym} 3620 400 0 1 {name=l120 lab=vss}
T {6 um keeps tb above 0 V on an edge} 3690 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=MN13 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l121 lab=inn}
C {lab_pin.sym} 3580 600 0 0 {name=l122 lab=swapb}
C {lab_pin.sym} 3620 630 0 1 {name=l123 lab=tb2}
C {lab_pin.sym} 3620 600 0 1 {name=l124 lab=vss}
T {matched to MN12} 3690 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MN14 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l125 lab=inn}
C {lab_pin.sym} 3580 800 0 0 {name=l126 lab=swapi}
C {lab_pin.sym} 3620 830 0 1 {name=l127 lab=tb1}
C {lab_pin.sym} 3620 800 0 1 {name=l128 lab=vss}
T {matched to MN12} 3690 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1000 0 0 {name=MN15 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 1 {name=l129 lab=inp}
C {lab_pin.sym} 3580 1000 0 0 {name=l130 lab=swapi}
C {lab_pin.sym} 3620 1030 0 1 {name=l131 lab=tb2}
C {lab_pin.sym} 3620 1000 0 1 {name=l132 lab=vss}
T {matched to MN12} 3690 990 0 0 0.15 0.15 {}
T {Baseline drivers, NOR of exc and pd} 4460 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MP10 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 4480 0 0 0 {name=l134 lab=pdi}
C {lab_pin.sym} 4520 30 0 1 {name=l135 lab=nx1}
C {lab_pin.sym} 4520 0 0 1 {name=l136 lab=vdda}
T {power-down gate, long for leakage} 4590 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 200 0 0 {name=MP11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 170 0 1 {name=l137 lab=nx1}
C {lab_pin.sym} 4480 200 0 0 {name=l138 lab=exc}
C {lab_pin.sym} 4520 230 0 1 {name=l139 lab=bp1}
C {lab_pin.sym} 4520 200 0 1 {name=l140 lab=vdda}
T {edge within a few ns of the sensor} 4590 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 400 0 0 {name=MN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 370 0 1 {name=l141 lab=bp1}
C {lab_pin.sym} 4480 400 0 0 {name=l142 lab=exc}
C {lab_pin.sym} 4520 430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 4520 400 0 1 {name=l144 lab=vss}
T {edge within a few ns of the sensor} 4590 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=MN17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l145 lab=bp1}
C {lab_pin.sym} 4480 600 0 0 {name=l146 lab=pdi}
C {lab_pin.sym} 4520 630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 4520 600 0 1 {name=l148 lab=vss}
T {holds bp1 low in power-down} 4590 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 800 0 0 {name=MP12 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 770 0 1 {name=l149 lab=vdda}
C {lab_pin.sym} 4480 800 0 0 {name=l150 lab=pdi}
C {lab_pin.sym} 4520 830 0 1 {name=l151 lab=nx2}
C {lab_pin.sym} 4520 800 0 1 {name=l152 lab=vdda}
T {matched to MP10} 4590 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1000 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 970 0 1 {name=l153 lab=nx2}
C {lab_pin.sym} 4480 1000 0 0 {name=l154 lab=exc}
C {lab_pin.sym} 4520 1030 0 1 {name=l155 lab=bp2}
C {lab_pin.sym} 4520 1000 0 1 {name=l156 lab=vdda}
T {matched to MP11} 4590 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1200 0 0 {name=MN18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 1 {name=l157 lab=bp2}
C {lab_pin.sym} 4480 1200 0 0 {name=l158 lab=exc}
C {lab_pin.sym} 4520 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 4520 1200 0 1 {name=l160 lab=vss}
T {matched to MN16} 4590 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1400 0 0 {name=MN19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1370 0 1 {name=l161 lab=bp2}
C {lab_pin.sym} 4480 1400 0 0 {name=l162 lab=pdi}
C {lab_pin.sym} 4520 1430 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 4520 1400 0 1 {name=l164 lab=vss}
T {matched to MN17} 4590 1390 0 0 0.15 0.15 {}
T {Output demodulator} 5360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MN20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 5380 0 0 0 {name=l166 lab=chopi}
C {lab_pin.sym} 5420 30 0 1 {name=l167 lab=vop}
C {lab_pin.sym} 5420 0 0 1 {name=l168 lab=vss}
T {long channel at vcm, few kOhm} 5490 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 200 0 0 {name=MP20 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l169 lab=vop}
C {lab_pin.sym} 5380 200 0 0 {name=l170 lab=chopb}
C {lab_pin.sym} 5420 230 0 1 {name=l171 lab=outp}
C {lab_pin.sym} 5420 200 0 1 {name=l172 lab=vdda}
T {pmos half of the gate} 5490 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MN21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 370 0 1 {name=l173 lab=outn}
C {lab_pin.sym} 5380 400 0 0 {name=l174 lab=chopi}
C {lab_pin.sym} 5420 430 0 1 {name=l175 lab=von}
C {lab_pin.sym} 5420 400 0 1 {name=l176 lab=vss}
T {matched to MN20} 5490 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 600 0 0 {name=MP21 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 570 0 1 {name=l177 lab=von}
C {lab_pin.sym} 5380 600 0 0 {name=l178 lab=chopb}
C {lab_pin.sym} 5420 630 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 5420 600 0 1 {name=l180 lab=vdda}
T {matched to MP20} 5490 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 800 0 0 {name=MN22 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 770 0 1 {name=l181 lab=outp}
C {lab_pin.sym} 5380 800 0 0 {name=l182 lab=chopb}
C {lab_pin.sym} 5420 830 0 1 {name=l183 lab=von}
C {lab_pin.sym} 5420 800 0 1 {name=l184 lab=vss}
T {matched to MN20} 5490 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1000 0 0 {name=MP22 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 970 0 1 {name=l185 lab=von}
C {lab_pin.sym} 5380 1000 0 0 {name=l186 lab=chopi}
C {lab_pin.sym} 5420 1030 0 1 {name=l187 lab=outp}
C {lab_pin.sym} 5420 1000 0 1 {name=l188 lab=vdda}
T {matched to MP20} 5490 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1200 0 0 {name=MN23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 1170 0 1 {name=l189 lab=outn}
C {lab_pin.sym} 5380 1200 0 0 {name=l190 lab=chopb}
C {lab_pin.sym} 5420 1230 0 1 {name=l191 lab=vop}
C {lab_pin.sym} 5420 1200 0 1 {name=l192 lab=vss}
T {matched to MN20} 5490 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1400 0 0 {name=MP23 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1370 0 1 {name=l193 lab=vop}
C {lab_pin.sym} 5380 1400 0 0 {name=l194 lab=chopi}
C {lab_pin.sym} 5420 1430 0 1 {name=l195 lab=outn}
C {lab_pin.sym} 5420 1400 0 1 {name=l196 lab=vdda}
T {matched to MP20} 5490 1390 0 0 0.15 0.15 {}
T {Control receivers} 6260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 0 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l197 lab=rstb}
C {lab_pin.sym} 6280 0 0 0 {name=l198 lab=rst}
C {lab_pin.sym} 6320 30 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 6320 0 0 1 {name=l200 lab=vss}
T {minimum length leaks least} 6390 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 200 0 0 {name=MP24 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 170 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} 6280 200 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 6320 230 0 1 {name=l203 lab=rstb}
C {lab_pin.sym} 6320 200 0 1 {name=l204 lab=vdda}
T {long pmos leaks least} 6390 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 400 0 0 {name=MN25 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 370 0 1 {name=l205 lab=rsti}
C {lab_pin.sym} 6280 400 0 0 {name=l206 lab=rstb}
C {lab_pin.sym} 6320 430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 6320 400 0 1 {name=l208 lab=vss}
T {drives switch gates in about 10 ns} 6390 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 600 0 0 {name=MP25 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 570 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 6280 600 0 0 {name=l210 lab=rstb}
C {lab_pin.sym} 6320 630 0 1 {name=l211 lab=rsti}
C {lab_pin.sym} 6320 600 0 1 {name=l212 lab=vdda}
T {drives switch gates in about 10 ns} 6390 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 800 0 0 {name=MN26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 770 0 1 {name=l213 lab=swapb}
C {lab_pin.sym} 6280 800 0 0 {name=l214 lab=swap}
C {lab_pin.sym} 6320 830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 6320 800 0 1 {name=l216 lab=vss}
T {minimum length leaks least} 6390 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1000 0 0 {name=MP26 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 970 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 6280 1000 0 0 {name=l218 lab=swap}
C {lab_pin.sym} 6320 1030 0 1 {name=l219 lab=nsw1}
C {lab_pin.sym} 6320 1000 0 1 {name=l220 lab=vdda}
T {doubled for the series pair, long for leakage} 6390 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1200 0 0 {name=MN27 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1170 0 1 {name=l221 lab=swapi}
C {lab_pin.sym} 6280 1200 0 0 {name=l222 lab=swapb}
C {lab_pin.sym} 6320 1230 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 6320 1200 0 1 {name=l224 lab=vss}
T {drives switch gates in about 10 ns} 6390 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1400 0 0 {name=MP27 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 1370 0 1 {name=l225 lab=vdda}
C {lab_pin.sym} 6280 1400 0 0 {name=l226 lab=swapb}
C {lab_pin.sym} 6320 1430 0 1 {name=l227 lab=nsw2}
C {lab_pin.sym} 6320 1400 0 1 {name=l228 lab=vdda}
T {doubled for the series pair, gates in about 10 ns} 6390 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 1600 0 0 {name=MN28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1570 0 1 {name=l229 lab=chopb}
C {lab_pin.sym} 6280 1600 0 0 {name=l230 lab=chop}
C {lab_pin.sym} 6320 1630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 6320 1600 0 1 {name=l232 lab=vss}
T {minimum length leaks least} 6390 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1800 0 0 {name=MP28 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 1770 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} 6280 1800 0 0 {name=l234 lab=chop}
C {lab_pin.sym} 6320 1830 0 1 {name=l235 lab=nch1}
C {lab_pin.sym} 6320 1800 0 1 {name=l236 lab=vdda}
T {doubled for the series pair, long for leakage} 6390 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 2000 0 0 {name=MN29 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 1970 0 1 {name=l237 lab=chopi}
C {lab_pin.sym} 6280 2000 0 0 {name=l238 lab=chopb}
C {lab_pin.sym} 6320 2030 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 6320 2000 0 1 {name=l240 lab=vss}
T {drives switch gates in about 10 ns} 6390 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 2200 0 0 {name=MP29 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 2170 0 1 {name=l241 lab=vdda}
C {lab_pin.sym} 6280 2200 0 0 {name=l242 lab=chopb}
C {lab_pin.sym} 6320 2230 0 1 {name=l243 lab=nch2}
C {lab_pin.sym} 6320 2200 0 1 {name=l244 lab=vdda}
T {doubled for the series pair, gates in about 10 ns} 6390 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 2400 0 0 {name=MN30 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 2370 0 1 {name=l245 lab=pdb}
C {lab_pin.sym} 6280 2400 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 6320 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 6320 2400 0 1 {name=l248 lab=vss}
T {on through power-down} 6390 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 2600 0 0 {name=MP30 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 2570 0 1 {name=l249 lab=vdda}
C {lab_pin.sym} 6280 2600 0 0 {name=l250 lab=pd}
C {lab_pin.sym} 6320 2630 0 1 {name=l251 lab=pdb}
C {lab_pin.sym} 6320 2600 0 1 {name=l252 lab=vdda}
T {long pmos leaks least} 6390 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 2800 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 2770 0 1 {name=l253 lab=pdi}
C {lab_pin.sym} 6280 2800 0 0 {name=l254 lab=pdb}
C {lab_pin.sym} 6320 2830 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 6320 2800 0 1 {name=l256 lab=vss}
T {minimum length leaks least} 6390 2790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 3000 0 0 {name=MP31 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 2970 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} 6280 3000 0 0 {name=l258 lab=pdb}
C {lab_pin.sym} 6320 3030 0 1 {name=l259 lab=pdi}
C {lab_pin.sym} 6320 3000 0 1 {name=l260 lab=vdda}
T {drives switch gates in about 10 ns} 6390 2990 0 0 0.15 0.15 {}
T {Power-down gating of swap and chop} 6710 -120 0 0 0.3 0.3 {}
T {The swap and chop receivers are NOR gates with pdi, so that every swap and} 6710 -80 0 0 0.15 0.15 {}
T {demodulator switch is off in power-down and no switch gate sees 1.3 V.} 6710 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 0 0 0 {name=MP39 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 -30 0 1 {name=l309 lab=nsw1}
C {lab_pin.sym} 6730 0 0 0 {name=l310 lab=pdi}
C {lab_pin.sym} 6770 30 0 1 {name=l311 lab=swapb}
C {lab_pin.sym} 6770 0 0 1 {name=l312 lab=vdda}
T {matched to MP26} 6840 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 200 0 0 {name=MN39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 170 0 1 {name=l313 lab=swapb}
C {lab_pin.sym} 6730 200 0 0 {name=l314 lab=pdi}
C {lab_pin.sym} 6770 230 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 6770 200 0 1 {name=l316 lab=vss}
T {minimum, holds a gate line low} 6840 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 400 0 0 {name=MP40 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 370 0 1 {name=l317 lab=nsw2}
C {lab_pin.sym} 6730 400 0 0 {name=l318 lab=pdi}
C {lab_pin.sym} 6770 430 0 1 {name=l319 lab=swapi}
C {lab_pin.sym} 6770 400 0 1 {name=l320 lab=vdda}
T {matched to MP27} 6840 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 600 0 0 {name=MN40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 570 0 1 {name=l321 lab=swapi}
C {lab_pin.sym} 6730 600 0 0 {name=l322 lab=pdi}
C {lab_pin.sym} 6770 630 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 6770 600 0 1 {name=l324 lab=vss}
T {minimum, holds a gate line low} 6840 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 800 0 0 {name=MP41 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 770 0 1 {name=l325 lab=nch1}
C {lab_pin.sym} 6730 800 0 0 {name=l326 lab=pdi}
C {lab_pin.sym} 6770 830 0 1 {name=l327 lab=chopb}
C {lab_pin.sym} 6770 800 0 1 {name=l328 lab=vdda}
T {matched to MP28} 6840 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 1000 0 0 {name=MN41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 970 0 1 {name=l329 lab=chopb}
C {lab_pin.sym} 6730 1000 0 0 {name=l330 lab=pdi}
C {lab_pin.sym} 6770 1030 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 6770 1000 0 1 {name=l332 lab=vss}
T {minimum, holds a gate line low} 6840 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6750 1200 0 0 {name=MP42 l=1u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6770 1170 0 1 {name=l333 lab=nch2}
C {lab_pin.sym} 6730 1200 0 0 {name=l334 lab=pdi}
C {lab_pin.sym} 6770 1230 0 1 {name=l335 lab=chopi}
C {lab_pin.sym} 6770 1200 0 1 {name=l336 lab=vdda}
T {matched to MP29} 6840 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6750 1400 0 0 {name=MN42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6770 1370 0 1 {name=l337 lab=chopi}
C {lab_pin.sym} 6730 1400 0 0 {name=l338 lab=pdi}
C {lab_pin.sym} 6770 1430 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 6770 1400 0 1 {name=l340 lab=vss}
T {minimum, holds a gate line low} 6840 1390 0 0 0.15 0.15 {}
T {Power-down clamps} 7160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 0 0 0 {name=MP32 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 7180 0 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 7220 30 0 1 {name=l263 lab=ib}
C {lab_pin.sym} 7220 0 0 1 {name=l264 lab=vdda}
T {mirror gates to vdda, long for leakage} 7290 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 200 0 0 {name=MN33 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l265 lab=ctl}
C {lab_pin.sym} 7180 200 0 0 {name=l266 lab=pdi}
C {lab_pin.sym} 7220 230 0 1 {name=l267 lab=von}
C {lab_pin.sym} 7220 200 0 1 {name=l268 lab=vss}
T {ctl to von, off at -0.6 V Vgs, no drift} 7290 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 400 0 0 {name=MP34 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 370 0 1 {name=l269 lab=vdda}
C {lab_pin.sym} 7180 400 0 0 {name=l270 lab=pdb}
C {lab_pin.sym} 7220 430 0 1 {name=l271 lab=pcas}
C {lab_pin.sym} 7220 400 0 1 {name=l272 lab=vdda}
T {cascode gate to vdda} 7290 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 600 0 0 {name=MN35 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 570 0 1 {name=l273 lab=von}
C {lab_pin.sym} 7180 600 0 0 {name=l274 lab=pdi}
C {lab_pin.sym} 7220 630 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 7220 600 0 1 {name=l276 lab=vss}
T {output to vss with ctl} 7290 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 800 0 0 {name=MN36 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 770 0 1 {name=l277 lab=vop}
C {lab_pin.sym} 7180 800 0 0 {name=l278 lab=pdi}
C {lab_pin.sym} 7220 830 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 7220 800 0 1 {name=l280 lab=vss}
T {matched to MN35} 7290 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1000 0 0 {name=MN37 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 970 0 1 {name=l281 lab=nb}
C {lab_pin.sym} 7180 1000 0 0 {name=l282 lab=pdi}
C {lab_pin.sym} 7220 1030 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 7220 1000 0 1 {name=l284 lab=vss}
T {sink gate to vss} 7290 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1200 0 0 {name=MN38 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 1170 0 1 {name=l285 lab=ncas}
C {lab_pin.sym} 7180 1200 0 0 {name=l286 lab=pdi}
C {lab_pin.sym} 7220 1230 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 7220 1200 0 1 {name=l288 lab=vss}
T {cascode gate to vss} 7290 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 30 0 1 {name=l290 lab=vss}
T {routing estimate} 8190 -10 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 230 0 1 {name=l292 lab=vss}
T {routing estimate} 8190 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 430 0 1 {name=l294 lab=vss}
T {routing estimate} 8190 390 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 630 0 1 {name=l296 lab=vss}
T {routing estimate} 8190 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 830 0 1 {name=l298 lab=vss}
T {routing estimate} 8190 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 1030 0 1 {name=l300 lab=vss}
T {routing estimate} 8190 990 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 1230 0 1 {name=l302 lab=vss}
T {routing estimate} 8190 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 1430 0 1 {name=l304 lab=vss}
T {routing estimate} 8190 1390 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 1630 0 1 {name=l306 lab=vss}
T {routing estimate} 8190 1590 0 0 0.15 0.15 {}
C {lab_pin.sym} 8100 1830 0 1 {name=l308 lab=vss}
T {routing estimate} 8190 1790 0 0 0.15 0.15 {}
