v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pd}
C {opin.sym} -200 120 0 0 {name=p4 lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0D sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 180 0 0 0 {name=l0G sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 220 30 0 1 {name=l0S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l0B sig_type=std_logic lab=vss}
T {w/l 8 sets the temperature balance, four in parallel for 80 ua} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=1u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l1D sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 440 0 0 0 {name=l1G sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 480 30 0 1 {name=l1S sig_type=std_logic lab=source}
C {lab_pin.sym} 480 0 0 1 {name=l1B sig_type=std_logic lab=vss}
T {four times m1} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l2D sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 700 0 0 0 {name=l2G sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 740 -30 0 1 {name=l2S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l2B sig_type=std_logic lab=vdd}
T {1:1 mirror, long channel} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M4 l=1u w=10u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l3D sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 960 0 0 0 {name=l3G sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1000 -30 0 1 {name=l3S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l3B sig_type=std_logic lab=vdd}
T {1:1 mirror, long channel} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l4D sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 0 0 0 {name=l4G sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1260 30 0 1 {name=l4S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l4B sig_type=std_logic lab=vss}
T {copy of m1, 80 ua out, quiet enough for the dac} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.5u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5D sig_type=std_logic lab=iout}
C {lab_pin.sym} 180 200 0 0 {name=l5G sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 220 230 0 1 {name=l5S sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {cascode, holds m5 near the drain of m1} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 460 200 0 0 {name=R1 w=0.5u l=73.75u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 170 0 0 {name=l6P sig_type=std_logic lab=source}
C {lab_pin.sym} 460 230 0 0 {name=l6M sig_type=std_logic lab=vss}
T {about 1 kohm, rsil alone is flattest} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l7D sig_type=std_logic lab=start}
C {lab_pin.sym} 700 200 0 0 {name=l7G sig_type=std_logic lab=pd}
C {lab_pin.sym} 740 170 0 1 {name=l7S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l7B sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 ua} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M8 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l8D sig_type=std_logic lab=start}
C {lab_pin.sym} 960 200 0 0 {name=l8G sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1000 230 0 1 {name=l8S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l8B sig_type=std_logic lab=vss}
T {copy of m1, overpowers m7} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l9D sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1220 200 0 0 {name=l9G sig_type=std_logic lab=start}
C {lab_pin.sym} 1260 230 0 1 {name=l9S sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1260 200 0 1 {name=l9B sig_type=std_logic lab=vss}
T {start-up kick, off once running} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l10D sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 180 400 0 0 {name=l10G sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 430 0 1 {name=l10S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l10B sig_type=std_logic lab=vss}
T {power-down clamp} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l11D sig_type=std_logic lab=start}
C {lab_pin.sym} 440 400 0 0 {name=l11G sig_type=std_logic lab=pd}
C {lab_pin.sym} 480 430 0 1 {name=l11S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l11B sig_type=std_logic lab=vss}
T {keeps m9 off in power-down} 400 450 0 0 0.2 0.2 {}
