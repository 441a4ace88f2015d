v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ref_dc}
C {opin.sym} -200 120 0 0 {name=p4 lab=inj}
C {opin.sym} -200 160 0 0 {name=p5 lab=injb}
C {opin.sym} -200 200 0 0 {name=p6 lab=clk_logic}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lM1PD sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 180 0 0 0 {name=lM1PG sig_type=std_logic lab=ref_dc}
C {lab_pin.sym} 220 -30 0 1 {name=lM1PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=lM1PB sig_type=std_logic lab=vdd}
T {small, limits crowbar on the slow ramp} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=lM1ND sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 440 0 0 0 {name=lM1NG sig_type=std_logic lab=ref_dc}
C {lab_pin.sym} 480 30 0 1 {name=lM1NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=lM1NB sig_type=std_logic lab=vss}
T {small, limits crowbar on the slow ramp} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=lM2PD sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 700 0 0 0 {name=lM2PG sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 740 -30 0 1 {name=lM2PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=lM2PB sig_type=std_logic lab=vdd}
T {taper x2} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=lM2ND sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 960 0 0 0 {name=lM2NG sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 1000 30 0 1 {name=lM2NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=lM2NB sig_type=std_logic lab=vss}
T {taper x2} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M3P l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=lM3PD sig_type=std_logic lab=split}
C {lab_pin.sym} 1220 0 0 0 {name=lM3PG sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1260 -30 0 1 {name=lM3PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=lM3PB sig_type=std_logic lab=vdd}
T {drives gate and pass branch} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3N l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lM3ND sig_type=std_logic lab=split}
C {lab_pin.sym} 1480 0 0 0 {name=lM3NG sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1520 30 0 1 {name=lM3NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=lM3NB sig_type=std_logic lab=vss}
T {drives gate and pass branch} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=lM4PD sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 180 200 0 0 {name=lM4PG sig_type=std_logic lab=split}
C {lab_pin.sym} 220 170 0 1 {name=lM4PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=lM4PB sig_type=std_logic lab=vdd}
T {matched to the pass gate} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M4N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=lM4ND sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 440 200 0 0 {name=lM4NG sig_type=std_logic lab=split}
C {lab_pin.sym} 480 230 0 1 {name=lM4NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=lM4NB sig_type=std_logic lab=vss}
T {matched to the pass gate} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M5N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=lM5ND sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 700 200 0 0 {name=lM5NG sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 230 0 1 {name=lM5NS sig_type=std_logic lab=split}
C {lab_pin.sym} 740 200 0 1 {name=lM5NB sig_type=std_logic lab=vss}
T {pass gate, one inverter delay} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M5P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=lM5PD sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 960 200 0 0 {name=lM5PG sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 170 0 1 {name=lM5PS sig_type=std_logic lab=split}
C {lab_pin.sym} 1000 200 0 1 {name=lM5PB sig_type=std_logic lab=vdd}
T {pass gate, one inverter delay} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=lM6PD sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 1220 200 0 0 {name=lM6PG sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 1260 170 0 1 {name=lM6PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 1 {name=lM6PB sig_type=std_logic lab=vdd}
T {weak latch, aligns the pair} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=lM6ND sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 1480 200 0 0 {name=lM6NG sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 1520 230 0 1 {name=lM6NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=lM6NB sig_type=std_logic lab=vss}
T {weak latch, aligns the pair} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M7P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=lM7PD sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 180 400 0 0 {name=lM7PG sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 220 370 0 1 {name=lM7PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=lM7PB sig_type=std_logic lab=vdd}
T {weak latch, aligns the pair} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M7N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=lM7ND sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 440 400 0 0 {name=lM7NG sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 480 430 0 1 {name=lM7NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=lM7NB sig_type=std_logic lab=vss}
T {weak latch, aligns the pair} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M8P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=lM8PD sig_type=std_logic lab=injb_drive}
C {lab_pin.sym} 700 400 0 0 {name=lM8PG sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 740 370 0 1 {name=lM8PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=lM8PB sig_type=std_logic lab=vdd}
T {predriver, fanout 3} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M8N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=lM8ND sig_type=std_logic lab=injb_drive}
C {lab_pin.sym} 960 400 0 0 {name=lM8NG sig_type=std_logic lab=pair_n}
C {lab_pin.sym} 1000 430 0 1 {name=lM8NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 400 0 1 {name=lM8NB sig_type=std_logic lab=vss}
T {predriver, fanout 3} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=M9P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=lM9PD sig_type=std_logic lab=inj_drive}
C {lab_pin.sym} 1220 400 0 0 {name=lM9PG sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 1260 370 0 1 {name=lM9PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 400 0 1 {name=lM9PB sig_type=std_logic lab=vdd}
T {predriver, fanout 3} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M9N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=lM9ND sig_type=std_logic lab=inj_drive}
C {lab_pin.sym} 1480 400 0 0 {name=lM9NG sig_type=std_logic lab=pair_p}
C {lab_pin.sym} 1520 430 0 1 {name=lM9NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=lM9NB sig_type=std_logic lab=vss}
T {predriver, fanout 3} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M10P l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=lM10PD sig_type=std_logic lab=injb}
C {lab_pin.sym} 180 600 0 0 {name=lM10PG sig_type=std_logic lab=injb_drive}
C {lab_pin.sym} 220 570 0 1 {name=lM10PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=lM10PB sig_type=std_logic lab=vdd}
T {150 ff in about 50 ps} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M10N l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=lM10ND sig_type=std_logic lab=injb}
C {lab_pin.sym} 440 600 0 0 {name=lM10NG sig_type=std_logic lab=injb_drive}
C {lab_pin.sym} 480 630 0 1 {name=lM10NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 1 {name=lM10NB sig_type=std_logic lab=vss}
T {150 ff in about 50 ps} 400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M11P l=0.13u w=36u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=lM11PD sig_type=std_logic lab=inj}
C {lab_pin.sym} 700 600 0 0 {name=lM11PG sig_type=std_logic lab=inj_drive}
C {lab_pin.sym} 740 570 0 1 {name=lM11PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 600 0 1 {name=lM11PB sig_type=std_logic lab=vdd}
T {150 ff in about 50 ps} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=M11N l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=lM11ND sig_type=std_logic lab=inj}
C {lab_pin.sym} 960 600 0 0 {name=lM11NG sig_type=std_logic lab=inj_drive}
C {lab_pin.sym} 1000 630 0 1 {name=lM11NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 1 {name=lM11NB sig_type=std_logic lab=vss}
T {150 ff in about 50 ps} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=M12P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=lM12PD sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 1220 600 0 0 {name=lM12PG sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1260 570 0 1 {name=lM12PS sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 600 0 1 {name=lM12PB sig_type=std_logic lab=vdd}
T {10 ff logic load} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=lM12ND sig_type=std_logic lab=clk_logic}
C {lab_pin.sym} 1480 600 0 0 {name=lM12NG sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1520 630 0 1 {name=lM12NS sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=lM12NB sig_type=std_logic lab=vss}
T {10 ff logic load} 1440 650 0 0 0.2 0.2 {}
