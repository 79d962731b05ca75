v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator.sch  Chopped two-stage Miller integrator with input resistors
------------------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -180 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -70 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} 150 -500 0 0 {name=p4 lab=inn}
C {ipin.sym} 260 -500 0 0 {name=p5 lab=ph1}
C {ipin.sym} 370 -500 0 0 {name=p6 lab=chop}
C {ipin.sym} 480 -500 0 0 {name=p7 lab=irst}
C {ipin.sym} -180 -460 0 0 {name=p8 lab=pd}
C {iopin.sym} -70 -460 0 0 {name=p9 lab=ib}
C {iopin.sym} 40 -460 0 0 {name=p10 lab=vcm}
C {iopin.sym} 150 -460 0 0 {name=p11 lab=sump}
C {iopin.sym} 260 -460 0 0 {name=p12 lab=sumn}
C {opin.sym} 370 -460 0 0 {name=p13 lab=outp}
C {opin.sym} 480 -460 0 0 {name=p14 lab=outn}
T {Control receivers} -150 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MIPD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vss}
T {pd receiver} -20 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -320 0 0 {name=MIPD1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 -320 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 -290 0 1 {name=l7 lab=pd_b}
C {lab_pin.sym} 280 -320 0 1 {name=l8 lab=vdda}
T {long L, off in power-down} 240 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=MIPD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -350 0 1 {name=l9 lab=pd_on}
C {lab_pin.sym} 500 -320 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 540 -290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 -320 0 1 {name=l12 lab=vss}
T {pd buffer} 500 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -320 0 0 {name=MIPD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -350 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 760 -320 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 800 -290 0 1 {name=l15 lab=pd_on}
C {lab_pin.sym} 800 -320 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -320 0 0 {name=MIPH1PA l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1020 -320 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 1060 -290 0 1 {name=l19 lab=iph1_m}
C {lab_pin.sym} 1060 -320 0 1 {name=l20 lab=vdda}
T {ph1 NOR pd, both outputs low in pd} 1020 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -320 0 0 {name=MIPH1PB l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l21 lab=iph1_m}
C {lab_pin.sym} 1280 -320 0 0 {name=l22 lab=pd_on}
C {lab_pin.sym} 1320 -290 0 1 {name=l23 lab=ph1_b}
C {lab_pin.sym} 1320 -320 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -320 0 0 {name=MIPH1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 1 {name=l25 lab=ph1_b}
C {lab_pin.sym} 1540 -320 0 0 {name=l26 lab=ph1}
C {lab_pin.sym} 1580 -290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 -320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -320 0 0 {name=MIPH1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -350 0 1 {name=l29 lab=ph1_b}
C {lab_pin.sym} 1800 -320 0 0 {name=l30 lab=pd_on}
C {lab_pin.sym} 1840 -290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 -320 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIPH2PA l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=ph1_b}
C {lab_pin.sym} 20 -70 0 1 {name=l35 lab=iph2_m}
C {lab_pin.sym} 20 -100 0 1 {name=l36 lab=vdda}
T {ph1_b NOR pd} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MIPH2PB l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l37 lab=iph2_m}
C {lab_pin.sym} 240 -100 0 0 {name=l38 lab=pd_on}
C {lab_pin.sym} 280 -70 0 1 {name=l39 lab=ph1_on}
C {lab_pin.sym} 280 -100 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MIPH2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l41 lab=ph1_on}
C {lab_pin.sym} 500 -100 0 0 {name=l42 lab=ph1_b}
C {lab_pin.sym} 540 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=MIPH2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l45 lab=ph1_on}
C {lab_pin.sym} 760 -100 0 0 {name=l46 lab=pd_on}
C {lab_pin.sym} 800 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -100 0 0 {name=MICH1PA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1020 -100 0 0 {name=l50 lab=chop}
C {lab_pin.sym} 1060 -70 0 1 {name=l51 lab=ich1_m}
C {lab_pin.sym} 1060 -100 0 1 {name=l52 lab=vdda}
T {chop NOR pd, drives both choppers} 1020 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MICH1PB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l53 lab=ich1_m}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 lab=pd_on}
C {lab_pin.sym} 1320 -70 0 1 {name=l55 lab=chop_b}
C {lab_pin.sym} 1320 -100 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MICH1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l57 lab=chop_b}
C {lab_pin.sym} 1540 -100 0 0 {name=l58 lab=chop}
C {lab_pin.sym} 1580 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -100 0 0 {name=MICH1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=l61 lab=chop_b}
C {lab_pin.sym} 1800 -100 0 0 {name=l62 lab=pd_on}
C {lab_pin.sym} 1840 -70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 -100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MICH2PA l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} -20 120 0 0 {name=l66 lab=chop_b}
C {lab_pin.sym} 20 150 0 1 {name=l67 lab=ich2_m}
C {lab_pin.sym} 20 120 0 1 {name=l68 lab=vdda}
T {chop_b NOR pd} -20 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MICH2PB l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l69 lab=ich2_m}
C {lab_pin.sym} 240 120 0 0 {name=l70 lab=pd_on}
C {lab_pin.sym} 280 150 0 1 {name=l71 lab=chop_on}
C {lab_pin.sym} 280 120 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MICH2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l73 lab=chop_on}
C {lab_pin.sym} 500 120 0 0 {name=l74 lab=chop_b}
C {lab_pin.sym} 540 150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=MICH2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l77 lab=chop_on}
C {lab_pin.sym} 760 120 0 0 {name=l78 lab=pd_on}
C {lab_pin.sym} 800 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 120 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=MIRS1PA l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1020 120 0 0 {name=l82 lab=irst}
C {lab_pin.sym} 1060 150 0 1 {name=l83 lab=irs1_m}
C {lab_pin.sym} 1060 120 0 1 {name=l84 lab=vdda}
T {irst NOR pd} 1020 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=MIRS1PB l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l85 lab=irs1_m}
C {lab_pin.sym} 1280 120 0 0 {name=l86 lab=pd_on}
C {lab_pin.sym} 1320 150 0 1 {name=l87 lab=irst_b}
C {lab_pin.sym} 1320 120 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=MIRS1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l89 lab=irst_b}
C {lab_pin.sym} 1540 120 0 0 {name=l90 lab=irst}
C {lab_pin.sym} 1580 150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 120 0 0 {name=MIRS1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 90 0 1 {name=l93 lab=irst_b}
C {lab_pin.sym} 1800 120 0 0 {name=l94 lab=pd_on}
C {lab_pin.sym} 1840 150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1840 120 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MIRS2PA l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} -20 340 0 0 {name=l98 lab=irst_b}
C {lab_pin.sym} 20 370 0 1 {name=l99 lab=irs2_m}
C {lab_pin.sym} 20 340 0 1 {name=l100 lab=vdda}
T {irst_b NOR pd} -20 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 340 0 0 {name=MIRS2PB l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 310 0 1 {name=l101 lab=irs2_m}
C {lab_pin.sym} 240 340 0 0 {name=l102 lab=pd_on}
C {lab_pin.sym} 280 370 0 1 {name=l103 lab=irst_on}
C {lab_pin.sym} 280 340 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=MIRS2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l105 lab=irst_on}
C {lab_pin.sym} 500 340 0 0 {name=l106 lab=irst_b}
C {lab_pin.sym} 540 370 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 340 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 340 0 0 {name=MIRS2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 310 0 1 {name=l109 lab=irst_on}
C {lab_pin.sym} 760 340 0 0 {name=l110 lab=pd_on}
C {lab_pin.sym} 800 370 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 340 0 1 {name=l112 lab=vss}
T {Bias from ib} -150 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} -20 660 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 20 690 0 1 {name=l115 lab=ib}
C {lab_pin.sym} 20 660 0 1 {name=l116 lab=vdda}
T {5 uA diode, long L for matching} -20 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MB2 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 240 660 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 280 690 0 1 {name=l119 lab=nbias}
C {lab_pin.sym} 280 660 0 1 {name=l120 lab=vdda}
T {1 uA to the sink diode} 240 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MB3 l=8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l121 lab=nbias}
C {lab_pin.sym} 500 660 0 0 {name=l122 lab=nbias}
C {lab_pin.sym} 540 690 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l124 lab=vss}
T {1 uA diode, weak inversion as M10} 500 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MB4 l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 760 660 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 800 690 0 1 {name=l127 lab=vcasn}
C {lab_pin.sym} 800 660 0 1 {name=l128 lab=vdda}
T {0.5 uA to the follower} 760 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l130 lab=tail}
C {lab_pin.sym} 1060 690 0 1 {name=l131 lab=vcasn}
C {lab_pin.sym} 1060 660 0 1 {name=l132 lab=vdda}
T {follower, cascode gate tracks the tail} 1020 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MB6 l=4u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 1280 660 0 0 {name=l134 lab=ib}
C {lab_pin.sym} 1320 690 0 1 {name=l135 lab=ncasc}
C {lab_pin.sym} 1320 660 0 1 {name=l136 lab=vdda}
T {0.5 uA to the cascode diode} 1280 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MB7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l137 lab=ncasc}
C {lab_pin.sym} 1540 660 0 0 {name=l138 lab=ncasc}
C {lab_pin.sym} 1580 690 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1580 660 0 1 {name=l140 lab=vss}
T {tail and sink cascode gate, 2x W keeps M10C and M7C saturated over the swing} 1540 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 660 0 0 {name=MB8 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 1800 660 0 0 {name=l142 lab=ib}
C {lab_pin.sym} 1840 690 0 1 {name=l143 lab=nbt}
C {lab_pin.sym} 1840 660 0 1 {name=l144 lab=vdda}
T {1 uA to the tail reference} 1800 705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MBTC l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l145 lab=nbt}
C {lab_pin.sym} -20 880 0 0 {name=l146 lab=ncasc}
C {lab_pin.sym} 20 910 0 1 {name=l147 lab=xt}
C {lab_pin.sym} 20 880 0 1 {name=l148 lab=vss}
T {copies the tail cascode} -20 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MBT l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l149 lab=xt}
C {lab_pin.sym} 240 880 0 0 {name=l150 lab=nbt}
C {lab_pin.sym} 280 910 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l152 lab=vss}
T {tail reference at the tail's Vds} 240 925 0 0 0.15 0.15 {}
T {Power-down pulls} -150 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=pd_b}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=ib}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=vdda}
T {mirror gate to vdda} -20 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l157 lab=nbias}
C {lab_pin.sym} 240 1200 0 0 {name=l158 lab=pd_on}
C {lab_pin.sym} 280 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 280 1200 0 1 {name=l160 lab=vss}
T {mirror gate to vss} 240 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l161 lab=vcasn}
C {lab_pin.sym} 500 1200 0 0 {name=l162 lab=pd_on}
C {lab_pin.sym} 540 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l164 lab=vss}
T {cascode gate to vss} 500 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 760 1200 0 0 {name=l166 lab=pd_b}
C {lab_pin.sym} 800 1230 0 1 {name=l167 lab=cmfb}
C {lab_pin.sym} 800 1200 0 1 {name=l168 lab=vdda}
T {load gate to vdda} 760 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l169 lab=driva}
C {lab_pin.sym} 1020 1200 0 0 {name=l170 lab=pd_on}
C {lab_pin.sym} 1060 1230 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l172 lab=vss}
T {driver gate to vss, MPS is off} 1020 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l173 lab=drivb}
C {lab_pin.sym} 1280 1200 0 0 {name=l174 lab=pd_on}
C {lab_pin.sym} 1320 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1320 1200 0 1 {name=l176 lab=vss}
T {driver gate to vss, MPS is off} 1280 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l177 lab=ncasc}
C {lab_pin.sym} 1540 1200 0 0 {name=l178 lab=pd_on}
C {lab_pin.sym} 1580 1230 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l180 lab=vss}
T {cascode gate to vss} 1540 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l181 lab=nbt}
C {lab_pin.sym} 1800 1200 0 0 {name=l182 lab=pd_on}
C {lab_pin.sym} 1840 1230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1840 1200 0 1 {name=l184 lab=vss}
T {tail gate to vss} 1800 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1420 0 0 {name=MD9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l185 lab=firsta}
C {lab_pin.sym} -20 1420 0 0 {name=l186 lab=pd_on}
C {lab_pin.sym} 20 1450 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 1420 0 1 {name=l188 lab=vss}
T {first stage to vss, no Vds} -20 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1420 0 0 {name=MD10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1390 0 1 {name=l189 lab=firstb}
C {lab_pin.sym} 240 1420 0 0 {name=l190 lab=pd_on}
C {lab_pin.sym} 280 1450 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 280 1420 0 1 {name=l192 lab=vss}
T {first stage to vss, no Vds} 240 1465 0 0 0.15 0.15 {}
T {Input resistors and phase switches} -150 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MS1N l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l193 lab=inp}
C {lab_pin.sym} -20 1740 0 0 {name=l194 lab=ph1_on}
C {lab_pin.sym} 20 1770 0 1 {name=l195 lab=resp}
C {lab_pin.sym} 20 1740 0 1 {name=l196 lab=vss}
T {ph1 switch, long L, 10 kOhm at ss_cold} -20 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1740 0 0 {name=MS1P l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1710 0 1 {name=l197 lab=resp}
C {lab_pin.sym} 240 1740 0 0 {name=l198 lab=ph1_b}
C {lab_pin.sym} 280 1770 0 1 {name=l199 lab=inp}
C {lab_pin.sym} 280 1740 0 1 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1740 0 0 {name=MS2N l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l201 lab=inn}
C {lab_pin.sym} 500 1740 0 0 {name=l202 lab=ph1_on}
C {lab_pin.sym} 540 1770 0 1 {name=l203 lab=resn}
C {lab_pin.sym} 540 1740 0 1 {name=l204 lab=vss}
T {ph1 switch, long L, 10 kOhm at ss_cold} 500 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1740 0 0 {name=MS2P l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1710 0 1 {name=l205 lab=resn}
C {lab_pin.sym} 760 1740 0 0 {name=l206 lab=ph1_b}
C {lab_pin.sym} 800 1770 0 1 {name=l207 lab=inn}
C {lab_pin.sym} 800 1740 0 1 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1740 0 0 {name=MS3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l209 lab=vcm}
C {lab_pin.sym} 1020 1740 0 0 {name=l210 lab=ph1_b}
C {lab_pin.sym} 1060 1770 0 1 {name=l211 lab=resp}
C {lab_pin.sym} 1060 1740 0 1 {name=l212 lab=vss}
T {phase II termination} 1020 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1740 0 0 {name=MS3P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1710 0 1 {name=l213 lab=resp}
C {lab_pin.sym} 1280 1740 0 0 {name=l214 lab=ph1_on}
C {lab_pin.sym} 1320 1770 0 1 {name=l215 lab=vcm}
C {lab_pin.sym} 1320 1740 0 1 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1740 0 0 {name=MS4N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1710 0 1 {name=l217 lab=vcm}
C {lab_pin.sym} 1540 1740 0 0 {name=l218 lab=ph1_b}
C {lab_pin.sym} 1580 1770 0 1 {name=l219 lab=resn}
C {lab_pin.sym} 1580 1740 0 1 {name=l220 lab=vss}
T {phase II termination} 1540 1785 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1740 0 0 {name=MS4P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1710 0 1 {name=l221 lab=resn}
C {lab_pin.sym} 1800 1740 0 0 {name=l222 lab=ph1_on}
C {lab_pin.sym} 1840 1770 0 1 {name=l223 lab=vcm}
C {lab_pin.sym} 1840 1740 0 1 {name=l224 lab=vdda}
C {sg13g2_pr/rppd.sym} 0 1960 0 0 {name=R1 w=0.5e-6 l=1829.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1930 0 1 {name=l225 lab=resp}
C {lab_pin.sym} 0 1990 0 1 {name=l226 lab=sump}
T {R, 940 kOhm} -20 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 1960 0 0 {name=R2 w=0.5e-6 l=1829.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1930 0 1 {name=l227 lab=resn}
C {lab_pin.sym} 260 1990 0 1 {name=l228 lab=sumn}
T {R, 940 kOhm} 240 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 1960 0 0 {name=C1 model=cap_cmim w=74.78e-6 l=74.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1930 0 1 {name=l229 lab=sump}
C {lab_pin.sym} 520 1990 0 1 {name=l230 lab=outn}
T {C_int, 8.4 pF, dithered residue within V_cm +- 0.24 V at 1.08 V and 85 C} 500 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1960 0 0 {name=C2 model=cap_cmim w=74.78e-6 l=74.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1930 0 1 {name=l231 lab=sumn}
C {lab_pin.sym} 780 1990 0 1 {name=l232 lab=outp}
T {C_int, 8.4 pF, dithered residue within V_cm +- 0.24 V at 1.08 V and 85 C} 760 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1960 0 0 {name=MR1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1930 0 1 {name=l233 lab=sump}
C {lab_pin.sym} 1020 1960 0 0 {name=l234 lab=irst_on}
C {lab_pin.sym} 1060 1990 0 1 {name=l235 lab=outn}
C {lab_pin.sym} 1060 1960 0 1 {name=l236 lab=vss}
T {residue reset, long L} 1020 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1960 0 0 {name=MR1P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1930 0 1 {name=l237 lab=outn}
C {lab_pin.sym} 1280 1960 0 0 {name=l238 lab=irst_b}
C {lab_pin.sym} 1320 1990 0 1 {name=l239 lab=sump}
C {lab_pin.sym} 1320 1960 0 1 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1960 0 0 {name=MR2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l241 lab=sumn}
C {lab_pin.sym} 1540 1960 0 0 {name=l242 lab=irst_on}
C {lab_pin.sym} 1580 1990 0 1 {name=l243 lab=outp}
C {lab_pin.sym} 1580 1960 0 1 {name=l244 lab=vss}
T {residue reset, long L} 1540 2005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1960 0 0 {name=MR2P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1930 0 1 {name=l245 lab=outp}
C {lab_pin.sym} 1800 1960 0 0 {name=l246 lab=irst_b}
C {lab_pin.sym} 1840 1990 0 1 {name=l247 lab=sumn}
C {lab_pin.sym} 1840 1960 0 1 {name=l248 lab=vdda}
T {Input chopper} -150 2180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MC1N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l249 lab=sump}
C {lab_pin.sym} -20 2280 0 0 {name=l250 lab=chop_b}
C {lab_pin.sym} 20 2310 0 1 {name=l251 lab=gatea}
C {lab_pin.sym} 20 2280 0 1 {name=l252 lab=vss}
T {pole 5x above crossover} -20 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2280 0 0 {name=MC1P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 1 {name=l253 lab=gatea}
C {lab_pin.sym} 240 2280 0 0 {name=l254 lab=chop_on}
C {lab_pin.sym} 280 2310 0 1 {name=l255 lab=sump}
C {lab_pin.sym} 280 2280 0 1 {name=l256 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2280 0 0 {name=MC2N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2250 0 1 {name=l257 lab=sumn}
C {lab_pin.sym} 500 2280 0 0 {name=l258 lab=chop_b}
C {lab_pin.sym} 540 2310 0 1 {name=l259 lab=gateb}
C {lab_pin.sym} 540 2280 0 1 {name=l260 lab=vss}
T {pole 5x above crossover} 500 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2280 0 0 {name=MC2P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2250 0 1 {name=l261 lab=gateb}
C {lab_pin.sym} 760 2280 0 0 {name=l262 lab=chop_on}
C {lab_pin.sym} 800 2310 0 1 {name=l263 lab=sumn}
C {lab_pin.sym} 800 2280 0 1 {name=l264 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2280 0 0 {name=MC3N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 1 {name=l265 lab=sump}
C {lab_pin.sym} 1020 2280 0 0 {name=l266 lab=chop_on}
C {lab_pin.sym} 1060 2310 0 1 {name=l267 lab=gateb}
C {lab_pin.sym} 1060 2280 0 1 {name=l268 lab=vss}
T {pole 5x above crossover} 1020 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2280 0 0 {name=MC3P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2250 0 1 {name=l269 lab=gateb}
C {lab_pin.sym} 1280 2280 0 0 {name=l270 lab=chop_b}
C {lab_pin.sym} 1320 2310 0 1 {name=l271 lab=sump}
C {lab_pin.sym} 1320 2280 0 1 {name=l272 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2280 0 0 {name=MC4N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 1 {name=l273 lab=sumn}
C {lab_pin.sym} 1540 2280 0 0 {name=l274 lab=chop_on}
C {lab_pin.sym} 1580 2310 0 1 {name=l275 lab=gatea}
C {lab_pin.sym} 1580 2280 0 1 {name=l276 lab=vss}
T {pole 5x above crossover} 1540 2325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2280 0 0 {name=MC4P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2250 0 1 {name=l277 lab=gatea}
C {lab_pin.sym} 1800 2280 0 0 {name=l278 lab=chop_b}
C {lab_pin.sym} 1840 2310 0 1 {name=l279 lab=sumn}
C {lab_pin.sym} 1840 2280 0 1 {name=l280 lab=vdda}
T {First stage} -150 2500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M1 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l281 lab=casa}
C {lab_pin.sym} -20 2600 0 0 {name=l282 lab=gatea}
C {lab_pin.sym} 20 2630 0 1 {name=l283 lab=tail}
C {lab_pin.sym} 20 2600 0 1 {name=l284 lab=vss}
T {input pair, long L for VDDA/2 input} -20 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=M2 l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l285 lab=casb}
C {lab_pin.sym} 240 2600 0 0 {name=l286 lab=gateb}
C {lab_pin.sym} 280 2630 0 1 {name=l287 lab=tail}
C {lab_pin.sym} 280 2600 0 1 {name=l288 lab=vss}
T {input pair, long L for VDDA/2 input} 240 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=M3 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l289 lab=firsta}
C {lab_pin.sym} 500 2600 0 0 {name=l290 lab=vcasn}
C {lab_pin.sym} 540 2630 0 1 {name=l291 lab=casa}
C {lab_pin.sym} 540 2600 0 1 {name=l292 lab=vss}
T {cascode, first-stage gain} 500 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=M4 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l293 lab=firstb}
C {lab_pin.sym} 760 2600 0 0 {name=l294 lab=vcasn}
C {lab_pin.sym} 800 2630 0 1 {name=l295 lab=casb}
C {lab_pin.sym} 800 2600 0 1 {name=l296 lab=vss}
T {cascode, first-stage gain} 760 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=M5 l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l297 lab=vdda}
C {lab_pin.sym} 1020 2600 0 0 {name=l298 lab=cmfb}
C {lab_pin.sym} 1060 2630 0 1 {name=l299 lab=firsta}
C {lab_pin.sym} 1060 2600 0 1 {name=l300 lab=vdda}
T {1.75 uA load, low Vdsat at ff_hot} 1020 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=M6 l=4u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l301 lab=vdda}
C {lab_pin.sym} 1280 2600 0 0 {name=l302 lab=cmfb}
C {lab_pin.sym} 1320 2630 0 1 {name=l303 lab=firstb}
C {lab_pin.sym} 1320 2600 0 1 {name=l304 lab=vdda}
T {1.75 uA load, low Vdsat at ff_hot} 1280 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=M7C l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 1 {name=l305 lab=tail}
C {lab_pin.sym} 1540 2600 0 0 {name=l306 lab=ncasc}
C {lab_pin.sym} 1580 2630 0 1 {name=l307 lab=t7}
C {lab_pin.sym} 1580 2600 0 1 {name=l308 lab=vss}
T {tail cascode, see below} 1540 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=M7 l=8u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 1 {name=l309 lab=t7}
C {lab_pin.sym} 1800 2600 0 0 {name=l310 lab=nbt}
C {lab_pin.sym} 1840 2630 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1840 2600 0 1 {name=l312 lab=vss}
T {3.5 uA tail, 3x MBT} 1800 2645 0 0 0.15 0.15 {}
T {Output chopper} -150 2820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=MC5N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l313 lab=firsta}
C {lab_pin.sym} -20 2920 0 0 {name=l314 lab=chop_b}
C {lab_pin.sym} 20 2950 0 1 {name=l315 lab=driva}
C {lab_pin.sym} 20 2920 0 1 {name=l316 lab=vss}
T {first-stage output, long L} -20 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2920 0 0 {name=MC5P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2890 0 1 {name=l317 lab=driva}
C {lab_pin.sym} 240 2920 0 0 {name=l318 lab=chop_on}
C {lab_pin.sym} 280 2950 0 1 {name=l319 lab=firsta}
C {lab_pin.sym} 280 2920 0 1 {name=l320 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2920 0 0 {name=MC6N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2890 0 1 {name=l321 lab=firstb}
C {lab_pin.sym} 500 2920 0 0 {name=l322 lab=chop_b}
C {lab_pin.sym} 540 2950 0 1 {name=l323 lab=drivb}
C {lab_pin.sym} 540 2920 0 1 {name=l324 lab=vss}
T {first-stage output, long L} 500 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2920 0 0 {name=MC6P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2890 0 1 {name=l325 lab=drivb}
C {lab_pin.sym} 760 2920 0 0 {name=l326 lab=chop_on}
C {lab_pin.sym} 800 2950 0 1 {name=l327 lab=firstb}
C {lab_pin.sym} 800 2920 0 1 {name=l328 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2920 0 0 {name=MC7N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 1 {name=l329 lab=firsta}
C {lab_pin.sym} 1020 2920 0 0 {name=l330 lab=chop_on}
C {lab_pin.sym} 1060 2950 0 1 {name=l331 lab=drivb}
C {lab_pin.sym} 1060 2920 0 1 {name=l332 lab=vss}
T {first-stage output, long L} 1020 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2920 0 0 {name=MC7P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2890 0 1 {name=l333 lab=drivb}
C {lab_pin.sym} 1280 2920 0 0 {name=l334 lab=chop_b}
C {lab_pin.sym} 1320 2950 0 1 {name=l335 lab=firsta}
C {lab_pin.sym} 1320 2920 0 1 {name=l336 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2920 0 0 {name=MC8N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2890 0 1 {name=l337 lab=firstb}
C {lab_pin.sym} 1540 2920 0 0 {name=l338 lab=chop_on}
C {lab_pin.sym} 1580 2950 0 1 {name=l339 lab=driva}
C {lab_pin.sym} 1580 2920 0 1 {name=l340 lab=vss}
T {first-stage output, long L} 1540 2965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2920 0 0 {name=MC8P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2890 0 1 {name=l341 lab=driva}
C {lab_pin.sym} 1800 2920 0 0 {name=l342 lab=chop_b}
C {lab_pin.sym} 1840 2950 0 1 {name=l343 lab=firstb}
C {lab_pin.sym} 1840 2920 0 1 {name=l344 lab=vdda}
T {Second stage and compensation} -150 3140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MPS l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} -20 3240 0 0 {name=l346 lab=pd_on}
C {lab_pin.sym} 20 3270 0 1 {name=l347 lab=vtop}
C {lab_pin.sym} 20 3240 0 1 {name=l348 lab=vdda}
T {supply switch, stacks the off drivers} -20 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3240 0 0 {name=M8 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3210 0 1 {name=l349 lab=vtop}
C {lab_pin.sym} 240 3240 0 0 {name=l350 lab=driva}
C {lab_pin.sym} 280 3270 0 1 {name=l351 lab=outp}
C {lab_pin.sym} 280 3240 0 1 {name=l352 lab=vdda}
T {8 uA driver, weak inversion, low Vsg} 240 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3240 0 0 {name=M9 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3210 0 1 {name=l353 lab=vtop}
C {lab_pin.sym} 500 3240 0 0 {name=l354 lab=drivb}
C {lab_pin.sym} 540 3270 0 1 {name=l355 lab=outn}
C {lab_pin.sym} 540 3240 0 1 {name=l356 lab=vdda}
T {8 uA driver, weak inversion, low Vsg} 500 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3240 0 0 {name=M10C l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3210 0 1 {name=l357 lab=outp}
C {lab_pin.sym} 760 3240 0 0 {name=l358 lab=ncasc}
C {lab_pin.sym} 800 3270 0 1 {name=l359 lab=xop}
C {lab_pin.sym} 800 3240 0 1 {name=l360 lab=vss}
T {sink cascode, second-stage gain} 760 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=M11C l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 1 {name=l361 lab=outn}
C {lab_pin.sym} 1020 3240 0 0 {name=l362 lab=ncasc}
C {lab_pin.sym} 1060 3270 0 1 {name=l363 lab=xon}
C {lab_pin.sym} 1060 3240 0 1 {name=l364 lab=vss}
T {sink cascode, second-stage gain} 1020 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3240 0 0 {name=M10 l=8u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3210 0 1 {name=l365 lab=xop}
C {lab_pin.sym} 1280 3240 0 0 {name=l366 lab=nbias}
C {lab_pin.sym} 1320 3270 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1320 3240 0 1 {name=l368 lab=vss}
T {8 uA sink, weak inversion, sinks a 3.3 uA dither slot} 1280 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3240 0 0 {name=M11 l=8u w=76.8u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3210 0 1 {name=l369 lab=xon}
C {lab_pin.sym} 1540 3240 0 0 {name=l370 lab=nbias}
C {lab_pin.sym} 1580 3270 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 1580 3240 0 1 {name=l372 lab=vss}
T {8 uA sink, weak inversion, sinks a 3.3 uA dither slot} 1540 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 3240 0 0 {name=C3 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 3210 0 1 {name=l373 lab=outp}
C {lab_pin.sym} 1820 3270 0 1 {name=l374 lab=zeroa}
T {Miller, sets crossover} 1800 3285 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3460 0 0 {name=C4 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3430 0 1 {name=l375 lab=outn}
C {lab_pin.sym} 0 3490 0 1 {name=l376 lab=zerob}
T {Miller, sets crossover} -20 3505 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 3460 0 0 {name=R3 w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3430 0 1 {name=l377 lab=zeroa}
C {lab_pin.sym} 260 3490 0 1 {name=l378 lab=driva}
T {zero into left half plane} 240 3505 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 3460 0 0 {name=R4 w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3430 0 1 {name=l379 lab=zerob}
C {lab_pin.sym} 520 3490 0 1 {name=l380 lab=drivb}
T {zero into left half plane} 500 3505 0 0 0.15 0.15 {}
T {Common-mode feedback} -150 3680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3780 0 0 {name=R5 w=0.5e-6 l=7784.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3750 0 1 {name=l381 lab=outp}
C {lab_pin.sym} 0 3810 0 1 {name=l382 lab=sense}
T {CM sense, linear over full swing, 4 MOhm keeps DC gain} -20 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 3780 0 0 {name=R6 w=0.5e-6 l=7784.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3750 0 1 {name=l383 lab=outn}
C {lab_pin.sym} 260 3810 0 1 {name=l384 lab=sense}
T {CM sense, linear over full swing, 4 MOhm keeps DC gain} 240 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 520 3780 0 0 {name=R7 w=0.5e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3750 0 1 {name=l385 lab=sense}
C {lab_pin.sym} 520 3810 0 1 {name=l386 lab=sensegate}
T {break point for the CM loop-gain testbench} 500 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 3780 0 0 {name=C9 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3750 0 1 {name=l387 lab=outp}
C {lab_pin.sym} 780 3810 0 1 {name=l388 lab=sense}
T {bypasses R5 and R6 wiring capacitance, CM phase margin} 760 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3780 0 0 {name=C10 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3750 0 1 {name=l389 lab=outn}
C {lab_pin.sym} 1040 3810 0 1 {name=l390 lab=sense}
T {bypasses R5 and R6 wiring capacitance, CM phase margin} 1020 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3780 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3750 0 1 {name=l391 lab=cmfb}
C {lab_pin.sym} 1280 3780 0 0 {name=l392 lab=sensegate}
C {lab_pin.sym} 1320 3810 0 1 {name=l393 lab=cmtaila}
C {lab_pin.sym} 1320 3780 0 1 {name=l394 lab=vss}
T {CMFB pair} 1280 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3780 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3750 0 1 {name=l395 lab=cmref}
C {lab_pin.sym} 1540 3780 0 0 {name=l396 lab=vcm}
C {lab_pin.sym} 1580 3810 0 1 {name=l397 lab=cmtaila}
C {lab_pin.sym} 1580 3780 0 1 {name=l398 lab=vss}
T {CMFB pair} 1540 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3780 0 0 {name=M14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3750 0 1 {name=l399 lab=cmfb}
C {lab_pin.sym} 1800 3780 0 0 {name=l400 lab=sensegate}
C {lab_pin.sym} 1840 3810 0 1 {name=l401 lab=cmtailb}
C {lab_pin.sym} 1840 3780 0 1 {name=l402 lab=vss}
T {CMFB pair} 1800 3825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l403 lab=cmref}
C {lab_pin.sym} -20 4000 0 0 {name=l404 lab=vcm}
C {lab_pin.sym} 20 4030 0 1 {name=l405 lab=cmtailb}
C {lab_pin.sym} 20 4000 0 1 {name=l406 lab=vss}
T {CMFB pair} -20 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4000 0 0 {name=M16 l=8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 1 {name=l407 lab=cmtaila}
C {lab_pin.sym} 240 4000 0 0 {name=l408 lab=nbias}
C {lab_pin.sym} 280 4030 0 1 {name=l409 lab=vss}
C {lab_pin.sym} 280 4000 0 1 {name=l410 lab=vss}
T {1 uA tail} 240 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=M17 l=8u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 1 {name=l411 lab=cmtailb}
C {lab_pin.sym} 500 4000 0 0 {name=l412 lab=nbias}
C {lab_pin.sym} 540 4030 0 1 {name=l413 lab=vss}
C {lab_pin.sym} 540 4000 0 1 {name=l414 lab=vss}
T {1 uA tail} 500 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4000 0 0 {name=M18 l=4u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3970 0 1 {name=l415 lab=vdda}
C {lab_pin.sym} 760 4000 0 0 {name=l416 lab=cmfb}
C {lab_pin.sym} 800 4030 0 1 {name=l417 lab=cmfb}
C {lab_pin.sym} 800 4000 0 1 {name=l418 lab=vdda}
T {1 uA diode, M5 at 1.55x balances CM} 760 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4000 0 0 {name=M19 l=4u w=7.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3970 0 1 {name=l419 lab=vdda}
C {lab_pin.sym} 1020 4000 0 0 {name=l420 lab=cmref}
C {lab_pin.sym} 1060 4030 0 1 {name=l421 lab=cmref}
C {lab_pin.sym} 1060 4000 0 1 {name=l422 lab=vdda}
T {balances M18} 1020 4045 0 0 0.15 0.15 {}
T {Wire loads} -150 4220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 4320 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 4290 0 1 {name=l423 lab=sump}
C {lab_pin.sym} 0 4350 0 1 {name=l424 lab=vss}
T {summing node wiring} -20 4365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 4320 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 4290 0 1 {name=l425 lab=sumn}
C {lab_pin.sym} 260 4350 0 1 {name=l426 lab=vss}
T {summing node wiring} 240 4365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 4320 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 4290 0 1 {name=l427 lab=outp}
C {lab_pin.sym} 520 4350 0 1 {name=l428 lab=vss}
T {output to comparator and DAC} 500 4365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 4320 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 780 4290 0 1 {name=l429 lab=outn}
C {lab_pin.sym} 780 4350 0 1 {name=l430 lab=vss}
T {output to comparator and DAC} 760 4365 0 0 0.15 0.15 {}
