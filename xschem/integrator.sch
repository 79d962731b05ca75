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
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -320 0 0 {name=MIPD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 -320 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 -290 0 1 {name=l7 lab=pd_b}
C {lab_pin.sym} 280 -320 0 1 {name=l8 lab=vdda}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -320 0 0 {name=MIPH1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 1 {name=l17 lab=ph1_b}
C {lab_pin.sym} 1020 -320 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} 1060 -290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 -320 0 1 {name=l20 lab=vss}
T {ph1 receiver} 1020 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -320 0 0 {name=MIPH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1280 -320 0 0 {name=l22 lab=ph1}
C {lab_pin.sym} 1320 -290 0 1 {name=l23 lab=ph1_b}
C {lab_pin.sym} 1320 -320 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -320 0 0 {name=MIPH2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 1 {name=l25 lab=ph1_on}
C {lab_pin.sym} 1540 -320 0 0 {name=l26 lab=ph1_b}
C {lab_pin.sym} 1580 -290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 -320 0 1 {name=l28 lab=vss}
T {ph1 buffer} 1540 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -320 0 0 {name=MIPH2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -350 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 1800 -320 0 0 {name=l30 lab=ph1_b}
C {lab_pin.sym} 1840 -290 0 1 {name=l31 lab=ph1_on}
C {lab_pin.sym} 1840 -320 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MICH1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l33 lab=chop_b}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=chop}
C {lab_pin.sym} 20 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l36 lab=vss}
T {chop receiver} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MICH1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 240 -100 0 0 {name=l38 lab=chop}
C {lab_pin.sym} 280 -70 0 1 {name=l39 lab=chop_b}
C {lab_pin.sym} 280 -100 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MICH2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l41 lab=chop_on}
C {lab_pin.sym} 500 -100 0 0 {name=l42 lab=chop_b}
C {lab_pin.sym} 540 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l44 lab=vss}
T {chop buffer} 500 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MICH2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 760 -100 0 0 {name=l46 lab=chop_b}
C {lab_pin.sym} 800 -70 0 1 {name=l47 lab=chop_on}
C {lab_pin.sym} 800 -100 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MIRS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l49 lab=irst_b}
C {lab_pin.sym} 1020 -100 0 0 {name=l50 lab=irst}
C {lab_pin.sym} 1060 -70 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l52 lab=vss}
T {irst receiver} 1020 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MIRS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 lab=irst}
C {lab_pin.sym} 1320 -70 0 1 {name=l55 lab=irst_b}
C {lab_pin.sym} 1320 -100 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MIRS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l57 lab=irst_on}
C {lab_pin.sym} 1540 -100 0 0 {name=l58 lab=irst_b}
C {lab_pin.sym} 1580 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l60 lab=vss}
T {irst buffer} 1540 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=MIRS2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1800 -100 0 0 {name=l62 lab=irst_b}
C {lab_pin.sym} 1840 -70 0 1 {name=l63 lab=irst_on}
C {lab_pin.sym} 1840 -100 0 1 {name=l64 lab=vdda}
T {Bias from ib} -150 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} -20 120 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 20 150 0 1 {name=l67 lab=ib}
C {lab_pin.sym} 20 120 0 1 {name=l68 lab=vdda}
T {5 uA diode, long L for matching} -20 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MB2 l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 240 120 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 280 150 0 1 {name=l71 lab=nbias}
C {lab_pin.sym} 280 120 0 1 {name=l72 lab=vdda}
T {2 uA, 0.4x of MB1} 240 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MB3 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 500 120 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 540 150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l76 lab=vss}
T {2 uA diode, long L for ro} 500 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=MB4 l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 760 120 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 800 150 0 1 {name=l79 lab=vcasn}
C {lab_pin.sym} 800 120 0 1 {name=l80 lab=vdda}
T {1 uA, 0.2x of MB1} 760 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=MB5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1020 120 0 0 {name=l82 lab=tail}
C {lab_pin.sym} 1060 150 0 1 {name=l83 lab=vcasn}
C {lab_pin.sym} 1060 120 0 1 {name=l84 lab=vdda}
T {follower, cascode gate tracks the tail} 1020 165 0 0 0.15 0.15 {}
T {Power-down pulls} -150 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} -20 340 0 0 {name=l86 lab=pd_b}
C {lab_pin.sym} 20 370 0 1 {name=l87 lab=ib}
C {lab_pin.sym} 20 340 0 1 {name=l88 lab=vdda}
T {mirror gate to vdda} -20 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 310 0 1 {name=l89 lab=nbias}
C {lab_pin.sym} 240 340 0 0 {name=l90 lab=pd_on}
C {lab_pin.sym} 280 370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 280 340 0 1 {name=l92 lab=vss}
T {mirror gate to vss} 240 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 340 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l93 lab=vcasn}
C {lab_pin.sym} 500 340 0 0 {name=l94 lab=pd_on}
C {lab_pin.sym} 540 370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 340 0 1 {name=l96 lab=vss}
T {cascode gate to vss} 500 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 340 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 310 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 760 340 0 0 {name=l98 lab=pd_b}
C {lab_pin.sym} 800 370 0 1 {name=l99 lab=cmfb}
C {lab_pin.sym} 800 340 0 1 {name=l100 lab=vdda}
T {load gate to vdda} 760 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 340 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 310 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 1020 340 0 0 {name=l102 lab=pd_b}
C {lab_pin.sym} 1060 370 0 1 {name=l103 lab=driva}
C {lab_pin.sym} 1060 340 0 1 {name=l104 lab=vdda}
T {driver gate to vdda} 1020 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 340 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 1280 340 0 0 {name=l106 lab=pd_b}
C {lab_pin.sym} 1320 370 0 1 {name=l107 lab=drivb}
C {lab_pin.sym} 1320 340 0 1 {name=l108 lab=vdda}
T {driver gate to vdda} 1280 385 0 0 0.15 0.15 {}
T {Input resistors and phase switches} -150 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MS1N l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l109 lab=inp}
C {lab_pin.sym} -20 560 0 0 {name=l110 lab=ph1_on}
C {lab_pin.sym} 20 590 0 1 {name=l111 lab=resp}
C {lab_pin.sym} 20 560 0 1 {name=l112 lab=vss}
T {ph1 switch, long L, 10 kOhm at ss_cold} -20 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MS1P l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l113 lab=resp}
C {lab_pin.sym} 240 560 0 0 {name=l114 lab=ph1_b}
C {lab_pin.sym} 280 590 0 1 {name=l115 lab=inp}
C {lab_pin.sym} 280 560 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MS2N l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l117 lab=inn}
C {lab_pin.sym} 500 560 0 0 {name=l118 lab=ph1_on}
C {lab_pin.sym} 540 590 0 1 {name=l119 lab=resn}
C {lab_pin.sym} 540 560 0 1 {name=l120 lab=vss}
T {ph1 switch, long L, 10 kOhm at ss_cold} 500 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MS2P l=1u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 530 0 1 {name=l121 lab=resn}
C {lab_pin.sym} 760 560 0 0 {name=l122 lab=ph1_b}
C {lab_pin.sym} 800 590 0 1 {name=l123 lab=inn}
C {lab_pin.sym} 800 560 0 1 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MS3N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 1020 560 0 0 {name=l126 lab=ph1_b}
C {lab_pin.sym} 1060 590 0 1 {name=l127 lab=resp}
C {lab_pin.sym} 1060 560 0 1 {name=l128 lab=vss}
T {phase II termination} 1020 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 560 0 0 {name=MS3P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l129 lab=resp}
C {lab_pin.sym} 1280 560 0 0 {name=l130 lab=ph1_on}
C {lab_pin.sym} 1320 590 0 1 {name=l131 lab=vcm}
C {lab_pin.sym} 1320 560 0 1 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 560 0 0 {name=MS4N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l133 lab=vcm}
C {lab_pin.sym} 1540 560 0 0 {name=l134 lab=ph1_b}
C {lab_pin.sym} 1580 590 0 1 {name=l135 lab=resn}
C {lab_pin.sym} 1580 560 0 1 {name=l136 lab=vss}
T {phase II termination} 1540 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 560 0 0 {name=MS4P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 530 0 1 {name=l137 lab=resn}
C {lab_pin.sym} 1800 560 0 0 {name=l138 lab=ph1_on}
C {lab_pin.sym} 1840 590 0 1 {name=l139 lab=vcm}
C {lab_pin.sym} 1840 560 0 1 {name=l140 lab=vdda}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R1 w=0.5e-6 l=1829.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l141 lab=resp}
C {lab_pin.sym} 0 810 0 1 {name=l142 lab=sump}
T {R, 940 kOhm} -20 825 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=R2 w=0.5e-6 l=1829.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 1 {name=l143 lab=resn}
C {lab_pin.sym} 260 810 0 1 {name=l144 lab=sumn}
T {R, 940 kOhm} 240 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=C1 model=cap_cmim w=61.05e-6 l=61.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l145 lab=sump}
C {lab_pin.sym} 520 810 0 1 {name=l146 lab=outn}
T {C_int, 5.6 pF} 500 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=C2 model=cap_cmim w=61.05e-6 l=61.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l147 lab=sumn}
C {lab_pin.sym} 780 810 0 1 {name=l148 lab=outp}
T {C_int, 5.6 pF} 760 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MR1N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l149 lab=sump}
C {lab_pin.sym} 1020 780 0 0 {name=l150 lab=irst_on}
C {lab_pin.sym} 1060 810 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 1060 780 0 1 {name=l152 lab=vss}
T {residue reset, long L} 1020 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MR1P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 1280 780 0 0 {name=l154 lab=irst_b}
C {lab_pin.sym} 1320 810 0 1 {name=l155 lab=sump}
C {lab_pin.sym} 1320 780 0 1 {name=l156 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=MR2N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l157 lab=sumn}
C {lab_pin.sym} 1540 780 0 0 {name=l158 lab=irst_on}
C {lab_pin.sym} 1580 810 0 1 {name=l159 lab=outp}
C {lab_pin.sym} 1580 780 0 1 {name=l160 lab=vss}
T {residue reset, long L} 1540 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 780 0 0 {name=MR2P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 750 0 1 {name=l161 lab=outp}
C {lab_pin.sym} 1800 780 0 0 {name=l162 lab=irst_b}
C {lab_pin.sym} 1840 810 0 1 {name=l163 lab=sumn}
C {lab_pin.sym} 1840 780 0 1 {name=l164 lab=vdda}
T {Input chopper} -150 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MC1N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l165 lab=sump}
C {lab_pin.sym} -20 1000 0 0 {name=l166 lab=chop_b}
C {lab_pin.sym} 20 1030 0 1 {name=l167 lab=gatea}
C {lab_pin.sym} 20 1000 0 1 {name=l168 lab=vss}
T {pole 5x above crossover} -20 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MC1P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l169 lab=gatea}
C {lab_pin.sym} 240 1000 0 0 {name=l170 lab=chop_on}
C {lab_pin.sym} 280 1030 0 1 {name=l171 lab=sump}
C {lab_pin.sym} 280 1000 0 1 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MC2N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l173 lab=sumn}
C {lab_pin.sym} 500 1000 0 0 {name=l174 lab=chop_b}
C {lab_pin.sym} 540 1030 0 1 {name=l175 lab=gateb}
C {lab_pin.sym} 540 1000 0 1 {name=l176 lab=vss}
T {pole 5x above crossover} 500 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MC2P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l177 lab=gateb}
C {lab_pin.sym} 760 1000 0 0 {name=l178 lab=chop_on}
C {lab_pin.sym} 800 1030 0 1 {name=l179 lab=sumn}
C {lab_pin.sym} 800 1000 0 1 {name=l180 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MC3N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l181 lab=sump}
C {lab_pin.sym} 1020 1000 0 0 {name=l182 lab=chop_on}
C {lab_pin.sym} 1060 1030 0 1 {name=l183 lab=gateb}
C {lab_pin.sym} 1060 1000 0 1 {name=l184 lab=vss}
T {pole 5x above crossover} 1020 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MC3P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l185 lab=gateb}
C {lab_pin.sym} 1280 1000 0 0 {name=l186 lab=chop_b}
C {lab_pin.sym} 1320 1030 0 1 {name=l187 lab=sump}
C {lab_pin.sym} 1320 1000 0 1 {name=l188 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MC4N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l189 lab=sumn}
C {lab_pin.sym} 1540 1000 0 0 {name=l190 lab=chop_on}
C {lab_pin.sym} 1580 1030 0 1 {name=l191 lab=gatea}
C {lab_pin.sym} 1580 1000 0 1 {name=l192 lab=vss}
T {pole 5x above crossover} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MC4P l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l193 lab=gatea}
C {lab_pin.sym} 1800 1000 0 0 {name=l194 lab=chop_b}
C {lab_pin.sym} 1840 1030 0 1 {name=l195 lab=sumn}
C {lab_pin.sym} 1840 1000 0 1 {name=l196 lab=vdda}
T {First stage} -150 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=M1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l197 lab=casa}
C {lab_pin.sym} -20 1220 0 0 {name=l198 lab=gatea}
C {lab_pin.sym} 20 1250 0 1 {name=l199 lab=tail}
C {lab_pin.sym} 20 1220 0 1 {name=l200 lab=vss}
T {input pair, long L for VDDA/2 input} -20 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1220 0 0 {name=M2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1190 0 1 {name=l201 lab=casb}
C {lab_pin.sym} 240 1220 0 0 {name=l202 lab=gateb}
C {lab_pin.sym} 280 1250 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 280 1220 0 1 {name=l204 lab=vss}
T {input pair, long L for VDDA/2 input} 240 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1220 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1190 0 1 {name=l205 lab=firsta}
C {lab_pin.sym} 500 1220 0 0 {name=l206 lab=vcasn}
C {lab_pin.sym} 540 1250 0 1 {name=l207 lab=casa}
C {lab_pin.sym} 540 1220 0 1 {name=l208 lab=vss}
T {cascode, first-stage gain} 500 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1220 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1190 0 1 {name=l209 lab=firstb}
C {lab_pin.sym} 760 1220 0 0 {name=l210 lab=vcasn}
C {lab_pin.sym} 800 1250 0 1 {name=l211 lab=casb}
C {lab_pin.sym} 800 1220 0 1 {name=l212 lab=vss}
T {cascode, first-stage gain} 760 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1220 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 1 {name=l213 lab=vdda}
C {lab_pin.sym} 1020 1220 0 0 {name=l214 lab=cmfb}
C {lab_pin.sym} 1060 1250 0 1 {name=l215 lab=firsta}
C {lab_pin.sym} 1060 1220 0 1 {name=l216 lab=vdda}
T {1 uA load, 1/5 of driver} 1020 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1220 0 0 {name=M6 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 1280 1220 0 0 {name=l218 lab=cmfb}
C {lab_pin.sym} 1320 1250 0 1 {name=l219 lab=firstb}
C {lab_pin.sym} 1320 1220 0 1 {name=l220 lab=vdda}
T {1 uA load, 1/5 of driver} 1280 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1220 0 0 {name=M7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1190 0 1 {name=l221 lab=tail}
C {lab_pin.sym} 1540 1220 0 0 {name=l222 lab=nbias}
C {lab_pin.sym} 1580 1250 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1580 1220 0 1 {name=l224 lab=vss}
T {2 uA tail} 1540 1265 0 0 0.15 0.15 {}
T {Output chopper} -150 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MC5N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l225 lab=firsta}
C {lab_pin.sym} -20 1440 0 0 {name=l226 lab=chop_b}
C {lab_pin.sym} 20 1470 0 1 {name=l227 lab=driva}
C {lab_pin.sym} 20 1440 0 1 {name=l228 lab=vss}
T {first-stage output, long L} -20 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MC5P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l229 lab=driva}
C {lab_pin.sym} 240 1440 0 0 {name=l230 lab=chop_on}
C {lab_pin.sym} 280 1470 0 1 {name=l231 lab=firsta}
C {lab_pin.sym} 280 1440 0 1 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MC6N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l233 lab=firstb}
C {lab_pin.sym} 500 1440 0 0 {name=l234 lab=chop_b}
C {lab_pin.sym} 540 1470 0 1 {name=l235 lab=drivb}
C {lab_pin.sym} 540 1440 0 1 {name=l236 lab=vss}
T {first-stage output, long L} 500 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1440 0 0 {name=MC6P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l237 lab=drivb}
C {lab_pin.sym} 760 1440 0 0 {name=l238 lab=chop_on}
C {lab_pin.sym} 800 1470 0 1 {name=l239 lab=firstb}
C {lab_pin.sym} 800 1440 0 1 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MC7N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l241 lab=firsta}
C {lab_pin.sym} 1020 1440 0 0 {name=l242 lab=chop_on}
C {lab_pin.sym} 1060 1470 0 1 {name=l243 lab=drivb}
C {lab_pin.sym} 1060 1440 0 1 {name=l244 lab=vss}
T {first-stage output, long L} 1020 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1440 0 0 {name=MC7P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 0 1 {name=l245 lab=drivb}
C {lab_pin.sym} 1280 1440 0 0 {name=l246 lab=chop_b}
C {lab_pin.sym} 1320 1470 0 1 {name=l247 lab=firsta}
C {lab_pin.sym} 1320 1440 0 1 {name=l248 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MC8N l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l249 lab=firstb}
C {lab_pin.sym} 1540 1440 0 0 {name=l250 lab=chop_on}
C {lab_pin.sym} 1580 1470 0 1 {name=l251 lab=driva}
C {lab_pin.sym} 1580 1440 0 1 {name=l252 lab=vss}
T {first-stage output, long L} 1540 1485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1440 0 0 {name=MC8P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 1 {name=l253 lab=driva}
C {lab_pin.sym} 1800 1440 0 0 {name=l254 lab=chop_b}
C {lab_pin.sym} 1840 1470 0 1 {name=l255 lab=firstb}
C {lab_pin.sym} 1840 1440 0 1 {name=l256 lab=vdda}
T {Second stage and compensation} -150 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=M8 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} -20 1660 0 0 {name=l258 lab=driva}
C {lab_pin.sym} 20 1690 0 1 {name=l259 lab=outp}
C {lab_pin.sym} 20 1660 0 1 {name=l260 lab=vdda}
T {5 uA driver, weak inversion for gm} -20 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1660 0 0 {name=M9 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1630 0 1 {name=l261 lab=vdda}
C {lab_pin.sym} 240 1660 0 0 {name=l262 lab=drivb}
C {lab_pin.sym} 280 1690 0 1 {name=l263 lab=outn}
C {lab_pin.sym} 280 1660 0 1 {name=l264 lab=vdda}
T {5 uA driver, weak inversion for gm} 240 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1660 0 0 {name=M10 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l265 lab=outp}
C {lab_pin.sym} 500 1660 0 0 {name=l266 lab=nbias}
C {lab_pin.sym} 540 1690 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 540 1660 0 1 {name=l268 lab=vss}
T {5 uA sink, long L for gain} 500 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1660 0 0 {name=M11 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1630 0 1 {name=l269 lab=outn}
C {lab_pin.sym} 760 1660 0 0 {name=l270 lab=nbias}
C {lab_pin.sym} 800 1690 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 800 1660 0 1 {name=l272 lab=vss}
T {5 uA sink, long L for gain} 760 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1660 0 0 {name=C3 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 1 {name=l273 lab=outp}
C {lab_pin.sym} 1040 1690 0 1 {name=l274 lab=zeroa}
T {Miller, sets crossover} 1020 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1660 0 0 {name=C4 model=cap_cmim w=31.57e-6 l=31.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1630 0 1 {name=l275 lab=outn}
C {lab_pin.sym} 1300 1690 0 1 {name=l276 lab=zerob}
T {Miller, sets crossover} 1280 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1560 1660 0 0 {name=R3 w=0.5e-6 l=28.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1630 0 1 {name=l277 lab=zeroa}
C {lab_pin.sym} 1560 1690 0 1 {name=l278 lab=driva}
T {zero into left half plane} 1540 1705 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1820 1660 0 0 {name=R4 w=0.5e-6 l=28.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1630 0 1 {name=l279 lab=zerob}
C {lab_pin.sym} 1820 1690 0 1 {name=l280 lab=drivb}
T {zero into left half plane} 1800 1705 0 0 0.15 0.15 {}
T {Common-mode feedback} -150 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1880 0 0 {name=R5 w=0.5e-6 l=7784.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1850 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 0 1910 0 1 {name=l282 lab=sense}
T {CM sense, linear over full swing, 4 MOhm keeps DC gain} -20 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 1880 0 0 {name=R6 w=0.5e-6 l=7784.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1850 0 1 {name=l283 lab=outn}
C {lab_pin.sym} 260 1910 0 1 {name=l284 lab=sense}
T {CM sense, linear over full swing, 4 MOhm keeps DC gain} 240 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 520 1880 0 0 {name=R7 w=0.5e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1850 0 1 {name=l285 lab=sense}
C {lab_pin.sym} 520 1910 0 1 {name=l286 lab=sensegate}
T {break point for the CM loop-gain testbench} 500 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1880 0 0 {name=C9 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1850 0 1 {name=l287 lab=outp}
C {lab_pin.sym} 780 1910 0 1 {name=l288 lab=sense}
T {bypasses R5 and R6 wiring capacitance, CM phase margin} 760 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1880 0 0 {name=C10 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1850 0 1 {name=l289 lab=outn}
C {lab_pin.sym} 1040 1910 0 1 {name=l290 lab=sense}
T {bypasses R5 and R6 wiring capacitance, CM phase margin} 1020 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1880 0 0 {name=M12 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1850 0 1 {name=l291 lab=cmfb}
C {lab_pin.sym} 1280 1880 0 0 {name=l292 lab=sensegate}
C {lab_pin.sym} 1320 1910 0 1 {name=l293 lab=cmtaila}
C {lab_pin.sym} 1320 1880 0 1 {name=l294 lab=vss}
T {CMFB pair} 1280 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1880 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1850 0 1 {name=l295 lab=cmref}
C {lab_pin.sym} 1540 1880 0 0 {name=l296 lab=vcm}
C {lab_pin.sym} 1580 1910 0 1 {name=l297 lab=cmtaila}
C {lab_pin.sym} 1580 1880 0 1 {name=l298 lab=vss}
T {CMFB pair} 1540 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1880 0 0 {name=M14 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1850 0 1 {name=l299 lab=cmfb}
C {lab_pin.sym} 1800 1880 0 0 {name=l300 lab=sensegate}
C {lab_pin.sym} 1840 1910 0 1 {name=l301 lab=cmtailb}
C {lab_pin.sym} 1840 1880 0 1 {name=l302 lab=vss}
T {CMFB pair} 1800 1925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l303 lab=cmref}
C {lab_pin.sym} -20 2100 0 0 {name=l304 lab=vcm}
C {lab_pin.sym} 20 2130 0 1 {name=l305 lab=cmtailb}
C {lab_pin.sym} 20 2100 0 1 {name=l306 lab=vss}
T {CMFB pair} -20 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2100 0 0 {name=M16 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2070 0 1 {name=l307 lab=cmtaila}
C {lab_pin.sym} 240 2100 0 0 {name=l308 lab=nbias}
C {lab_pin.sym} 280 2130 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 280 2100 0 1 {name=l310 lab=vss}
T {1 uA tail} 240 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=M17 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l311 lab=cmtailb}
C {lab_pin.sym} 500 2100 0 0 {name=l312 lab=nbias}
C {lab_pin.sym} 540 2130 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 540 2100 0 1 {name=l314 lab=vss}
T {1 uA tail} 500 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2100 0 0 {name=M18 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=l315 lab=vdda}
C {lab_pin.sym} 760 2100 0 0 {name=l316 lab=cmfb}
C {lab_pin.sym} 800 2130 0 1 {name=l317 lab=cmfb}
C {lab_pin.sym} 800 2100 0 1 {name=l318 lab=vdda}
T {1 uA diode, copy of load} 760 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2100 0 0 {name=M19 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 1 {name=l319 lab=vdda}
C {lab_pin.sym} 1020 2100 0 0 {name=l320 lab=cmref}
C {lab_pin.sym} 1060 2130 0 1 {name=l321 lab=cmref}
C {lab_pin.sym} 1060 2100 0 1 {name=l322 lab=vdda}
T {balances M18} 1020 2145 0 0 0.15 0.15 {}
T {Wire loads} -150 2220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2320 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2290 0 1 {name=l323 lab=sump}
C {lab_pin.sym} 0 2350 0 1 {name=l324 lab=vss}
T {summing node wiring} -20 2365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 2320 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 2290 0 1 {name=l325 lab=sumn}
C {lab_pin.sym} 260 2350 0 1 {name=l326 lab=vss}
T {summing node wiring} 240 2365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 2320 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 2290 0 1 {name=l327 lab=outp}
C {lab_pin.sym} 520 2350 0 1 {name=l328 lab=vss}
T {output to comparator and DAC} 500 2365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 2320 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 780 2290 0 1 {name=l329 lab=outn}
C {lab_pin.sym} 780 2350 0 1 {name=l330 lab=vss}
T {output to comparator and DAC} 760 2365 0 0 0.15 0.15 {}
