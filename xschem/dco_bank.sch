v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=p2}
C {iopin.sym} -200 120 0 0 {name=p4 lab=n2}
C {iopin.sym} -200 160 0 0 {name=p5 lab=p3}
C {iopin.sym} -200 200 0 0 {name=p6 lab=n3}
C {ipin.sym} -200 240 0 0 {name=p7 lab=band[4:0]}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cp2_0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l0p sig_type=std_logic lab=p2}
C {lab_pin.sym} 200 30 0 0 {name=l0m sig_type=std_logic lab=plate_p2_0}
T {1 unit of 26 ff, none on p1 and n1} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNp2_0 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l1d sig_type=std_logic lab=plate_p2_0}
C {lab_pin.sym} 480 0 0 1 {name=l1g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 520 30 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l1b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPp2_0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l2d sig_type=std_logic lab=plate_p2_0}
C {lab_pin.sym} 780 0 0 1 {name=l2g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 820 -30 0 0 {name=l2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=Cp2_1 model=cap_cmim w=4.16u l=4.16u m=2 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l3p sig_type=std_logic lab=p2}
C {lab_pin.sym} 1100 30 0 0 {name=l3m sig_type=std_logic lab=plate_p2_1}
T {2 units of 26 ff, none on p1 and n1} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNp2_1 l=0.13u w=1.26u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l4d sig_type=std_logic lab=plate_p2_1}
C {lab_pin.sym} 1380 0 0 1 {name=l4g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1420 30 0 0 {name=l4s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l4b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPp2_1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l5d sig_type=std_logic lab=plate_p2_1}
C {lab_pin.sym} 1680 0 0 1 {name=l5g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1720 -30 0 0 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l5b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cp2_2 model=cap_cmim w=4.16u l=4.16u m=4 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l6p sig_type=std_logic lab=p2}
C {lab_pin.sym} 200 230 0 0 {name=l6m sig_type=std_logic lab=plate_p2_2}
T {4 units of 26 ff, none on p1 and n1} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNp2_2 l=0.13u w=1.26u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l7d sig_type=std_logic lab=plate_p2_2}
C {lab_pin.sym} 480 200 0 1 {name=l7g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 520 230 0 0 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l7b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPp2_2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l8d sig_type=std_logic lab=plate_p2_2}
C {lab_pin.sym} 780 200 0 1 {name=l8g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 820 170 0 0 {name=l8s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l8b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 200 0 0 {name=Cp2_3 model=cap_cmim w=4.16u l=4.16u m=8 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l9p sig_type=std_logic lab=p2}
C {lab_pin.sym} 1100 230 0 0 {name=l9m sig_type=std_logic lab=plate_p2_3}
T {8 units of 26 ff, none on p1 and n1} 1130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNp2_3 l=0.13u w=1.26u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l10d sig_type=std_logic lab=plate_p2_3}
C {lab_pin.sym} 1380 200 0 1 {name=l10g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1420 230 0 0 {name=l10s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l10b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MPp2_3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 0 {name=l11d sig_type=std_logic lab=plate_p2_3}
C {lab_pin.sym} 1680 200 0 1 {name=l11g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1720 170 0 0 {name=l11s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 200 0 0 {name=l11b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cp2_4 model=cap_cmim w=4.16u l=4.16u m=16 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l12p sig_type=std_logic lab=p2}
C {lab_pin.sym} 200 430 0 0 {name=l12m sig_type=std_logic lab=plate_p2_4}
T {16 units of 26 ff, none on p1 and n1} 230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNp2_4 l=0.13u w=1.26u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l13d sig_type=std_logic lab=plate_p2_4}
C {lab_pin.sym} 480 400 0 1 {name=l13g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 520 430 0 0 {name=l13s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l13b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPp2_4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l14d sig_type=std_logic lab=plate_p2_4}
C {lab_pin.sym} 780 400 0 1 {name=l14g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 820 370 0 0 {name=l14s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l14b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=Cn2_0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l15p sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 430 0 0 {name=l15m sig_type=std_logic lab=plate_n2_0}
T {1 unit of 26 ff, none on p1 and n1} 1130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNn2_0 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l16d sig_type=std_logic lab=plate_n2_0}
C {lab_pin.sym} 1380 400 0 1 {name=l16g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1420 430 0 0 {name=l16s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l16b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MPn2_0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l17d sig_type=std_logic lab=plate_n2_0}
C {lab_pin.sym} 1680 400 0 1 {name=l17g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1720 370 0 0 {name=l17s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 400 0 0 {name=l17b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cn2_1 model=cap_cmim w=4.16u l=4.16u m=2 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l18p sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 630 0 0 {name=l18m sig_type=std_logic lab=plate_n2_1}
T {2 units of 26 ff, none on p1 and n1} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNn2_1 l=0.13u w=1.26u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l19d sig_type=std_logic lab=plate_n2_1}
C {lab_pin.sym} 480 600 0 1 {name=l19g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 520 630 0 0 {name=l19s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l19b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPn2_1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l20d sig_type=std_logic lab=plate_n2_1}
C {lab_pin.sym} 780 600 0 1 {name=l20g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 820 570 0 0 {name=l20s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l20b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 600 0 0 {name=Cn2_2 model=cap_cmim w=4.16u l=4.16u m=4 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l21p sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 630 0 0 {name=l21m sig_type=std_logic lab=plate_n2_2}
T {4 units of 26 ff, none on p1 and n1} 1130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNn2_2 l=0.13u w=1.26u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l22d sig_type=std_logic lab=plate_n2_2}
C {lab_pin.sym} 1380 600 0 1 {name=l22g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1420 630 0 0 {name=l22s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l22b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MPn2_2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l23d sig_type=std_logic lab=plate_n2_2}
C {lab_pin.sym} 1680 600 0 1 {name=l23g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1720 570 0 0 {name=l23s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 600 0 0 {name=l23b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=Cn2_3 model=cap_cmim w=4.16u l=4.16u m=8 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l24p sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 830 0 0 {name=l24m sig_type=std_logic lab=plate_n2_3}
T {8 units of 26 ff, none on p1 and n1} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNn2_3 l=0.13u w=1.26u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l25d sig_type=std_logic lab=plate_n2_3}
C {lab_pin.sym} 480 800 0 1 {name=l25g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 520 830 0 0 {name=l25s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l25b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPn2_3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l26d sig_type=std_logic lab=plate_n2_3}
C {lab_pin.sym} 780 800 0 1 {name=l26g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 820 770 0 0 {name=l26s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 0 {name=l26b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=Cn2_4 model=cap_cmim w=4.16u l=4.16u m=16 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l27p sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 830 0 0 {name=l27m sig_type=std_logic lab=plate_n2_4}
T {16 units of 26 ff, none on p1 and n1} 1130 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNn2_4 l=0.13u w=1.26u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l28d sig_type=std_logic lab=plate_n2_4}
C {lab_pin.sym} 1380 800 0 1 {name=l28g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1420 830 0 0 {name=l28s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l28b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MPn2_4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l29d sig_type=std_logic lab=plate_n2_4}
C {lab_pin.sym} 1680 800 0 1 {name=l29g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1720 770 0 0 {name=l29s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 800 0 0 {name=l29b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=Cp3_0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l30p sig_type=std_logic lab=p3}
C {lab_pin.sym} 200 1030 0 0 {name=l30m sig_type=std_logic lab=plate_p3_0}
T {1 unit of 26 ff, none on p1 and n1} 230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNp3_0 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l31d sig_type=std_logic lab=plate_p3_0}
C {lab_pin.sym} 480 1000 0 1 {name=l31g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 520 1030 0 0 {name=l31s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l31b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPp3_0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l32d sig_type=std_logic lab=plate_p3_0}
C {lab_pin.sym} 780 1000 0 1 {name=l32g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 820 970 0 0 {name=l32s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l32b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1000 0 0 {name=Cp3_1 model=cap_cmim w=4.16u l=4.16u m=2 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 0 {name=l33p sig_type=std_logic lab=p3}
C {lab_pin.sym} 1100 1030 0 0 {name=l33m sig_type=std_logic lab=plate_p3_1}
T {2 units of 26 ff, none on p1 and n1} 1130 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNp3_1 l=0.13u w=1.26u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l34d sig_type=std_logic lab=plate_p3_1}
C {lab_pin.sym} 1380 1000 0 1 {name=l34g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1420 1030 0 0 {name=l34s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1000 0 0 {name=l34b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MPp3_1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1030 0 0 {name=l35d sig_type=std_logic lab=plate_p3_1}
C {lab_pin.sym} 1680 1000 0 1 {name=l35g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1720 970 0 0 {name=l35s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1000 0 0 {name=l35b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=Cp3_2 model=cap_cmim w=4.16u l=4.16u m=4 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l36p sig_type=std_logic lab=p3}
C {lab_pin.sym} 200 1230 0 0 {name=l36m sig_type=std_logic lab=plate_p3_2}
T {4 units of 26 ff, none on p1 and n1} 230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNp3_2 l=0.13u w=1.26u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l37d sig_type=std_logic lab=plate_p3_2}
C {lab_pin.sym} 480 1200 0 1 {name=l37g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 520 1230 0 0 {name=l37s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l37b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPp3_2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l38d sig_type=std_logic lab=plate_p3_2}
C {lab_pin.sym} 780 1200 0 1 {name=l38g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 820 1170 0 0 {name=l38s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l38b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=Cp3_3 model=cap_cmim w=4.16u l=4.16u m=8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l39p sig_type=std_logic lab=p3}
C {lab_pin.sym} 1100 1230 0 0 {name=l39m sig_type=std_logic lab=plate_p3_3}
T {8 units of 26 ff, none on p1 and n1} 1130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNp3_3 l=0.13u w=1.26u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l40d sig_type=std_logic lab=plate_p3_3}
C {lab_pin.sym} 1380 1200 0 1 {name=l40g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1420 1230 0 0 {name=l40s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l40b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MPp3_3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 0 {name=l41d sig_type=std_logic lab=plate_p3_3}
C {lab_pin.sym} 1680 1200 0 1 {name=l41g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1720 1170 0 0 {name=l41s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1200 0 0 {name=l41b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=Cp3_4 model=cap_cmim w=4.16u l=4.16u m=16 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l42p sig_type=std_logic lab=p3}
C {lab_pin.sym} 200 1430 0 0 {name=l42m sig_type=std_logic lab=plate_p3_4}
T {16 units of 26 ff, none on p1 and n1} 230 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNp3_4 l=0.13u w=1.26u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l43d sig_type=std_logic lab=plate_p3_4}
C {lab_pin.sym} 480 1400 0 1 {name=l43g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 520 1430 0 0 {name=l43s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l43b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPp3_4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l44d sig_type=std_logic lab=plate_p3_4}
C {lab_pin.sym} 780 1400 0 1 {name=l44g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 820 1370 0 0 {name=l44s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l44b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1400 0 0 {name=Cn3_0 model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=l45p sig_type=std_logic lab=n3}
C {lab_pin.sym} 1100 1430 0 0 {name=l45m sig_type=std_logic lab=plate_n3_0}
T {1 unit of 26 ff, none on p1 and n1} 1130 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNn3_0 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l46d sig_type=std_logic lab=plate_n3_0}
C {lab_pin.sym} 1380 1400 0 1 {name=l46g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1420 1430 0 0 {name=l46s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1400 0 0 {name=l46b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1400 0 0 {name=MPn3_0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1430 0 0 {name=l47d sig_type=std_logic lab=plate_n3_0}
C {lab_pin.sym} 1680 1400 0 1 {name=l47g sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1720 1370 0 0 {name=l47s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1400 0 0 {name=l47b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1600 0 0 {name=Cn3_1 model=cap_cmim w=4.16u l=4.16u m=2 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l48p sig_type=std_logic lab=n3}
C {lab_pin.sym} 200 1630 0 0 {name=l48m sig_type=std_logic lab=plate_n3_1}
T {2 units of 26 ff, none on p1 and n1} 230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MNn3_1 l=0.13u w=1.26u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l49d sig_type=std_logic lab=plate_n3_1}
C {lab_pin.sym} 480 1600 0 1 {name=l49g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 520 1630 0 0 {name=l49s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1600 0 0 {name=l49b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPn3_1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 0 {name=l50d sig_type=std_logic lab=plate_n3_1}
C {lab_pin.sym} 780 1600 0 1 {name=l50g sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 820 1570 0 0 {name=l50s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l50b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1600 0 0 {name=Cn3_2 model=cap_cmim w=4.16u l=4.16u m=4 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l51p sig_type=std_logic lab=n3}
C {lab_pin.sym} 1100 1630 0 0 {name=l51m sig_type=std_logic lab=plate_n3_2}
T {4 units of 26 ff, none on p1 and n1} 1130 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNn3_2 l=0.13u w=1.26u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l52d sig_type=std_logic lab=plate_n3_2}
C {lab_pin.sym} 1380 1600 0 1 {name=l52g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1420 1630 0 0 {name=l52s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l52b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=MPn3_2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1630 0 0 {name=l53d sig_type=std_logic lab=plate_n3_2}
C {lab_pin.sym} 1680 1600 0 1 {name=l53g sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1720 1570 0 0 {name=l53s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1600 0 0 {name=l53b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=Cn3_3 model=cap_cmim w=4.16u l=4.16u m=8 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l54p sig_type=std_logic lab=n3}
C {lab_pin.sym} 200 1830 0 0 {name=l54m sig_type=std_logic lab=plate_n3_3}
T {8 units of 26 ff, none on p1 and n1} 230 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MNn3_3 l=0.13u w=1.26u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l55d sig_type=std_logic lab=plate_n3_3}
C {lab_pin.sym} 480 1800 0 1 {name=l55g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 520 1830 0 0 {name=l55s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=l55b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 530 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPn3_3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l56d sig_type=std_logic lab=plate_n3_3}
C {lab_pin.sym} 780 1800 0 1 {name=l56g sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 820 1770 0 0 {name=l56s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l56b sig_type=std_logic lab=vdd}
T {weak plate hold} 830 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1800 0 0 {name=Cn3_4 model=cap_cmim w=4.16u l=4.16u m=16 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=l57p sig_type=std_logic lab=n3}
C {lab_pin.sym} 1100 1830 0 0 {name=l57m sig_type=std_logic lab=plate_n3_4}
T {16 units of 26 ff, none on p1 and n1} 1130 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNn3_4 l=0.13u w=1.26u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l58d sig_type=std_logic lab=plate_n3_4}
C {lab_pin.sym} 1380 1800 0 1 {name=l58g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1420 1830 0 0 {name=l58s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l58b sig_type=std_logic lab=vss}
T {small, off load under a tenth} 1430 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1800 0 0 {name=MPn3_4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1830 0 0 {name=l59d sig_type=std_logic lab=plate_n3_4}
C {lab_pin.sym} 1680 1800 0 1 {name=l59g sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1720 1770 0 0 {name=l59s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1800 0 0 {name=l59b sig_type=std_logic lab=vdd}
T {weak plate hold} 1730 1840 0 0 0.2 0.2 {}
