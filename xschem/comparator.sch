v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  StrongARM comparator with delayed strobe and SR latch
------------------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -180 -500 0 0 {name=p1 lab=vdda}
C {iopin.sym} -70 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} 150 -500 0 0 {name=p4 lab=inn}
C {ipin.sym} 260 -500 0 0 {name=p5 lab=clk}
C {ipin.sym} 370 -500 0 0 {name=p6 lab=pd}
C {opin.sym} 480 -500 0 0 {name=p7 lab=q}
T {Power-down receiver and clock gate} -150 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=vss}
T {pd receiver} -20 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -320 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 -320 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 -290 0 1 {name=l7 lab=pd_b}
C {lab_pin.sym} 280 -320 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -320 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -350 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 500 -320 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 -290 0 1 {name=l11 lab=delay}
C {lab_pin.sym} 540 -320 0 1 {name=l12 lab=vdda}
T {NAND, fast pull-up resets delay} 500 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -320 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -350 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 760 -320 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 800 -290 0 1 {name=l15 lab=delay}
C {lab_pin.sym} 800 -320 0 1 {name=l16 lab=vdda}
T {NAND, fast pull-up resets delay} 760 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -320 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -350 0 1 {name=l17 lab=delay}
C {lab_pin.sym} 1020 -320 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1060 -290 0 1 {name=l19 lab=stack}
C {lab_pin.sym} 1060 -320 0 1 {name=l20 lab=vss}
T {NAND, pull-down through R1} 1020 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l21 lab=stack}
C {lab_pin.sym} 1280 -320 0 0 {name=l22 lab=pd_b}
C {lab_pin.sym} 1320 -290 0 1 {name=l23 lab=rdis}
C {lab_pin.sym} 1320 -320 0 1 {name=l24 lab=vss}
T {NAND, pull-down through R1} 1280 -275 0 0 0.15 0.15 {}
T {Strobe delay} -150 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=650e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l25 lab=rdis}
C {lab_pin.sym} 0 -70 0 1 {name=l26 lab=vss}
T {RC, 170 to 330 ns strobe delay} -20 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 -100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l27 lab=delay}
C {lab_pin.sym} 260 -70 0 1 {name=l28 lab=vss}
T {RC, 170 to 330 ns strobe delay} 240 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MI2N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l29 lab=strobe_b}
C {lab_pin.sym} 500 -100 0 0 {name=l30 lab=delay}
C {lab_pin.sym} 540 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 -100 0 1 {name=l32 lab=vss}
T {long L, threshold near VDDA/2} 500 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -100 0 0 {name=MI2P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 760 -100 0 0 {name=l34 lab=delay}
C {lab_pin.sym} 800 -70 0 1 {name=l35 lab=strobe_b}
C {lab_pin.sym} 800 -100 0 1 {name=l36 lab=vdda}
T {long L, threshold near VDDA/2} 760 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -130 0 1 {name=l37 lab=strobe_n}
C {lab_pin.sym} 1020 -100 0 0 {name=l38 lab=strobe_b}
C {lab_pin.sym} 1060 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1060 -100 0 1 {name=l40 lab=vss}
T {edge restore} 1020 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1280 -100 0 0 {name=l42 lab=strobe_b}
C {lab_pin.sym} 1320 -70 0 1 {name=l43 lab=strobe_n}
C {lab_pin.sym} 1320 -100 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -100 0 0 {name=MI4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -130 0 1 {name=l45 lab=strobe}
C {lab_pin.sym} 1540 -100 0 0 {name=l46 lab=strobe_n}
C {lab_pin.sym} 1580 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1580 -100 0 1 {name=l48 lab=vss}
T {tail driver} 1540 -55 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -100 0 0 {name=MI4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -130 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 1800 -100 0 0 {name=l50 lab=strobe_n}
C {lab_pin.sym} 1840 -70 0 1 {name=l51 lab=strobe}
C {lab_pin.sym} 1840 -100 0 1 {name=l52 lab=vdda}
T {StrongARM} -150 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l54 lab=strobe}
C {lab_pin.sym} 20 150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l56 lab=vss}
T {clocked tail} -20 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l57 lab=diffa}
C {lab_pin.sym} 240 120 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 280 150 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 280 120 0 1 {name=l60 lab=vss}
T {input pair, offset and kickback} 240 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l61 lab=diffb}
C {lab_pin.sym} 500 120 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 540 150 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 540 120 0 1 {name=l64 lab=vss}
T {input pair, offset and kickback} 500 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l65 lab=latcha}
C {lab_pin.sym} 760 120 0 0 {name=l66 lab=latchb}
C {lab_pin.sym} 800 150 0 1 {name=l67 lab=diffa}
C {lab_pin.sym} 800 120 0 1 {name=l68 lab=vss}
T {regeneration} 760 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l69 lab=latchb}
C {lab_pin.sym} 1020 120 0 0 {name=l70 lab=latcha}
C {lab_pin.sym} 1060 150 0 1 {name=l71 lab=diffb}
C {lab_pin.sym} 1060 120 0 1 {name=l72 lab=vss}
T {regeneration} 1020 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 1280 120 0 0 {name=l74 lab=latchb}
C {lab_pin.sym} 1320 150 0 1 {name=l75 lab=latcha}
C {lab_pin.sym} 1320 120 0 1 {name=l76 lab=vdda}
T {regeneration} 1280 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1540 120 0 0 {name=l78 lab=latcha}
C {lab_pin.sym} 1580 150 0 1 {name=l79 lab=latchb}
C {lab_pin.sym} 1580 120 0 1 {name=l80 lab=vdda}
T {regeneration} 1540 165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} -20 340 0 0 {name=l82 lab=strobe}
C {lab_pin.sym} 20 370 0 1 {name=l83 lab=latcha}
C {lab_pin.sym} 20 340 0 1 {name=l84 lab=vdda}
T {precharge} -20 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 310 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 240 340 0 0 {name=l86 lab=strobe}
C {lab_pin.sym} 280 370 0 1 {name=l87 lab=latchb}
C {lab_pin.sym} 280 340 0 1 {name=l88 lab=vdda}
T {precharge} 240 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 340 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 500 340 0 0 {name=l90 lab=strobe}
C {lab_pin.sym} 540 370 0 1 {name=l91 lab=diffa}
C {lab_pin.sym} 540 340 0 1 {name=l92 lab=vdda}
T {precharge} 500 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 340 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 310 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 760 340 0 0 {name=l94 lab=strobe}
C {lab_pin.sym} 800 370 0 1 {name=l95 lab=diffb}
C {lab_pin.sym} 800 340 0 1 {name=l96 lab=vdda}
T {precharge} 760 385 0 0 0.15 0.15 {}
T {SR latch and output} -150 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MI6N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l97 lab=seta}
C {lab_pin.sym} -20 560 0 0 {name=l98 lab=latcha}
C {lab_pin.sym} 20 590 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l100 lab=vss}
T {equal load on both latch nodes} -20 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MI6P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 240 560 0 0 {name=l102 lab=latcha}
C {lab_pin.sym} 280 590 0 1 {name=l103 lab=seta}
C {lab_pin.sym} 280 560 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MI7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 530 0 1 {name=l105 lab=reset}
C {lab_pin.sym} 500 560 0 0 {name=l106 lab=latchb}
C {lab_pin.sym} 540 590 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 560 0 1 {name=l108 lab=vss}
T {equal load on both latch nodes} 500 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MI7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 530 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 760 560 0 0 {name=l110 lab=latchb}
C {lab_pin.sym} 800 590 0 1 {name=l111 lab=reset}
C {lab_pin.sym} 800 560 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 560 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 530 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 1020 560 0 0 {name=l114 lab=reset}
C {lab_pin.sym} 1060 590 0 1 {name=l115 lab=nora}
C {lab_pin.sym} 1060 560 0 1 {name=l116 lab=vdda}
T {NOR3, pd clears q} 1020 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 560 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 530 0 1 {name=l117 lab=nora}
C {lab_pin.sym} 1280 560 0 0 {name=l118 lab=pd}
C {lab_pin.sym} 1320 590 0 1 {name=l119 lab=norb}
C {lab_pin.sym} 1320 560 0 1 {name=l120 lab=vdda}
T {NOR3, pd clears q} 1280 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 560 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 530 0 1 {name=l121 lab=norb}
C {lab_pin.sym} 1540 560 0 0 {name=l122 lab=hold_b}
C {lab_pin.sym} 1580 590 0 1 {name=l123 lab=hold}
C {lab_pin.sym} 1580 560 0 1 {name=l124 lab=vdda}
T {NOR3, pd clears q} 1540 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 560 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 530 0 1 {name=l125 lab=hold}
C {lab_pin.sym} 1800 560 0 0 {name=l126 lab=reset}
C {lab_pin.sym} 1840 590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 560 0 1 {name=l128 lab=vss}
T {NOR3, pd clears q} 1800 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l129 lab=hold}
C {lab_pin.sym} -20 780 0 0 {name=l130 lab=pd}
C {lab_pin.sym} 20 810 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l132 lab=vss}
T {NOR3, pd clears q} -20 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l133 lab=hold}
C {lab_pin.sym} 240 780 0 0 {name=l134 lab=hold_b}
C {lab_pin.sym} 280 810 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 780 0 1 {name=l136 lab=vss}
T {NOR3, pd clears q} 240 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=seta}
C {lab_pin.sym} 20 1030 0 1 {name=l139 lab=norc}
C {lab_pin.sym} 20 1000 0 1 {name=l140 lab=vdda}
T {NOR3, third input off to match} -20 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=ML8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l141 lab=norc}
C {lab_pin.sym} 240 1000 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 280 1030 0 1 {name=l143 lab=nord}
C {lab_pin.sym} 280 1000 0 1 {name=l144 lab=vdda}
T {NOR3, third input off to match} 240 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=ML9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l145 lab=nord}
C {lab_pin.sym} 500 1000 0 0 {name=l146 lab=hold}
C {lab_pin.sym} 540 1030 0 1 {name=l147 lab=hold_b}
C {lab_pin.sym} 540 1000 0 1 {name=l148 lab=vdda}
T {NOR3, third input off to match} 500 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=ML10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l149 lab=hold_b}
C {lab_pin.sym} 760 1000 0 0 {name=l150 lab=seta}
C {lab_pin.sym} 800 1030 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 800 1000 0 1 {name=l152 lab=vss}
T {NOR3, third input off to match} 760 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=ML11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l153 lab=hold_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1060 1030 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l156 lab=vss}
T {NOR3, third input off to match} 1020 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=ML12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l157 lab=hold_b}
C {lab_pin.sym} 1280 1000 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 1320 1030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l160 lab=vss}
T {NOR3, third input off to match} 1280 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MI5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 1 {name=l161 lab=q}
C {lab_pin.sym} 1540 1000 0 0 {name=l162 lab=hold_b}
C {lab_pin.sym} 1580 1030 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=l164 lab=vss}
T {output buffer} 1540 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1000 0 0 {name=MI5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l165 lab=vdda}
C {lab_pin.sym} 1800 1000 0 0 {name=l166 lab=hold_b}
C {lab_pin.sym} 1840 1030 0 1 {name=l167 lab=q}
C {lab_pin.sym} 1840 1000 0 1 {name=l168 lab=vdda}
T {Wire loads} -150 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -20 1220 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {diffa wiring} 0 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} -20 1190 0 0 {name=lw0a lab=diffa}
C {lab_pin.sym} -20 1250 0 0 {name=lw0b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 1220 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {diffb wiring} 260 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1190 0 0 {name=lw1a lab=diffb}
C {lab_pin.sym} 240 1250 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1220 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
T {latcha wiring} 520 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 1190 0 0 {name=lw2a lab=latcha}
C {lab_pin.sym} 500 1250 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1220 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
T {latchb wiring} 780 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1190 0 0 {name=lw3a lab=latchb}
C {lab_pin.sym} 760 1250 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1220 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
T {tail wiring} 1040 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1190 0 0 {name=lw4a lab=tail}
C {lab_pin.sym} 1020 1250 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1220 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
T {strobe wiring} 1300 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1190 0 0 {name=lw5a lab=strobe}
C {lab_pin.sym} 1280 1250 0 0 {name=lw5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1540 1220 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {strobe_n wiring} 1560 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1540 1190 0 0 {name=lw6a lab=strobe_n}
C {lab_pin.sym} 1540 1250 0 0 {name=lw6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1220 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
T {strobe_b wiring} 1820 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1190 0 0 {name=lw7a lab=strobe_b}
C {lab_pin.sym} 1800 1250 0 0 {name=lw7b lab=vss}
