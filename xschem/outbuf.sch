v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {opin.sym} -200 160 0 0 {name=p5 lab=clk_out}
C {opin.sym} -200 200 0 0 {name=p6 lab=clk_div}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l0PLUS sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l0MINUS sig_type=std_logic lab=sense_p}
T {about 15 ff, top plate on the ring} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M1 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l1D sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 440 0 0 0 {name=l1G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l1S sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 480 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {long channel, high-ohmic bias path} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2 l=6u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l2D sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 700 0 0 0 {name=l2G sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l2S sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 740 0 0 1 {name=l2B sig_type=std_logic lab=vdd}
T {sized against m1 for even duty} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l3D sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 960 0 0 0 {name=l3G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1000 30 0 1 {name=l3S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l3B sig_type=std_logic lab=vss}
T {small, keeps ring load low} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l4D sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 1220 0 0 0 {name=l4G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1260 -30 0 1 {name=l4S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l4B sig_type=std_logic lab=vdd}
T {same 1:2 ratio as the chain} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5D sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 180 200 0 0 {name=l5G sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 220 230 0 1 {name=l5S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {fanout three} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l6D sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 440 200 0 0 {name=l6G sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 480 170 0 1 {name=l6S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l6B sig_type=std_logic lab=vdd}
T {fanout three} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l7D sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 700 200 0 0 {name=l7G sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 740 230 0 1 {name=l7S sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {fanout three} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=l8D sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 960 200 0 0 {name=l8G sig_type=std_logic lab=stage2_p}
C {lab_pin.sym} 1000 170 0 1 {name=l8S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 0 1 {name=l8B sig_type=std_logic lab=vdd}
T {fanout three} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l9D sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1220 200 0 0 {name=l9G sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 1260 230 0 1 {name=l9S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 1 {name=l9B sig_type=std_logic lab=vss}
T {200 ff at 600 mhz} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M10 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l10D sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 180 400 0 0 {name=l10G sig_type=std_logic lab=drive_p}
C {lab_pin.sym} 220 370 0 1 {name=l10S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l10B sig_type=std_logic lab=vdd}
T {200 ff at 600 mhz} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 400 0 0 {name=C2 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l11PLUS sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 430 0 0 {name=l11MINUS sig_type=std_logic lab=sense_n}
T {about 15 ff, top plate on the ring} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M11 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l12D sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 700 400 0 0 {name=l12G sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 430 0 1 {name=l12S sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 740 400 0 1 {name=l12B sig_type=std_logic lab=vss}
T {long channel, high-ohmic bias path} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=M12 l=6u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 430 0 1 {name=l13D sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 960 400 0 0 {name=l13G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 370 0 1 {name=l13S sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1000 400 0 1 {name=l13B sig_type=std_logic lab=vdd}
T {sized against m11 for even duty} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l14D sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 1220 400 0 0 {name=l14G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1260 430 0 1 {name=l14S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l14B sig_type=std_logic lab=vss}
T {small, keeps ring load low} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l15D sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 180 600 0 0 {name=l15G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 220 570 0 1 {name=l15S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l15B sig_type=std_logic lab=vdd}
T {same 1:2 ratio as the chain} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l16D sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 440 600 0 0 {name=l16G sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 480 630 0 1 {name=l16S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 1 {name=l16B sig_type=std_logic lab=vss}
T {fanout three} 400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l17D sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 700 600 0 0 {name=l17G sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 740 570 0 1 {name=l17S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=l17B sig_type=std_logic lab=vdd}
T {fanout three} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l18D sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 960 600 0 0 {name=l18G sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 1000 630 0 1 {name=l18S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 1 {name=l18B sig_type=std_logic lab=vss}
T {copy of m7, equal load on both paths} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=M18 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l19D sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1220 600 0 0 {name=l19G sig_type=std_logic lab=stage2_n}
C {lab_pin.sym} 1260 570 0 1 {name=l19S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 600 0 1 {name=l19B sig_type=std_logic lab=vdd}
T {copy of m8} 1180 650 0 0 0.2 0.2 {}
