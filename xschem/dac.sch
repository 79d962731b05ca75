v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
dac.sch  cascode current DAC with switched sign
--------------------------------------------------------} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=on}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dir}
C {ipin.sym} -400 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=outn}
T {Reference diode and gate filters} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPREF l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 470 0 1 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 440 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 440 0 0 {name=l4 sig_type=std_logic lab=ib}
T {1 uA diode, gm/I near 7} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 440 0 0 {name=RFP w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 410 0 1 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 470 0 1 {name=l6 sig_type=std_logic lab=pg}
T {200k, filter pole 320 kHz} 340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 440 0 0 {name=CFP model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 600 410 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 470 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {2.5 pF, filter pole 320 kHz} 640 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPMIR l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 470 0 1 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 440 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 440 0 0 {name=l12 sig_type=std_logic lab=ib}
T {matches MPREF, feeds sink diode} 940 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 440 0 0 {name=RCN w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 410 0 1 {name=l13 sig_type=std_logic lab=na}
C {lab_pin.sym} 1200 470 0 1 {name=l14 sig_type=std_logic lab=nb}
T {200k, 0.2 V cascode headroom} 1240 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNREFC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1520 470 0 1 {name=l16 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1520 440 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l18 sig_type=std_logic lab=na}
T {wide cascode, low Vgs} 1540 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNREF l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 690 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l22 sig_type=std_logic lab=nb}
T {1 uA, gm/I near 8} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 660 0 0 {name=RFN w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 630 0 1 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 690 0 1 {name=l24 sig_type=std_logic lab=ng}
T {200k, filter pole 320 kHz} 340 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=CFN model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 1 {name=l25 sig_type=std_logic lab=ng}
C {lab_pin.sym} 600 690 0 1 {name=l26 sig_type=std_logic lab=vss}
T {2.5 pF, filter pole 320 kHz} 640 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=MNCP l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 690 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 660 0 0 {name=l30 sig_type=std_logic lab=nb}
T {half current for vcp} 940 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPCP l=20u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 690 0 1 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 660 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 660 0 0 {name=l34 sig_type=std_logic lab=vcp}
T {weak diode, MPSRC Vds near 0.4 V} 1240 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 660 0 0 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 630 0 1 {name=l35 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1500 690 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {0.5 pF, holds vcp against kicks} 1540 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 0 910 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.5 pF, holds na against kicks} 40 920 0 0 0.15 0.15 {}
T {Output current source and sink} -40 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MPSRC l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1170 0 1 {name=l40 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 1140 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1140 0 0 {name=l42 sig_type=std_logic lab=pg}
T {matches MPREF, low noise} 40 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1140 0 0 {name=MPSRCC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 1170 0 1 {name=l44 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 1140 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1140 0 0 {name=l46 sig_type=std_logic lab=vcp}
T {wide cascode, low Vdsat} 340 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MNSNK l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 620 1170 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1140 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1140 0 0 {name=l50 sig_type=std_logic lab=ng}
T {matches MNREF, low noise} 640 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MNSNKC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l51 sig_type=std_logic lab=snk}
C {lab_pin.sym} 920 1170 0 1 {name=l52 sig_type=std_logic lab=sn}
C {lab_pin.sym} 920 1140 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1140 0 0 {name=l54 sig_type=std_logic lab=na}
T {matches MNREFC} 940 1180 0 0 0.15 0.15 {}
T {Sign switches} -40 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPSN l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l55 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 1430 0 1 {name=l56 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1400 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1400 0 0 {name=l58 sig_type=std_logic lab=gpn}
T {long channel at VDDA/2} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPSP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l59 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 1430 0 1 {name=l60 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 1400 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1400 0 0 {name=l62 sig_type=std_logic lab=gpp}
T {long channel at VDDA/2} 340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPSD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l63 sig_type=std_logic lab=src}
C {lab_pin.sym} 620 1430 0 1 {name=l64 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 1400 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 1400 0 0 {name=l66 sig_type=std_logic lab=gdumpp}
T {long channel at VDDA/2} 640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MNSP l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 1430 0 1 {name=l68 sig_type=std_logic lab=snk}
C {lab_pin.sym} 920 1400 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1400 0 0 {name=l70 sig_type=std_logic lab=gnp}
T {long channel at VDDA/2} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNSN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 1430 0 1 {name=l72 sig_type=std_logic lab=snk}
C {lab_pin.sym} 1220 1400 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l74 sig_type=std_logic lab=gnn}
T {long channel at VDDA/2} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNSD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 1430 0 1 {name=l76 sig_type=std_logic lab=snk}
C {lab_pin.sym} 1520 1400 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=l78 sig_type=std_logic lab=gdumpn}
T {long channel at VDDA/2} 1540 1440 0 0 0.15 0.15 {}
T {Power-down clamps} -40 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 0 {name=MPPDI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1690 0 1 {name=l80 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1660 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1660 0 0 {name=l82 sig_type=std_logic lab=pdb}
T {clamp, low leakage} 40 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1660 0 0 {name=MPPDG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1690 0 1 {name=l84 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 1660 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1660 0 0 {name=l86 sig_type=std_logic lab=pdb}
T {clamp, low leakage} 340 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1660 0 0 {name=MPPDC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1690 0 1 {name=l88 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 1660 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 1660 0 0 {name=l90 sig_type=std_logic lab=pdb}
T {clamp, low leakage} 640 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1660 0 0 {name=MNPDA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1630 0 1 {name=l91 sig_type=std_logic lab=na}
C {lab_pin.sym} 920 1690 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1660 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1660 0 0 {name=l94 sig_type=std_logic lab=pdi}
T {clamp, low leakage} 940 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=MNPDB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1630 0 1 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1690 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1660 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1660 0 0 {name=l98 sig_type=std_logic lab=pdi}
T {clamp, low leakage} 1240 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1660 0 0 {name=MNPDG l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=l99 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1520 1690 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1660 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1660 0 0 {name=l102 sig_type=std_logic lab=pdi}
T {clamp, low leakage} 1540 1700 0 0 0.15 0.15 {}
T {Input receivers} -40 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPPD1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1950 0 1 {name=l104 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1920 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1920 0 0 {name=l106 sig_type=std_logic lab=pd}
T {long L, low leakage at ff_hot} 40 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MNPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l107 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 1950 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1920 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1920 0 0 {name=l110 sig_type=std_logic lab=pd}
T {minimum inverter} 340 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1920 0 0 {name=MPPD2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1890 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1950 0 1 {name=l112 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 620 1920 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 1920 0 0 {name=l114 sig_type=std_logic lab=pdb}
T {long L, low leakage at ff_hot} 640 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1920 0 0 {name=MNPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1890 0 1 {name=l115 sig_type=std_logic lab=pdi}
C {lab_pin.sym} 920 1950 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1920 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1920 0 0 {name=l118 sig_type=std_logic lab=pdb}
T {minimum inverter} 940 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MPDIR1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1950 0 1 {name=l120 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 1220 1920 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 1920 0 0 {name=l122 sig_type=std_logic lab=dir}
T {long L, low leakage at ff_hot} 1240 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1920 0 0 {name=MNDIR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1890 0 1 {name=l123 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 1520 1950 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1920 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1920 0 0 {name=l126 sig_type=std_logic lab=dir}
T {minimum inverter} 1540 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MPDIR2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2170 0 1 {name=l128 sig_type=std_logic lab=dirx}
C {lab_pin.sym} 20 2140 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2140 0 0 {name=l130 sig_type=std_logic lab=dirb}
T {long L, low leakage at ff_hot} 40 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2140 0 0 {name=MNDIR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2110 0 1 {name=l131 sig_type=std_logic lab=dirx}
C {lab_pin.sym} 320 2170 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2140 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2140 0 0 {name=l134 sig_type=std_logic lab=dirb}
T {minimum inverter} 340 2180 0 0 0.15 0.15 {}
T {on delay behind dir} -40 2260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPON1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2430 0 1 {name=l136 sig_type=std_logic lab=on1}
C {lab_pin.sym} 20 2400 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l138 sig_type=std_logic lab=on}
T {long channel, chain near 3 ns} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MNON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l139 sig_type=std_logic lab=on1}
C {lab_pin.sym} 320 2430 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l142 sig_type=std_logic lab=on}
T {short L, long-L NMOS leak at ff_hot} 340 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MPON2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 2430 0 1 {name=l144 sig_type=std_logic lab=on2}
C {lab_pin.sym} 620 2400 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 2400 0 0 {name=l146 sig_type=std_logic lab=on1}
T {long channel, chain near 3 ns} 640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MNON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l147 sig_type=std_logic lab=on2}
C {lab_pin.sym} 920 2430 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l150 sig_type=std_logic lab=on1}
T {short L, long-L NMOS leak at ff_hot} 940 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPON3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l151 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 2430 0 1 {name=l152 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1220 2400 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 2400 0 0 {name=l154 sig_type=std_logic lab=on2}
T {long channel, chain near 3 ns} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MNON3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l155 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1520 2430 0 1 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2400 0 0 {name=l158 sig_type=std_logic lab=on2}
T {short L, long-L NMOS leak at ff_hot} 1540 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=MPON4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2650 0 1 {name=l160 sig_type=std_logic lab=ond}
C {lab_pin.sym} 20 2620 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2620 0 0 {name=l162 sig_type=std_logic lab=on3}
T {long channel, chain near 3 ns} 40 2660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2620 0 0 {name=MNON4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2590 0 1 {name=l163 sig_type=std_logic lab=ond}
C {lab_pin.sym} 320 2650 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2620 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2620 0 0 {name=l166 sig_type=std_logic lab=on3}
T {short L, long-L NMOS leak at ff_hot} 340 2660 0 0 0.15 0.15 {}
T {Switch decode} -40 2740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPAGN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2910 0 1 {name=l168 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 20 2880 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2880 0 0 {name=l170 sig_type=std_logic lab=ond}
T {minimum gate} 40 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2880 0 0 {name=MPBGN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l171 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 2910 0 1 {name=l172 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 320 2880 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 2880 0 0 {name=l174 sig_type=std_logic lab=dirx}
T {minimum gate} 340 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2880 0 0 {name=MNAGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 1 {name=l175 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 620 2910 0 1 {name=l176 sig_type=std_logic lab=gpn_s}
C {lab_pin.sym} 620 2880 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2880 0 0 {name=l178 sig_type=std_logic lab=ond}
T {minimum gate} 640 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2880 0 0 {name=MNBGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2850 0 1 {name=l179 sig_type=std_logic lab=gpn_s}
C {lab_pin.sym} 920 2910 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2880 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2880 0 0 {name=l182 sig_type=std_logic lab=dirx}
T {minimum gate} 940 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2880 0 0 {name=MPAGP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l183 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 2910 0 1 {name=l184 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1220 2880 0 1 {name=l185 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 2880 0 0 {name=l186 sig_type=std_logic lab=ond}
T {minimum gate} 1240 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2880 0 0 {name=MPBGP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 1 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 2910 0 1 {name=l188 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1520 2880 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 2880 0 0 {name=l190 sig_type=std_logic lab=dirb}
T {minimum gate} 1540 2920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MNAGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l191 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 20 3130 0 1 {name=l192 sig_type=std_logic lab=gpp_s}
C {lab_pin.sym} 20 3100 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3100 0 0 {name=l194 sig_type=std_logic lab=ond}
T {minimum gate} 40 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3100 0 0 {name=MNBGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3070 0 1 {name=l195 sig_type=std_logic lab=gpp_s}
C {lab_pin.sym} 320 3130 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3100 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3100 0 0 {name=l198 sig_type=std_logic lab=dirb}
T {minimum gate} 340 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3100 0 0 {name=MPSNP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3070 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 3130 0 1 {name=l200 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 620 3100 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 3100 0 0 {name=l202 sig_type=std_logic lab=gpn}
T {long L, low leakage at ff_hot} 640 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3100 0 0 {name=MNSNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 1 {name=l203 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 920 3130 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3100 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3100 0 0 {name=l206 sig_type=std_logic lab=gpn}
T {minimum inverter} 940 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3100 0 0 {name=MPSNN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l207 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 3130 0 1 {name=l208 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1220 3100 0 1 {name=l209 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 3100 0 0 {name=l210 sig_type=std_logic lab=gpp}
T {long L, low leakage at ff_hot} 1240 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3100 0 0 {name=MNSNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3070 0 1 {name=l211 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1520 3130 0 1 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3100 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 3100 0 0 {name=l214 sig_type=std_logic lab=gpp}
T {minimum inverter} 1540 3140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3320 0 0 {name=MPDN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 3350 0 1 {name=l216 sig_type=std_logic lab=gdumpn}
C {lab_pin.sym} 20 3320 0 1 {name=l217 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3320 0 0 {name=l218 sig_type=std_logic lab=ond}
T {long L, low leakage at ff_hot} 40 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3320 0 0 {name=MNDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3290 0 1 {name=l219 sig_type=std_logic lab=gdumpn}
C {lab_pin.sym} 320 3350 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3320 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3320 0 0 {name=l222 sig_type=std_logic lab=ond}
T {minimum inverter} 340 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3320 0 0 {name=MPDP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3290 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 3350 0 1 {name=l224 sig_type=std_logic lab=gdumpp}
C {lab_pin.sym} 620 3320 0 1 {name=l225 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 3320 0 0 {name=l226 sig_type=std_logic lab=gdumpn}
T {long L, low leakage at ff_hot} 640 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3320 0 0 {name=MNDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3290 0 1 {name=l227 sig_type=std_logic lab=gdumpp}
C {lab_pin.sym} 920 3350 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3320 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3320 0 0 {name=l230 sig_type=std_logic lab=gdumpn}
T {minimum inverter} 940 3360 0 0 0.15 0.15 {}
T {Wire loads} -40 3440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3580 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3550 0 1 {name=l231 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3610 0 1 {name=l232 sig_type=std_logic lab=vss}
T {route to integrator} 40 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 3580 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3550 0 1 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 3610 0 1 {name=l234 sig_type=std_logic lab=vss}
T {route to integrator} 340 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 3580 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 3550 0 1 {name=l235 sig_type=std_logic lab=ib}
C {lab_pin.sym} 600 3610 0 1 {name=l236 sig_type=std_logic lab=vss}
T {route from bias} 640 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 3580 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 3550 0 1 {name=l237 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 3610 0 1 {name=l238 sig_type=std_logic lab=vss}
T {route from bias} 940 3620 0 0 0.15 0.15 {}
