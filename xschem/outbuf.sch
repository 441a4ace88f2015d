v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MTp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail, always on, about 100 ua} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MPp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input pair} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=MPp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=follow_p}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {input pair} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MMp1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MMp2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=follow_p}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror output} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=Cp model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l21 sig_type=std_logic lab=follow_p}
C {lab_pin.sym} 1500 130 0 1 {name=l22 sig_type=std_logic lab=sense_p}
T {about 15 ff coupling} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=MFpN l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l23 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 1740 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 130 0 1 {name=l25 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1780 100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {long channel, high-ohmic bias path} 1700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=MFpP l=6u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 70 0 1 {name=l27 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 2000 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 130 0 1 {name=l29 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 2040 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {sized against the nmos for even duty} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MApN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l31 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 180 340 0 0 {name=l32 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 220 370 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 0 1 {name=l34 sig_type=std_logic lab=vss}
T {small, keeps the mirror's load low} 140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 340 0 0 {name=MApP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 340 0 0 {name=l36 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 480 370 0 1 {name=l37 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 480 340 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {same 1:2 ratio as the chain} 400 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 0 {name=MBpN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l39 sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 700 340 0 0 {name=l40 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 740 370 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 340 0 1 {name=l42 sig_type=std_logic lab=vss}
T {fanout three} 660 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 340 0 0 {name=MBpP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 340 0 0 {name=l44 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 1000 370 0 1 {name=l45 sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 1000 340 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {fanout three} 920 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 340 0 0 {name=MTn l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 340 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 370 0 1 {name=l49 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1260 340 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {tail, always on, about 100 ua} 1180 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 340 0 0 {name=MPn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 1 {name=l51 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1480 340 0 0 {name=l52 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 370 0 1 {name=l53 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1520 340 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {input pair} 1440 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 340 0 0 {name=MPn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l55 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1740 340 0 0 {name=l56 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1780 370 0 1 {name=l57 sig_type=std_logic lab=follow_n}
C {lab_pin.sym} 1780 340 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {input pair} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 340 0 0 {name=MMn1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 310 0 1 {name=l59 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 2000 340 0 0 {name=l60 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 2040 370 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 340 0 1 {name=l62 sig_type=std_logic lab=vss}
T {mirror diode} 1960 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MMn2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l63 sig_type=std_logic lab=follow_n}
C {lab_pin.sym} 180 580 0 0 {name=l64 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 220 610 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 580 0 1 {name=l66 sig_type=std_logic lab=vss}
T {mirror output} 140 625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 580 0 0 {name=Cn model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 460 550 0 1 {name=l67 sig_type=std_logic lab=follow_n}
C {lab_pin.sym} 460 610 0 1 {name=l68 sig_type=std_logic lab=sense_n}
T {about 15 ff coupling} 400 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 580 0 0 {name=MFnN l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l69 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 700 580 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 610 0 1 {name=l71 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 740 580 0 1 {name=l72 sig_type=std_logic lab=vss}
T {long channel, high-ohmic bias path} 660 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 580 0 0 {name=MFnP l=6u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 1 {name=l73 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 960 580 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 610 0 1 {name=l75 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 1000 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {sized against the nmos for even duty} 920 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 580 0 0 {name=MAnN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 550 0 1 {name=l77 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 1220 580 0 0 {name=l78 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1260 610 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 580 0 1 {name=l80 sig_type=std_logic lab=vss}
T {small, keeps the mirror's load low} 1180 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=MAnP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 580 0 0 {name=l82 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1520 610 0 1 {name=l83 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 1520 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same 1:2 ratio as the chain} 1440 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 580 0 0 {name=MBnN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 550 0 1 {name=l85 sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 1740 580 0 0 {name=l86 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 1780 610 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 580 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fanout three} 1700 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 580 0 0 {name=MBnP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 550 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 580 0 0 {name=l90 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 2040 610 0 1 {name=l91 sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 2040 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {fanout three} 1960 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l93 sig_type=std_logic lab=drive}
C {lab_pin.sym} 180 820 0 0 {name=l94 sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 220 850 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 820 0 1 {name=l96 sig_type=std_logic lab=vss}
T {fanout three} 140 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 820 0 0 {name=MCP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 790 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 820 0 0 {name=l98 sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 480 850 0 1 {name=l99 sig_type=std_logic lab=drive}
C {lab_pin.sym} 480 820 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {fanout three} 400 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 820 0 0 {name=MDN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 790 0 1 {name=l101 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 700 820 0 0 {name=l102 sig_type=std_logic lab=drive}
C {lab_pin.sym} 740 850 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 820 0 1 {name=l104 sig_type=std_logic lab=vss}
T {200 ff at 600 mhz} 660 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 820 0 0 {name=MDP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 820 0 0 {name=l106 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1000 850 0 1 {name=l107 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1000 820 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {200 ff at 600 mhz} 920 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 820 0 0 {name=MEN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=l109 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1220 820 0 0 {name=l110 sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 1260 850 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 820 0 1 {name=l112 sig_type=std_logic lab=vss}
T {prescaler input and its wire} 1180 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 820 0 0 {name=MEP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 820 0 0 {name=l114 sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 1520 850 0 1 {name=l115 sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1520 820 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {prescaler input and its wire} 1440 865 0 0 0.2 0.2 {}
C {ipin.sym} 200 1060 0 0 {name=p1 lab=inp}
C {ipin.sym} 400 1060 0 0 {name=p2 lab=inn}
C {opin.sym} 600 1060 0 0 {name=p3 lab=clk_out}
C {opin.sym} 800 1060 0 0 {name=p4 lab=clk_div}
C {iopin.sym} 1000 1060 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1200 1060 0 0 {name=p6 lab=vss}
