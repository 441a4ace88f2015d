v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MST1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=up}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {series switch, small for the ring's load, its lag is part of the instant} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MST2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l5 sig_type=std_logic lab=un}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 480 130 0 1 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as MST1} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MSH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=short}
C {lab_pin.sym} 740 130 0 1 {name=l11 sig_type=std_logic lab=rep}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ties the input to the replica while shorted} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MSH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l13 sig_type=std_logic lab=un}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=short}
C {lab_pin.sym} 1000 130 0 1 {name=l15 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as MSH1} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=short}
C {lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {short inverter, static} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=short}
C {lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {short inverter, static} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l25 sig_type=std_logic lab=short}
C {lab_pin.sym} 1760 130 0 0 {name=l26 sig_type=std_logic lab=rep}
T {replica divider, fed from short itself} 1700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 100 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l27 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2020 130 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica at a third of short, near the ring crossing} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MG1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 370 0 1 {name=l31 sig_type=std_logic lab=gs}
C {lab_pin.sym} 220 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {track gate high while clk is low} 140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=MG1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l33 sig_type=std_logic lab=gs}
C {lab_pin.sym} 440 340 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {weak on purpose, its delay offsets the hold lag over temperature} 400 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 340 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 340 0 0 {name=l38 sig_type=std_logic lab=gs}
C {lab_pin.sym} 740 370 0 1 {name=l39 sig_type=std_logic lab=gd}
C {lab_pin.sym} 740 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {dummy gate, opposite phase} 660 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=MG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l41 sig_type=std_logic lab=gd}
C {lab_pin.sym} 960 340 0 0 {name=l42 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1000 370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 1 {name=l44 sig_type=std_logic lab=vss}
T {dummy gate, opposite phase} 920 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 340 0 0 {name=MG3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 340 0 0 {name=l46 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1260 370 0 1 {name=l47 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1260 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {resolve delay, not timed} 1180 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MG3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 1 {name=l49 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1480 340 0 0 {name=l50 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1520 370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 340 0 1 {name=l52 sig_type=std_logic lab=vss}
T {resolve delay, not timed} 1440 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 340 0 0 {name=MG4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 310 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 340 0 0 {name=l54 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1780 370 0 1 {name=l55 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {releases the latch once held} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 340 0 0 {name=MG4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 310 0 1 {name=l57 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2000 340 0 0 {name=l58 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2040 370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 340 0 1 {name=l60 sig_type=std_logic lab=vss}
T {releases the latch once held} 1960 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MSP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l61 sig_type=std_logic lab=hp}
C {lab_pin.sym} 180 580 0 0 {name=l62 sig_type=std_logic lab=gs}
C {lab_pin.sym} 220 610 0 1 {name=l63 sig_type=std_logic lab=up}
C {lab_pin.sym} 220 580 0 1 {name=l64 sig_type=std_logic lab=vss}
T {sampling switch, its lag and early turn-off set the instant} 140 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 580 0 0 {name=MSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 550 0 1 {name=l65 sig_type=std_logic lab=hn}
C {lab_pin.sym} 440 580 0 0 {name=l66 sig_type=std_logic lab=gs}
C {lab_pin.sym} 480 610 0 1 {name=l67 sig_type=std_logic lab=un}
C {lab_pin.sym} 480 580 0 1 {name=l68 sig_type=std_logic lab=vss}
T {as MSP} 400 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 580 0 0 {name=MDP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l69 sig_type=std_logic lab=dp}
C {lab_pin.sym} 700 580 0 0 {name=l70 sig_type=std_logic lab=gd}
C {lab_pin.sym} 740 610 0 1 {name=l71 sig_type=std_logic lab=up}
C {lab_pin.sym} 740 580 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dummy path, keeps the input load flat} 660 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 580 0 0 {name=MDN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 550 0 1 {name=l73 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 580 0 0 {name=l74 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1000 610 0 1 {name=l75 sig_type=std_logic lab=un}
C {lab_pin.sym} 1000 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as MDP} 920 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 580 0 0 {name=MCP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 550 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 580 0 0 {name=l78 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1260 610 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {dummy hold, gate as M1} 1180 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=MCN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 580 0 0 {name=l82 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 610 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {dummy hold, gate as M2} 1440 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 580 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 550 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 580 0 0 {name=l86 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1780 610 0 1 {name=l87 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1780 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {input pair, its gate is the hold cap} 1700 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 580 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 550 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 580 0 0 {name=l90 sig_type=std_logic lab=hn}
C {lab_pin.sym} 2040 610 0 1 {name=l91 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2040 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {as M1} 1960 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l93 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 820 0 0 {name=l94 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 850 0 1 {name=l95 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 820 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pmos latch} 140 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 820 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 790 0 1 {name=l97 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 820 0 0 {name=l98 sig_type=std_logic lab=sa}
C {lab_pin.sym} 480 850 0 1 {name=l99 sig_type=std_logic lab=sb}
C {lab_pin.sym} 480 820 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as M3} 400 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 820 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 790 0 1 {name=l101 sig_type=std_logic lab=sa}
C {lab_pin.sym} 700 820 0 0 {name=l102 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 850 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 820 0 1 {name=l104 sig_type=std_logic lab=vss}
T {nmos latch} 660 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 820 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 1 {name=l105 sig_type=std_logic lab=sb}
C {lab_pin.sym} 960 820 0 0 {name=l106 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 850 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 820 0 1 {name=l108 sig_type=std_logic lab=vss}
T {as M5} 920 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 820 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 790 0 1 {name=l109 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1220 820 0 0 {name=l110 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 850 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 820 0 1 {name=l112 sig_type=std_logic lab=vss}
T {reset while tracking} 1180 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 820 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 790 0 1 {name=l113 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 820 0 0 {name=l114 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1520 850 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 820 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as M7} 1440 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 820 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 790 0 1 {name=l117 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1740 820 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1780 850 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 820 0 1 {name=l120 sig_type=std_logic lab=vss}
T {weak reset of the pair node} 1700 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 820 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 790 0 1 {name=l121 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2000 820 0 0 {name=l122 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2040 850 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 820 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as M9} 1960 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 0 0 {name=MTD0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1060 0 0 {name=l126 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 220 1090 0 1 {name=l127 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 220 1060 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 140 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1060 0 0 {name=MTD0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1030 0 1 {name=l129 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 440 1060 0 0 {name=l130 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 480 1090 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1060 0 1 {name=l132 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 400 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1060 0 0 {name=MT0 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l133 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 700 1060 0 0 {name=l134 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 1090 0 1 {name=l135 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 740 1060 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {trim unit, off when its bit is set} 660 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1060 0 0 {name=MTD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1060 0 0 {name=l138 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1000 1090 0 1 {name=l139 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1000 1060 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 920 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1060 0 0 {name=MTD1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l141 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1220 1060 0 0 {name=l142 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1260 1090 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1060 0 1 {name=l144 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 1180 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1060 0 0 {name=MT1 l=0.2u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l145 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1480 1060 0 0 {name=l146 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1520 1090 0 1 {name=l147 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1520 1060 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {2 units} 1440 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1060 0 0 {name=MTD2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1060 0 0 {name=l150 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1780 1090 0 1 {name=l151 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1780 1060 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 1700 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1060 0 0 {name=MTD2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1030 0 1 {name=l153 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2000 1060 0 0 {name=l154 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 2040 1090 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1060 0 1 {name=l156 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 1960 1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MT2 l=0.2u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l157 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 180 1300 0 0 {name=l158 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1330 0 1 {name=l159 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 220 1300 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {4 units} 140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=MTD3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1270 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l162 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 480 1330 0 1 {name=l163 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 480 1300 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MTD3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l165 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 700 1300 0 0 {name=l166 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 740 1330 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1300 0 1 {name=l168 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 660 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1300 0 0 {name=MT3 l=0.2u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l169 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 960 1300 0 0 {name=l170 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1000 1330 0 1 {name=l171 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1000 1300 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {8 units} 920 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1300 0 0 {name=MTD4P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l174 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1260 1330 0 1 {name=l175 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1260 1300 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 1180 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MTD4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l177 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1480 1300 0 0 {name=l178 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1520 1330 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l180 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 1440 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1300 0 0 {name=MT4 l=0.2u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 1 {name=l181 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1740 1300 0 0 {name=l182 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 1330 0 1 {name=l183 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 1780 1300 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {16 units} 1700 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1300 0 0 {name=MTD5P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 1270 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1300 0 0 {name=l186 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 2040 1330 0 1 {name=l187 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 2040 1300 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {plate driver, scaled with the bit} 1960 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=MTD5N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l189 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 180 1540 0 0 {name=l190 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 220 1570 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1540 0 1 {name=l192 sig_type=std_logic lab=vss}
T {plate driver, scaled with the bit} 140 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1540 0 0 {name=MT5 l=0.2u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 1 {name=l193 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 440 1540 0 0 {name=l194 sig_type=std_logic lab=sb}
C {lab_pin.sym} 480 1570 0 1 {name=l195 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 480 1540 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {32 units} 400 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1540 0 0 {name=MTR1 l=0.2u w=0.15u ng=1 m=31 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1540 0 0 {name=l198 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 1570 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1540 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {reference, bits 0 to 4 on} 660 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1540 0 0 {name=MTR2 l=0.2u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1540 0 0 {name=l202 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 1570 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1540 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {reference, bit 5 off} 920 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1540 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1540 0 0 {name=l206 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1260 1570 0 1 {name=l207 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1260 1540 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {nor, holds early for the period} 1180 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1540 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 1 {name=l209 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1480 1540 0 0 {name=l210 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 1520 1570 0 1 {name=l211 sig_type=std_logic lab=early}
C {lab_pin.sym} 1520 1540 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {nor} 1440 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1540 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1510 0 1 {name=l213 sig_type=std_logic lab=early}
C {lab_pin.sym} 1740 1540 0 0 {name=l214 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1780 1570 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1540 0 1 {name=l216 sig_type=std_logic lab=vss}
T {nor} 1700 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1540 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1510 0 1 {name=l217 sig_type=std_logic lab=early}
C {lab_pin.sym} 2000 1540 0 0 {name=l218 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 2040 1570 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1540 0 1 {name=l220 sig_type=std_logic lab=vss}
T {nor} 1960 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1780 0 0 {name=MS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1750 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1780 0 0 {name=l222 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1810 0 1 {name=l223 sig_type=std_logic lab=y2}
C {lab_pin.sym} 220 1780 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {nor, as MS1} 140 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1780 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1750 0 1 {name=l225 sig_type=std_logic lab=y2}
C {lab_pin.sym} 440 1780 0 0 {name=l226 sig_type=std_logic lab=early}
C {lab_pin.sym} 480 1810 0 1 {name=l227 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 480 1780 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {nor} 400 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1780 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1750 0 1 {name=l229 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 700 1780 0 0 {name=l230 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 1810 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1780 0 1 {name=l232 sig_type=std_logic lab=vss}
T {nor} 660 1825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1780 0 0 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1750 0 1 {name=l233 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 960 1780 0 0 {name=l234 sig_type=std_logic lab=early}
C {lab_pin.sym} 1000 1810 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1780 0 1 {name=l236 sig_type=std_logic lab=vss}
T {nor} 920 1825 0 0 0.2 0.2 {}
C {ipin.sym} 200 2020 0 0 {name=p1 lab=clk}
C {ipin.sym} 400 2020 0 0 {name=p2 lab=inp}
C {ipin.sym} 600 2020 0 0 {name=p3 lab=inn}
C {ipin.sym} 800 2020 0 0 {name=p4 lab=short}
C {ipin.sym} 1000 2020 0 0 {name=p5 lab=trim[5:0]}
C {opin.sym} 1200 2020 0 0 {name=p6 lab=early}
C {iopin.sym} 200 2080 0 0 {name=p7 lab=vdd}
C {iopin.sym} 400 2080 0 0 {name=p8 lab=vss}
