v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vring}
C {iopin.sym} -200 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=pd}
C {ipin.sym} -200 160 0 0 {name=p5 lab=fine[9:0]}
C {ipin.sym} -200 200 0 0 {name=p6 lab=startup}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD l=0.5u w=4u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0d sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 0 0 1 {name=l0g sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -30 0 0 {name=l0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l0b sig_type=std_logic lab=vdd}
T {mirror input, 1/30 of header} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RF w=0.5u l=1200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l1p sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 30 0 0 {name=l1m sig_type=std_logic lab=gate}
T {filter below 100 khz} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l2p sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 30 0 0 {name=l2m sig_type=std_logic lab=vdd}
T {filter, bottom plate on vdd} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l3d sig_type=std_logic lab=iref}
C {lab_pin.sym} 1080 0 0 1 {name=l3g sig_type=std_logic lab=startup}
C {lab_pin.sym} 1120 30 0 0 {name=l3s sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 0 0 0 {name=l3b sig_type=std_logic lab=vss}
T {start-up bypass} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l4d sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 0 0 1 {name=l4g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1420 -30 0 0 {name=l4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l4b sig_type=std_logic lab=vdd}
T {power-down pull-up} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l5d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1680 0 0 1 {name=l5g sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 -30 0 0 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l5b sig_type=std_logic lab=vdd}
T {pd inverter} 1730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l6d sig_type=std_logic lab=pdb}
C {lab_pin.sym} 180 200 0 1 {name=l6g sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 230 0 0 {name=l6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l6b sig_type=std_logic lab=vss}
T {pd inverter} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MH l=0.5u w=4u ng=1 m=720 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l7d sig_type=std_logic lab=vring}
C {lab_pin.sym} 480 200 0 1 {name=l7g sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 170 0 0 {name=l7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l7b sig_type=std_logic lab=vdd}
T {base current, long channel} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=ML0 l=0.5u w=0.563u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l8d sig_type=std_logic lab=leg0}
C {lab_pin.sym} 780 200 0 1 {name=l8g sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 170 0 0 {name=l8s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l8b sig_type=std_logic lab=vdd}
T {weight 1/1023 of 20%} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MS0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l9d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 200 0 1 {name=l9g sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 1120 170 0 0 {name=l9s sig_type=std_logic lab=leg0}
C {lab_pin.sym} 1120 200 0 0 {name=l9b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l10d sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 1380 200 0 1 {name=l10g sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 1420 170 0 0 {name=l10s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l10b sig_type=std_logic lab=vdd}
T {bit inverter} 1430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MNF0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l11d sig_type=std_logic lab=fineb0}
C {lab_pin.sym} 1680 200 0 1 {name=l11g sig_type=std_logic lab=fine[0]}
C {lab_pin.sym} 1720 230 0 0 {name=l11s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l11b sig_type=std_logic lab=vss}
T {bit inverter} 1730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=ML1 l=0.5u w=1.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l12d sig_type=std_logic lab=leg1}
C {lab_pin.sym} 180 400 0 1 {name=l12g sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 370 0 0 {name=l12s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l12b sig_type=std_logic lab=vdd}
T {weight 2/1023 of 20%} 230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MS1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l13d sig_type=std_logic lab=vring}
C {lab_pin.sym} 480 400 0 1 {name=l13g sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 520 370 0 0 {name=l13s sig_type=std_logic lab=leg1}
C {lab_pin.sym} 520 400 0 0 {name=l13b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l14d sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 780 400 0 1 {name=l14g sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 820 370 0 0 {name=l14s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l14b sig_type=std_logic lab=vdd}
T {bit inverter} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MNF1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l15d sig_type=std_logic lab=fineb1}
C {lab_pin.sym} 1080 400 0 1 {name=l15g sig_type=std_logic lab=fine[1]}
C {lab_pin.sym} 1120 430 0 0 {name=l15s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l15b sig_type=std_logic lab=vss}
T {bit inverter} 1130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=ML2 l=0.5u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l16d sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1380 400 0 1 {name=l16g sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 370 0 0 {name=l16s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l16b sig_type=std_logic lab=vdd}
T {weight 4/1023 of 20%} 1430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MS2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l17d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1680 400 0 1 {name=l17g sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 1720 370 0 0 {name=l17s sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1720 400 0 0 {name=l17b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l18d sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 180 600 0 1 {name=l18g sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 220 570 0 0 {name=l18s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l18b sig_type=std_logic lab=vdd}
T {bit inverter} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNF2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l19d sig_type=std_logic lab=fineb2}
C {lab_pin.sym} 480 600 0 1 {name=l19g sig_type=std_logic lab=fine[2]}
C {lab_pin.sym} 520 630 0 0 {name=l19s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l19b sig_type=std_logic lab=vss}
T {bit inverter} 530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=ML3 l=0.5u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l20d sig_type=std_logic lab=leg3}
C {lab_pin.sym} 780 600 0 1 {name=l20g sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 570 0 0 {name=l20s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l20b sig_type=std_logic lab=vdd}
T {weight 8/1023 of 20%} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MS3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l21d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 600 0 1 {name=l21g sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 1120 570 0 0 {name=l21s sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1120 600 0 0 {name=l21b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l22d sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 1380 600 0 1 {name=l22g sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 1420 570 0 0 {name=l22s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l22b sig_type=std_logic lab=vdd}
T {bit inverter} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MNF3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l23d sig_type=std_logic lab=fineb3}
C {lab_pin.sym} 1680 600 0 1 {name=l23g sig_type=std_logic lab=fine[3]}
C {lab_pin.sym} 1720 630 0 0 {name=l23s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l23b sig_type=std_logic lab=vss}
T {bit inverter} 1730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=ML4 l=0.5u w=9.01u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l24d sig_type=std_logic lab=leg4}
C {lab_pin.sym} 180 800 0 1 {name=l24g sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 770 0 0 {name=l24s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l24b sig_type=std_logic lab=vdd}
T {weight 16/1023 of 20%} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MS4 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l25d sig_type=std_logic lab=vring}
C {lab_pin.sym} 480 800 0 1 {name=l25g sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 520 770 0 0 {name=l25s sig_type=std_logic lab=leg4}
C {lab_pin.sym} 520 800 0 0 {name=l25b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 530 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l26d sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 780 800 0 1 {name=l26g sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 820 770 0 0 {name=l26s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l26b sig_type=std_logic lab=vdd}
T {bit inverter} 830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MNF4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l27d sig_type=std_logic lab=fineb4}
C {lab_pin.sym} 1080 800 0 1 {name=l27g sig_type=std_logic lab=fine[4]}
C {lab_pin.sym} 1120 830 0 0 {name=l27s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l27b sig_type=std_logic lab=vss}
T {bit inverter} 1130 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=ML5 l=0.5u w=18u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l28d sig_type=std_logic lab=leg5}
C {lab_pin.sym} 1380 800 0 1 {name=l28g sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 770 0 0 {name=l28s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l28b sig_type=std_logic lab=vdd}
T {weight 32/1023 of 20%} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MS5 l=0.13u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l29d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1680 800 0 1 {name=l29g sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 1720 770 0 0 {name=l29s sig_type=std_logic lab=leg5}
C {lab_pin.sym} 1720 800 0 0 {name=l29b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPF5 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l30d sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 180 1000 0 1 {name=l30g sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 220 970 0 0 {name=l30s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l30b sig_type=std_logic lab=vdd}
T {bit inverter} 230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNF5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l31d sig_type=std_logic lab=fineb5}
C {lab_pin.sym} 480 1000 0 1 {name=l31g sig_type=std_logic lab=fine[5]}
C {lab_pin.sym} 520 1030 0 0 {name=l31s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l31b sig_type=std_logic lab=vss}
T {bit inverter} 530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=ML6 l=0.5u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l32d sig_type=std_logic lab=leg6}
C {lab_pin.sym} 780 1000 0 1 {name=l32g sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 970 0 0 {name=l32s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l32b sig_type=std_logic lab=vdd}
T {weight 64/1023 of 20%} 830 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MS6 l=0.13u w=25.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 0 {name=l33d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 1000 0 1 {name=l33g sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 1120 970 0 0 {name=l33s sig_type=std_logic lab=leg6}
C {lab_pin.sym} 1120 1000 0 0 {name=l33b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1130 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPF6 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l34d sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 1380 1000 0 1 {name=l34g sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 1420 970 0 0 {name=l34s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l34b sig_type=std_logic lab=vdd}
T {bit inverter} 1430 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MNF6 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l35d sig_type=std_logic lab=fineb6}
C {lab_pin.sym} 1680 1000 0 1 {name=l35g sig_type=std_logic lab=fine[6]}
C {lab_pin.sym} 1720 1030 0 0 {name=l35s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1000 0 0 {name=l35b sig_type=std_logic lab=vss}
T {bit inverter} 1730 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=ML7 l=0.5u w=72.1u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l36d sig_type=std_logic lab=leg7}
C {lab_pin.sym} 180 1200 0 1 {name=l36g sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 1170 0 0 {name=l36s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l36b sig_type=std_logic lab=vdd}
T {weight 128/1023 of 20%} 230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MS7 l=0.13u w=51.2u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l37d sig_type=std_logic lab=vring}
C {lab_pin.sym} 480 1200 0 1 {name=l37g sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 520 1170 0 0 {name=l37s sig_type=std_logic lab=leg7}
C {lab_pin.sym} 520 1200 0 0 {name=l37b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPF7 l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l38d sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 780 1200 0 1 {name=l38g sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 820 1170 0 0 {name=l38s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l38b sig_type=std_logic lab=vdd}
T {bit inverter} 830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MNF7 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l39d sig_type=std_logic lab=fineb7}
C {lab_pin.sym} 1080 1200 0 1 {name=l39g sig_type=std_logic lab=fine[7]}
C {lab_pin.sym} 1120 1230 0 0 {name=l39s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l39b sig_type=std_logic lab=vss}
T {bit inverter} 1130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=ML8 l=0.5u w=144u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l40d sig_type=std_logic lab=leg8}
C {lab_pin.sym} 1380 1200 0 1 {name=l40g sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 1170 0 0 {name=l40s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l40b sig_type=std_logic lab=vdd}
T {weight 256/1023 of 20%} 1430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MS8 l=0.13u w=102u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 0 {name=l41d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1680 1200 0 1 {name=l41g sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 1720 1170 0 0 {name=l41s sig_type=std_logic lab=leg8}
C {lab_pin.sym} 1720 1200 0 0 {name=l41b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1730 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPF8 l=0.13u w=2.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l42d sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 180 1400 0 1 {name=l42g sig_type=std_logic lab=fine[8]}
C {lab_pin.sym} 220 1370 0 0 {name=l42s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l42b sig_type=std_logic lab=vdd}
T {bit inverter} 230 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNF8 l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l43d sig_type=std_logic lab=fineb8}
C {lab_pin.sym} 480 1400 0 1 {name=l43g sig_type=std_logic lab=fine[8]}
C {lab_pin.sym} 520 1430 0 0 {name=l43s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l43b sig_type=std_logic lab=vss}
T {bit inverter} 530 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=ML9 l=0.5u w=288u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l44d sig_type=std_logic lab=leg9}
C {lab_pin.sym} 780 1400 0 1 {name=l44g sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 1370 0 0 {name=l44s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l44b sig_type=std_logic lab=vdd}
T {weight 512/1023 of 20%} 830 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MS9 l=0.13u w=205u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1430 0 0 {name=l45d sig_type=std_logic lab=vring}
C {lab_pin.sym} 1080 1400 0 1 {name=l45g sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 1120 1370 0 0 {name=l45s sig_type=std_logic lab=leg9}
C {lab_pin.sym} 1120 1400 0 0 {name=l45b sig_type=std_logic lab=vdd}
T {drain switch, drop under 2 mv} 1130 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPF9 l=0.13u w=5.12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l46d sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 1380 1400 0 1 {name=l46g sig_type=std_logic lab=fine[9]}
C {lab_pin.sym} 1420 1370 0 0 {name=l46s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l46b sig_type=std_logic lab=vdd}
T {bit inverter} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=MNF9 l=0.13u w=2.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=l47d sig_type=std_logic lab=fineb9}
C {lab_pin.sym} 1680 1400 0 1 {name=l47g sig_type=std_logic lab=fine[9]}
C {lab_pin.sym} 1720 1430 0 0 {name=l47s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1400 0 0 {name=l47b sig_type=std_logic lab=vss}
T {bit inverter} 1730 1440 0 0 0.2 0.2 {}
