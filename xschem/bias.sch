v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch  bias mirrors, vcm and vcmi, power-down
--------------------------------------------------------} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_pre}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_int}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_dac}
C {opin.sym} -400 280 0 0 {name=p8 lab=vcm}
C {opin.sym} -400 320 0 0 {name=p9 lab=vcmi}
T {Reference input, low-voltage cascode} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RREF w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 470 0 1 {name=l2 sig_type=std_logic lab=nb}
T {30k, 0.15 V cascode headroom} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MNREFC l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 470 0 1 {name=l4 sig_type=std_logic lab=nr}
C {lab_pin.sym} 320 440 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l6 sig_type=std_logic lab=ibias}
T {5 fingers of 2u, low Vgs} 340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MNREF_1 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l7 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 620 470 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=l10 sig_type=std_logic lab=nb}
T {5 uA diode, level 1 of 4, 1/f} 640 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MNREF_2 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l11 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 920 470 0 1 {name=l12 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 920 440 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l14 sig_type=std_logic lab=nb}
T {5 uA diode, level 2 of 4, 1/f} 940 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNREF_3 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l15 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1220 470 0 1 {name=l16 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1220 440 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 440 0 0 {name=l18 sig_type=std_logic lab=nb}
T {5 uA diode, level 3 of 4, 1/f} 1240 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNREF_4 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1520 470 0 1 {name=l20 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 1520 440 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l22 sig_type=std_logic lab=nb}
T {5 uA diode, level 4 of 4, 1/f} 1540 480 0 0 0.15 0.15 {}
T {Current sinks} -40 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNPRE_1 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l23 sig_type=std_logic lab=xpre1}
C {lab_pin.sym} 20 730 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=nb}
T {matches MNREF, level 1 of 4} 40 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MNPRE_2 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l27 sig_type=std_logic lab=xpre2}
C {lab_pin.sym} 320 730 0 1 {name=l28 sig_type=std_logic lab=xpre1}
C {lab_pin.sym} 320 700 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l30 sig_type=std_logic lab=nb}
T {matches MNREF, level 2 of 4} 340 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNPRE_3 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l31 sig_type=std_logic lab=xpre3}
C {lab_pin.sym} 620 730 0 1 {name=l32 sig_type=std_logic lab=xpre2}
C {lab_pin.sym} 620 700 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l34 sig_type=std_logic lab=nb}
T {matches MNREF, level 3 of 4} 640 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MNPRE_4 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l35 sig_type=std_logic lab=xpre}
C {lab_pin.sym} 920 730 0 1 {name=l36 sig_type=std_logic lab=xpre3}
C {lab_pin.sym} 920 700 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 700 0 0 {name=l38 sig_type=std_logic lab=nb}
T {matches MNREF, level 4 of 4} 940 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNPREC l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l39 sig_type=std_logic lab=ib_pre}
C {lab_pin.sym} 1220 730 0 1 {name=l40 sig_type=std_logic lab=xpre}
C {lab_pin.sym} 1220 700 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 700 0 0 {name=l42 sig_type=std_logic lab=ibias}
T {5 fingers} 1240 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MNINT_1 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l43 sig_type=std_logic lab=xint1}
C {lab_pin.sym} 1520 730 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 700 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 700 0 0 {name=l46 sig_type=std_logic lab=nb}
T {matches MNREF, level 1 of 4} 1540 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MNINT_2 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l47 sig_type=std_logic lab=xint2}
C {lab_pin.sym} 20 950 0 1 {name=l48 sig_type=std_logic lab=xint1}
C {lab_pin.sym} 20 920 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l50 sig_type=std_logic lab=nb}
T {matches MNREF, level 2 of 4} 40 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 920 0 0 {name=MNINT_3 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 1 {name=l51 sig_type=std_logic lab=xint3}
C {lab_pin.sym} 320 950 0 1 {name=l52 sig_type=std_logic lab=xint2}
C {lab_pin.sym} 320 920 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 920 0 0 {name=l54 sig_type=std_logic lab=nb}
T {matches MNREF, level 3 of 4} 340 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=MNINT_4 l=10u w=5u ng=5 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l55 sig_type=std_logic lab=xint}
C {lab_pin.sym} 620 950 0 1 {name=l56 sig_type=std_logic lab=xint3}
C {lab_pin.sym} 620 920 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 920 0 0 {name=l58 sig_type=std_logic lab=nb}
T {matches MNREF, level 4 of 4} 640 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=MNINTC l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 1 {name=l59 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 920 950 0 1 {name=l60 sig_type=std_logic lab=xint}
C {lab_pin.sym} 920 920 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 920 0 0 {name=l62 sig_type=std_logic lab=ibias}
T {5 fingers} 940 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MNDAC_1 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l63 sig_type=std_logic lab=xdac1}
C {lab_pin.sym} 1220 950 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 920 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 920 0 0 {name=l66 sig_type=std_logic lab=nb}
T {2 uA to dac, level 1 of 6, 1/f} 1240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=MNDAC_2 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 1 {name=l67 sig_type=std_logic lab=xdac2}
C {lab_pin.sym} 1520 950 0 1 {name=l68 sig_type=std_logic lab=xdac1}
C {lab_pin.sym} 1520 920 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 920 0 0 {name=l70 sig_type=std_logic lab=nb}
T {2 uA to dac, level 2 of 6, 1/f} 1540 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MNDAC_3 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l71 sig_type=std_logic lab=xdac3}
C {lab_pin.sym} 20 1170 0 1 {name=l72 sig_type=std_logic lab=xdac2}
C {lab_pin.sym} 20 1140 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1140 0 0 {name=l74 sig_type=std_logic lab=nb}
T {2 uA to dac, level 3 of 6, 1/f} 40 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1140 0 0 {name=MNDAC_4 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l75 sig_type=std_logic lab=xdac4}
C {lab_pin.sym} 320 1170 0 1 {name=l76 sig_type=std_logic lab=xdac3}
C {lab_pin.sym} 320 1140 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1140 0 0 {name=l78 sig_type=std_logic lab=nb}
T {2 uA to dac, level 4 of 6, 1/f} 340 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MNDAC_5 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l79 sig_type=std_logic lab=xdac5}
C {lab_pin.sym} 620 1170 0 1 {name=l80 sig_type=std_logic lab=xdac4}
C {lab_pin.sym} 620 1140 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1140 0 0 {name=l82 sig_type=std_logic lab=nb}
T {2 uA to dac, level 5 of 6, 1/f} 640 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MNDAC_6 l=10u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l83 sig_type=std_logic lab=xdac}
C {lab_pin.sym} 920 1170 0 1 {name=l84 sig_type=std_logic lab=xdac5}
C {lab_pin.sym} 920 1140 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1140 0 0 {name=l86 sig_type=std_logic lab=nb}
T {2 uA to dac, level 6 of 6, 1/f} 940 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MNDACC l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l87 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1220 1170 0 1 {name=l88 sig_type=std_logic lab=xdac}
C {lab_pin.sym} 1220 1140 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1140 0 0 {name=l90 sig_type=std_logic lab=ibias}
T {wide, MNDAC headroom at 2 uA} 1240 1180 0 0 0.15 0.15 {}
T {Common-mode divider} -40 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPDIV l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1430 0 1 {name=l92 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 20 1400 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l94 sig_type=std_logic lab=pdi}
T {wide for 1 mV drop, 0.3 um for off leakage} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=RDIV1 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 1 {name=l95 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 300 1430 0 1 {name=l96 sig_type=std_logic lab=d1}
T {15k unit, 8 uA string} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RDIV2 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 1 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 1430 0 1 {name=l98 sig_type=std_logic lab=d2}
T {15k unit, 8 uA string} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RDIV3 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1370 0 1 {name=l99 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 1430 0 1 {name=l100 sig_type=std_logic lab=d3}
T {15k unit, 8 uA string} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RDIV4 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l101 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1200 1430 0 1 {name=l102 sig_type=std_logic lab=d4}
T {15k unit, 8 uA string} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RDIV5 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 1 {name=l103 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1500 1430 0 1 {name=l104 sig_type=std_logic lab=vcm}
T {15k unit, 8 uA string} 1540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=RDIV6 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1590 0 1 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1650 0 1 {name=l106 sig_type=std_logic lab=d6}
T {15k unit, 8 uA string} 40 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1620 0 0 {name=RDIV7 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1590 0 1 {name=l107 sig_type=std_logic lab=d6}
C {lab_pin.sym} 300 1650 0 1 {name=l108 sig_type=std_logic lab=vcmi}
T {15k unit, 8 uA string} 340 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1620 0 0 {name=RDIV8 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1590 0 1 {name=l109 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 600 1650 0 1 {name=l110 sig_type=std_logic lab=d8}
T {15k unit, 8 uA string} 640 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1620 0 0 {name=RDIV9 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1590 0 1 {name=l111 sig_type=std_logic lab=d8}
C {lab_pin.sym} 900 1650 0 1 {name=l112 sig_type=std_logic lab=d9}
T {15k unit, 8 uA string} 940 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1620 0 0 {name=RDIV10 w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1590 0 1 {name=l113 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1200 1650 0 1 {name=l114 sig_type=std_logic lab=vss}
T {15k unit, 8 uA string} 1240 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1620 0 0 {name=CCM model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1590 0 1 {name=l115 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1500 1650 0 1 {name=l116 sig_type=std_logic lab=vss}
T {10 pF, 0.37 us with 37.5k} 1540 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CCMI model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 1 {name=l117 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 0 1870 0 1 {name=l118 sig_type=std_logic lab=vss}
T {5 pF, 0.16 us with 31.5k} 40 1880 0 0 0.15 0.15 {}
T {Power-down} -40 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2130 0 1 {name=l120 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2100 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2100 0 0 {name=l122 sig_type=std_logic lab=pd}
T {minimum inverter} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MNPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l123 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 2130 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2100 0 0 {name=l126 sig_type=std_logic lab=pd}
T {minimum inverter} 340 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MPPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 2130 0 1 {name=l128 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 620 2100 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 2100 0 0 {name=l130 sig_type=std_logic lab=pdb}
T {minimum inverter} 640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MNPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l131 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 920 2130 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2100 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2100 0 0 {name=l134 sig_type=std_logic lab=pdb}
T {minimum inverter} 940 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MNPDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l135 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 2130 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2100 0 0 {name=l138 sig_type=std_logic lab=pdi}
T {holds ibias at vss} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MNPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l139 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 2130 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2100 0 0 {name=l142 sig_type=std_logic lab=pdi}
T {mirror gates to vss} 1540 2140 0 0 0.15 0.15 {}
T {Wire loads} -40 2220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2360 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2330 0 1 {name=l143 sig_type=std_logic lab=ib_pre}
C {lab_pin.sym} 0 2390 0 1 {name=l144 sig_type=std_logic lab=vss}
T {route to preamp} 40 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 2360 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2330 0 1 {name=l145 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 300 2390 0 1 {name=l146 sig_type=std_logic lab=vss}
T {route to integrator} 340 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 2360 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2330 0 1 {name=l147 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 600 2390 0 1 {name=l148 sig_type=std_logic lab=vss}
T {route to dac} 640 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 2360 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 900 2330 0 1 {name=l149 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 2390 0 1 {name=l150 sig_type=std_logic lab=vss}
T {route to three blocks} 940 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2360 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 2330 0 1 {name=l151 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1200 2390 0 1 {name=l152 sig_type=std_logic lab=vss}
T {route to preamp} 1240 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2360 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 2330 0 1 {name=l153 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1500 2390 0 1 {name=l154 sig_type=std_logic lab=vss}
T {route from pad} 1540 2400 0 0 0.15 0.15 {}
