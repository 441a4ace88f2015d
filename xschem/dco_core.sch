v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vring}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=p1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=n1}
C {iopin.sym} -200 160 0 0 {name=p5 lab=p2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=n2}
C {iopin.sym} -200 240 0 0 {name=p7 lab=p3}
C {iopin.sym} -200 280 0 0 {name=p8 lab=n3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=inj}
C {ipin.sym} -200 360 0 0 {name=p10 lab=injb}
C {ipin.sym} -200 400 0 0 {name=p11 lab=inj_en}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPp1 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l0d sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 0 0 1 {name=l0g sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -30 0 0 {name=l0s sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 0 0 0 {name=l0b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNp1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l1d sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 0 0 1 {name=l1g sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 30 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l1b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPn1 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l2d sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 0 0 1 {name=l2g sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 -30 0 0 {name=l2s sig_type=std_logic lab=vring}
C {lab_pin.sym} 820 0 0 0 {name=l2b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNn1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l3d sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 0 0 1 {name=l3g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 30 0 0 {name=l3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l3b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 1130 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MXPn2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l4d sig_type=std_logic lab=n2}
C {lab_pin.sym} 1380 0 0 1 {name=l4g sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 -30 0 0 {name=l4s sig_type=std_logic lab=vring}
C {lab_pin.sym} 1420 0 0 0 {name=l4b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MXNn2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l5d sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 0 0 1 {name=l5g sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 30 0 0 {name=l5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l5b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 1730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MXPp2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l6d sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 200 0 1 {name=l6g sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 170 0 0 {name=l6s sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 200 0 0 {name=l6b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MXNp2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l7d sig_type=std_logic lab=p2}
C {lab_pin.sym} 480 200 0 1 {name=l7g sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 230 0 0 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l7b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 530 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPp2 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l8d sig_type=std_logic lab=p3}
C {lab_pin.sym} 780 200 0 1 {name=l8g sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 170 0 0 {name=l8s sig_type=std_logic lab=vring}
C {lab_pin.sym} 820 200 0 0 {name=l8b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNp2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l9d sig_type=std_logic lab=p3}
C {lab_pin.sym} 1080 200 0 1 {name=l9g sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 230 0 0 {name=l9s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l9b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 1130 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPn2 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l10d sig_type=std_logic lab=n3}
C {lab_pin.sym} 1380 200 0 1 {name=l10g sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 170 0 0 {name=l10s sig_type=std_logic lab=vring}
C {lab_pin.sym} 1420 200 0 0 {name=l10b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 1430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MNn2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l11d sig_type=std_logic lab=n3}
C {lab_pin.sym} 1680 200 0 1 {name=l11g sig_type=std_logic lab=n2}
C {lab_pin.sym} 1720 230 0 0 {name=l11s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l11b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 1730 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MXPn3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l12d sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 400 0 1 {name=l12g sig_type=std_logic lab=p3}
C {lab_pin.sym} 220 370 0 0 {name=l12s sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 400 0 0 {name=l12b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MXNn3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l13d sig_type=std_logic lab=n3}
C {lab_pin.sym} 480 400 0 1 {name=l13g sig_type=std_logic lab=p3}
C {lab_pin.sym} 520 430 0 0 {name=l13s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l13b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 530 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MXPp3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l14d sig_type=std_logic lab=p3}
C {lab_pin.sym} 780 400 0 1 {name=l14g sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 370 0 0 {name=l14s sig_type=std_logic lab=vring}
C {lab_pin.sym} 820 400 0 0 {name=l14b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MXNp3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l15d sig_type=std_logic lab=p3}
C {lab_pin.sym} 1080 400 0 1 {name=l15g sig_type=std_logic lab=n3}
C {lab_pin.sym} 1120 430 0 0 {name=l15s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l15b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 1130 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPp3 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l16d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 400 0 1 {name=l16g sig_type=std_logic lab=p3}
C {lab_pin.sym} 1420 370 0 0 {name=l16s sig_type=std_logic lab=vring}
C {lab_pin.sym} 1420 400 0 0 {name=l16b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 1430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MNp3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l17d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1680 400 0 1 {name=l17g sig_type=std_logic lab=p3}
C {lab_pin.sym} 1720 430 0 0 {name=l17s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l17b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 1730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPn3 l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l18d sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 600 0 1 {name=l18g sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 570 0 0 {name=l18s sig_type=std_logic lab=vring}
C {lab_pin.sym} 220 600 0 0 {name=l18b sig_type=std_logic lab=vring}
T {minimum length, wide so vring leaves the header room} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNn3 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l19d sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 600 0 1 {name=l19g sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 630 0 0 {name=l19s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l19b sig_type=std_logic lab=vss}
T {minimum length, wide so vring leaves the header room} 530 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MXPn1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l20d sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 600 0 1 {name=l20g sig_type=std_logic lab=p1}
C {lab_pin.sym} 820 570 0 0 {name=l20s sig_type=std_logic lab=vring}
C {lab_pin.sym} 820 600 0 0 {name=l20b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MXNn1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l21d sig_type=std_logic lab=n1}
C {lab_pin.sym} 1080 600 0 1 {name=l21g sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 630 0 0 {name=l21s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 600 0 0 {name=l21b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 1130 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MXPp1 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l22d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 600 0 1 {name=l22g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1420 570 0 0 {name=l22s sig_type=std_logic lab=vring}
C {lab_pin.sym} 1420 600 0 0 {name=l22b sig_type=std_logic lab=vring}
T {latch, a fifth of the inverter} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MXNp1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l23d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1680 600 0 1 {name=l23g sig_type=std_logic lab=n1}
C {lab_pin.sym} 1720 630 0 0 {name=l23s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l23b sig_type=std_logic lab=vss}
T {latch, a fifth of the inverter} 1730 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNSa1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l24d sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 800 0 1 {name=l24g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 220 830 0 0 {name=l24s sig_type=std_logic lab=head_a}
C {lab_pin.sym} 220 800 0 0 {name=l24b sig_type=std_logic lab=vss}
T {enable, same as the gates} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNIa1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l25d sig_type=std_logic lab=head_a}
C {lab_pin.sym} 480 800 0 1 {name=l25g sig_type=std_logic lab=inj}
C {lab_pin.sym} 520 830 0 0 {name=l25s sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 520 800 0 0 {name=l25b sig_type=std_logic lab=vss}
T {nmos only, crossing is below vdd-vt} 530 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNIa2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l26d sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 780 800 0 1 {name=l26g sig_type=std_logic lab=injb}
C {lab_pin.sym} 820 830 0 0 {name=l26s sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 820 800 0 0 {name=l26b sig_type=std_logic lab=vss}
T {nmos only, crossing is below vdd-vt} 830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MNSa2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l27d sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1080 800 0 1 {name=l27g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1120 830 0 0 {name=l27s sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 800 0 0 {name=l27b sig_type=std_logic lab=vss}
T {enable, same as the gates} 1130 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNHa l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l28d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1380 800 0 1 {name=l28g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 1420 830 0 0 {name=l28s sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 1420 800 0 0 {name=l28b sig_type=std_logic lab=vss}
T {holds middle node on its side when off} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MNTa1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l29d sig_type=std_logic lab=p1}
C {lab_pin.sym} 1680 800 0 1 {name=l29g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 1720 830 0 0 {name=l29s sig_type=std_logic lab=head_a}
C {lab_pin.sym} 1720 800 0 0 {name=l29b sig_type=std_logic lab=vss}
T {sized so off load matches on load} 1730 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNTa2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l30d sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 1000 0 1 {name=l30g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 220 1030 0 0 {name=l30s sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 220 1000 0 0 {name=l30b sig_type=std_logic lab=vss}
T {sized so off load matches on load} 230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=CIa model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l31p sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 500 1030 0 0 {name=l31m sig_type=std_logic lab=vss}
T {cp for beta near 0.5 at 600 mhz} 530 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNSb1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l32d sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 1000 0 1 {name=l32g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 820 1030 0 0 {name=l32s sig_type=std_logic lab=head_b}
C {lab_pin.sym} 820 1000 0 0 {name=l32b sig_type=std_logic lab=vss}
T {enable, same as the gates} 830 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MNIb1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l33d sig_type=std_logic lab=head_b}
C {lab_pin.sym} 1080 1000 0 1 {name=l33g sig_type=std_logic lab=inj}
C {lab_pin.sym} 1120 1030 0 0 {name=l33s sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1120 1000 0 0 {name=l33b sig_type=std_logic lab=vss}
T {nmos only, crossing is below vdd-vt} 1130 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNIb2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l34d sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1380 1000 0 1 {name=l34g sig_type=std_logic lab=injb}
C {lab_pin.sym} 1420 1030 0 0 {name=l34s sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l34b sig_type=std_logic lab=vss}
T {nmos only, crossing is below vdd-vt} 1430 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MNSb2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l35d sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1680 1000 0 1 {name=l35g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1720 1030 0 0 {name=l35s sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 1000 0 0 {name=l35b sig_type=std_logic lab=vss}
T {enable, same as the gates} 1730 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNHb l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l36d sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 1200 0 1 {name=l36g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 220 1230 0 0 {name=l36s sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 220 1200 0 0 {name=l36b sig_type=std_logic lab=vss}
T {holds middle node on its side when off} 230 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNTb1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l37d sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 1200 0 1 {name=l37g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 520 1230 0 0 {name=l37s sig_type=std_logic lab=head_b}
C {lab_pin.sym} 520 1200 0 0 {name=l37b sig_type=std_logic lab=vss}
T {sized so off load matches on load} 530 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNTb2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l38d sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 1200 0 1 {name=l38g sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 820 1230 0 0 {name=l38s sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 820 1200 0 0 {name=l38b sig_type=std_logic lab=vss}
T {sized so off load matches on load} 830 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=CIb model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l39p sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1100 1230 0 0 {name=l39m sig_type=std_logic lab=vss}
T {cp for beta near 0.5 at 600 mhz} 1130 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l40d sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 1380 1200 0 1 {name=l40g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1420 1170 0 0 {name=l40s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l40b sig_type=std_logic lab=vdd}
T {local enable inverter} 1430 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l41d sig_type=std_logic lab=inj_enb}
C {lab_pin.sym} 1680 1200 0 1 {name=l41g sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 1720 1230 0 0 {name=l41s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1200 0 0 {name=l41b sig_type=std_logic lab=vss}
T {local enable inverter} 1730 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNDa2s1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l42d sig_type=std_logic lab=p2}
C {lab_pin.sym} 180 1400 0 1 {name=l42g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l42s sig_type=std_logic lab=dummy_head_a2}
C {lab_pin.sym} 220 1400 0 0 {name=l42b sig_type=std_logic lab=vss}
T {matches enable switch} 230 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNDa21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l43d sig_type=std_logic lab=dummy_head_a2}
C {lab_pin.sym} 480 1400 0 1 {name=l43g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1430 0 0 {name=l43s sig_type=std_logic lab=dummy_mid_a2}
C {lab_pin.sym} 520 1400 0 0 {name=l43b sig_type=std_logic lab=vss}
T {matches injector gate} 530 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNDa22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l44d sig_type=std_logic lab=dummy_mid_a2}
C {lab_pin.sym} 780 1400 0 1 {name=l44g sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1430 0 0 {name=l44s sig_type=std_logic lab=dummy_tail_a2}
C {lab_pin.sym} 820 1400 0 0 {name=l44b sig_type=std_logic lab=vss}
T {matches injector gate} 830 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MNDa2s2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l45d sig_type=std_logic lab=dummy_tail_a2}
C {lab_pin.sym} 1080 1400 0 1 {name=l45g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1430 0 0 {name=l45s sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 1400 0 0 {name=l45b sig_type=std_logic lab=vss}
T {matches enable switch} 1130 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CDa2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l46p sig_type=std_logic lab=dummy_mid_a2}
C {lab_pin.sym} 1400 1430 0 0 {name=l46m sig_type=std_logic lab=vss}
T {matches injector cp} 1430 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=MNDb2s1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 0 {name=l47d sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 1400 0 1 {name=l47g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1430 0 0 {name=l47s sig_type=std_logic lab=dummy_head_b2}
C {lab_pin.sym} 1720 1400 0 0 {name=l47b sig_type=std_logic lab=vss}
T {matches enable switch} 1730 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNDb21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l48d sig_type=std_logic lab=dummy_head_b2}
C {lab_pin.sym} 180 1600 0 1 {name=l48g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1630 0 0 {name=l48s sig_type=std_logic lab=dummy_mid_b2}
C {lab_pin.sym} 220 1600 0 0 {name=l48b sig_type=std_logic lab=vss}
T {matches injector gate} 230 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MNDb22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l49d sig_type=std_logic lab=dummy_mid_b2}
C {lab_pin.sym} 480 1600 0 1 {name=l49g sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1630 0 0 {name=l49s sig_type=std_logic lab=dummy_tail_b2}
C {lab_pin.sym} 520 1600 0 0 {name=l49b sig_type=std_logic lab=vss}
T {matches injector gate} 530 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNDb2s2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l50d sig_type=std_logic lab=dummy_tail_b2}
C {lab_pin.sym} 780 1600 0 1 {name=l50g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1630 0 0 {name=l50s sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1600 0 0 {name=l50b sig_type=std_logic lab=vss}
T {matches enable switch} 830 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1600 0 0 {name=CDb2 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l51p sig_type=std_logic lab=dummy_mid_b2}
C {lab_pin.sym} 1100 1630 0 0 {name=l51m sig_type=std_logic lab=vss}
T {matches injector cp} 1130 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNDa3s1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l52d sig_type=std_logic lab=p3}
C {lab_pin.sym} 1380 1600 0 1 {name=l52g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1630 0 0 {name=l52s sig_type=std_logic lab=dummy_head_a3}
C {lab_pin.sym} 1420 1600 0 0 {name=l52b sig_type=std_logic lab=vss}
T {matches enable switch} 1430 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MNDa31 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 0 {name=l53d sig_type=std_logic lab=dummy_head_a3}
C {lab_pin.sym} 1680 1600 0 1 {name=l53g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1630 0 0 {name=l53s sig_type=std_logic lab=dummy_mid_a3}
C {lab_pin.sym} 1720 1600 0 0 {name=l53b sig_type=std_logic lab=vss}
T {matches injector gate} 1730 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNDa32 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l54d sig_type=std_logic lab=dummy_mid_a3}
C {lab_pin.sym} 180 1800 0 1 {name=l54g sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1830 0 0 {name=l54s sig_type=std_logic lab=dummy_tail_a3}
C {lab_pin.sym} 220 1800 0 0 {name=l54b sig_type=std_logic lab=vss}
T {matches injector gate} 230 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MNDa3s2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l55d sig_type=std_logic lab=dummy_tail_a3}
C {lab_pin.sym} 480 1800 0 1 {name=l55g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1830 0 0 {name=l55s sig_type=std_logic lab=n3}
C {lab_pin.sym} 520 1800 0 0 {name=l55b sig_type=std_logic lab=vss}
T {matches enable switch} 530 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CDa3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l56p sig_type=std_logic lab=dummy_mid_a3}
C {lab_pin.sym} 800 1830 0 0 {name=l56m sig_type=std_logic lab=vss}
T {matches injector cp} 830 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MNDb3s1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l57d sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 1800 0 1 {name=l57g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1830 0 0 {name=l57s sig_type=std_logic lab=dummy_head_b3}
C {lab_pin.sym} 1120 1800 0 0 {name=l57b sig_type=std_logic lab=vss}
T {matches enable switch} 1130 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNDb31 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l58d sig_type=std_logic lab=dummy_head_b3}
C {lab_pin.sym} 1380 1800 0 1 {name=l58g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1830 0 0 {name=l58s sig_type=std_logic lab=dummy_mid_b3}
C {lab_pin.sym} 1420 1800 0 0 {name=l58b sig_type=std_logic lab=vss}
T {matches injector gate} 1430 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1800 0 0 {name=MNDb32 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1770 0 0 {name=l59d sig_type=std_logic lab=dummy_mid_b3}
C {lab_pin.sym} 1680 1800 0 1 {name=l59g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1830 0 0 {name=l59s sig_type=std_logic lab=dummy_tail_b3}
C {lab_pin.sym} 1720 1800 0 0 {name=l59b sig_type=std_logic lab=vss}
T {matches injector gate} 1730 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MNDb3s2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l60d sig_type=std_logic lab=dummy_tail_b3}
C {lab_pin.sym} 180 2000 0 1 {name=l60g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2030 0 0 {name=l60s sig_type=std_logic lab=p3}
C {lab_pin.sym} 220 2000 0 0 {name=l60b sig_type=std_logic lab=vss}
T {matches enable switch} 230 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CDb3 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l61p sig_type=std_logic lab=dummy_mid_b3}
C {lab_pin.sym} 500 2030 0 0 {name=l61m sig_type=std_logic lab=vss}
T {matches injector cp} 530 2040 0 0 0.2 0.2 {}
