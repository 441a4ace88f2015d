v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l1 sig_type=std_logic lab=xa}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input pair, near 6 fF on each ring node} 140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l5 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 100 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 480 70 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input pair, as M1} 400 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 700 100 0 0 {name=l10 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 70 0 1 {name=l11 sig_type=std_logic lab=xa}
C {lab_pin.sym} 740 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos latch, long against length mismatch} 660 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l13 sig_type=std_logic lab=sb}
C {lab_pin.sym} 960 100 0 0 {name=l14 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 70 0 1 {name=l15 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1000 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pmos latch, as M3} 920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M5 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1220 100 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1260 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {nmos latch, wide to regenerate at slow and cold} 1180 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l21 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1480 100 0 0 {name=l22 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1520 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {nmos latch, as M5} 1440 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l25 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1740 100 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1780 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {reset, sinks the input current while clk is low} 1700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 70 0 1 {name=l29 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2000 100 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2040 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {reset, as M7} 1960 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 340 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {clock inverter, reset edge is not timed} 140 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l37 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 340 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 340 0 1 {name=l40 sig_type=std_logic lab=vss}
T {clock inverter, fast clkb fall sets the sampling delay} 400 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 340 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 340 0 0 {name=l42 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 740 370 0 1 {name=l43 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 340 0 1 {name=l44 sig_type=std_logic lab=vss}
T {series switch, small ron at the crossing level} 660 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 310 0 1 {name=l45 sig_type=std_logic lab=gn}
C {lab_pin.sym} 960 340 0 0 {name=l46 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1000 370 0 1 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1000 340 0 1 {name=l48 sig_type=std_logic lab=vss}
T {series switch, as M11} 920 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 340 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 310 0 1 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 340 0 0 {name=l50 sig_type=std_logic lab=short}
C {lab_pin.sym} 1260 370 0 1 {name=l51 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1260 340 0 1 {name=l52 sig_type=std_logic lab=vss}
T {shunt to replica, static, small load} 1180 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 310 0 1 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1480 340 0 0 {name=l54 sig_type=std_logic lab=short}
C {lab_pin.sym} 1520 370 0 1 {name=l55 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1520 340 0 1 {name=l56 sig_type=std_logic lab=vss}
T {shunt to replica, as M13} 1440 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 340 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l57 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 1740 340 0 0 {name=l58 sig_type=std_logic lab=short}
C {lab_pin.sym} 1780 310 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {short inverter, static} 1700 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 340 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 310 0 1 {name=l61 sig_type=std_logic lab=shortb}
C {lab_pin.sym} 2000 340 0 0 {name=l62 sig_type=std_logic lab=short}
C {lab_pin.sym} 2040 370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 340 0 1 {name=l64 sig_type=std_logic lab=vss}
T {short inverter, static} 1960 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=M17 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l65 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 180 580 0 0 {name=l66 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 550 0 1 {name=l67 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 220 580 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {trim unit, about 0.5 ps a step} 140 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 580 0 0 {name=M18 l=0.2u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 610 0 1 {name=l69 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 440 580 0 0 {name=l70 sig_type=std_logic lab=sa}
C {lab_pin.sym} 480 550 0 1 {name=l71 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 480 580 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {trim, two units} 400 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 580 0 0 {name=M19 l=0.2u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l73 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 700 580 0 0 {name=l74 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 550 0 1 {name=l75 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 740 580 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {trim, four units} 660 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 580 0 0 {name=M20 l=0.2u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 610 0 1 {name=l77 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 960 580 0 0 {name=l78 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 550 0 1 {name=l79 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1000 580 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {trim, eight units} 920 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 580 0 0 {name=M21 l=0.2u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l81 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1220 580 0 0 {name=l82 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1260 550 0 1 {name=l83 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 1260 580 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {trim, 16 units} 1180 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=M22 l=0.2u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l85 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 1480 580 0 0 {name=l86 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1520 550 0 1 {name=l87 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 1520 580 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {trim, 32 units} 1440 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 580 0 0 {name=M23 l=0.2u w=0.15u ng=1 m=29 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 610 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 580 0 0 {name=l90 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 550 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 580 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {reference, 29 units since trim[5] is seen through its 2k drive} 1700 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 580 0 0 {name=M24 l=0.2u w=0.15u ng=1 m=31 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 610 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 580 0 0 {name=l94 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2040 550 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 580 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {reference, matches bits 0 to 4 when off} 1960 625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l97 sig_type=std_logic lab=y1}
C {lab_pin.sym} 180 820 0 0 {name=l98 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 790 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 820 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {nor, light load on sa} 140 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 820 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 1 {name=l101 sig_type=std_logic lab=early}
C {lab_pin.sym} 440 820 0 0 {name=l102 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 480 790 0 1 {name=l103 sig_type=std_logic lab=y1}
C {lab_pin.sym} 480 820 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {nor, drives 10 fF} 400 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 820 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 790 0 1 {name=l105 sig_type=std_logic lab=early}
C {lab_pin.sym} 700 820 0 0 {name=l106 sig_type=std_logic lab=sa}
C {lab_pin.sym} 740 850 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 820 0 1 {name=l108 sig_type=std_logic lab=vss}
T {nor, half of the series pmos} 660 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 820 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 790 0 1 {name=l109 sig_type=std_logic lab=early}
C {lab_pin.sym} 960 820 0 0 {name=l110 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 1000 850 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 820 0 1 {name=l112 sig_type=std_logic lab=vss}
T {nor, as M27} 920 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 820 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 1 {name=l113 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1220 820 0 0 {name=l114 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1260 790 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 820 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {nor, matched to M25} 1180 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 820 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l117 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 1480 820 0 0 {name=l118 sig_type=std_logic lab=early}
C {lab_pin.sym} 1520 790 0 1 {name=l119 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1520 820 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {nor, as M26} 1440 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 820 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 790 0 1 {name=l121 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 1740 820 0 0 {name=l122 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 850 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 820 0 1 {name=l124 sig_type=std_logic lab=vss}
T {nor, as M27} 1700 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 820 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 790 0 1 {name=l125 sig_type=std_logic lab=earlyb}
C {lab_pin.sym} 2000 820 0 0 {name=l126 sig_type=std_logic lab=early}
C {lab_pin.sym} 2040 850 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 820 0 1 {name=l128 sig_type=std_logic lab=vss}
T {nor, as M27} 1960 865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l129 sig_type=std_logic lab=short}
C {lab_pin.sym} 200 1130 0 0 {name=l130 sig_type=std_logic lab=rep}
T {replica divider, fed from short itself} 140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1100 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1070 0 0 {name=l131 sig_type=std_logic lab=rep}
C {lab_pin.sym} 460 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
T {replica at a third of short, near 0.38 V} 400 1145 0 0 0.2 0.2 {}
C {ipin.sym} 800 1100 0 0 {name=p1 lab=clk}
C {ipin.sym} 1000 1100 0 0 {name=p2 lab=inp}
C {ipin.sym} 1200 1100 0 0 {name=p3 lab=inn}
C {ipin.sym} 1400 1100 0 0 {name=p4 lab=short}
C {ipin.sym} 800 1160 0 0 {name=p5 lab=trim[5:0]}
C {opin.sym} 1000 1160 0 0 {name=p6 lab=early}
C {iopin.sym} 1200 1160 0 0 {name=p7 lab=vdd}
C {iopin.sym} 1400 1160 0 0 {name=p8 lab=vss}
