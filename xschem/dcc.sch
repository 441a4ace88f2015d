v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ref_in}
C {ipin.sym} -200 120 0 0 {name=p4 lab=lengthen[5:0]}
C {ipin.sym} -200 160 0 0 {name=p5 lab=shorten[5:0]}
C {opin.sym} -200 200 0 0 {name=p6 lab=ref_dc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lM1D sig_type=std_logic lab=ramp}
C {lab_pin.sym} 180 0 0 0 {name=lM1G sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 220 -30 0 1 {name=lM1S sig_type=std_logic lab=header}
C {lab_pin.sym} 220 0 0 1 {name=lM1B sig_type=std_logic lab=vdd}
T {switch only, header sets the slope} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=lM2D sig_type=std_logic lab=pulldown}
C {lab_pin.sym} 440 0 0 0 {name=lM2G sig_type=std_logic lab=ref_in}
C {lab_pin.sym} 480 30 0 1 {name=lM2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=lM2B sig_type=std_logic lab=vss}
T {switch only, r2 sets the slope} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=lR1P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=lR1M sig_type=std_logic lab=header}
T {header base, about 1.6 kohm} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=R2 w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 1 {name=lR2P sig_type=std_logic lab=ramp}
C {lab_pin.sym} 980 30 0 1 {name=lR2M sig_type=std_logic lab=pulldown}
T {balances the two chains at code 0} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C1 model=cap_cmim w=16.45u l=16.45u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=lC1PLUS sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1240 30 0 1 {name=lC1MINUS sig_type=std_logic lab=vss}
T {400 ff, 300 ps of lengthen range hot with fast passives} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=lM10D sig_type=std_logic lab=header}
C {lab_pin.sym} 1480 0 0 0 {name=lM10G sig_type=std_logic lab=lengthen[0]}
C {lab_pin.sym} 1520 -30 0 1 {name=lM10S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=lM10B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^0} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M11 l=2u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=lM11D sig_type=std_logic lab=header}
C {lab_pin.sym} 180 200 0 0 {name=lM11G sig_type=std_logic lab=lengthen[1]}
C {lab_pin.sym} 220 170 0 1 {name=lM11S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=lM11B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^1} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M12 l=2u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=lM12D sig_type=std_logic lab=header}
C {lab_pin.sym} 440 200 0 0 {name=lM12G sig_type=std_logic lab=lengthen[2]}
C {lab_pin.sym} 480 170 0 1 {name=lM12S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=lM12B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^2} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=M13 l=2u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=lM13D sig_type=std_logic lab=header}
C {lab_pin.sym} 700 200 0 0 {name=lM13G sig_type=std_logic lab=lengthen[3]}
C {lab_pin.sym} 740 170 0 1 {name=lM13S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=lM13B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^3} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=M14 l=2u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=lM14D sig_type=std_logic lab=header}
C {lab_pin.sym} 960 200 0 0 {name=lM14G sig_type=std_logic lab=lengthen[4]}
C {lab_pin.sym} 1000 170 0 1 {name=lM14S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 0 1 {name=lM14B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^4} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M15 l=2u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=lM15D sig_type=std_logic lab=header}
C {lab_pin.sym} 1220 200 0 0 {name=lM15G sig_type=std_logic lab=lengthen[5]}
C {lab_pin.sym} 1260 170 0 1 {name=lM15S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 1 {name=lM15B sig_type=std_logic lab=vdd}
T {unit leg, m = 2^5} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R3 w=0.5u l=0.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 1 {name=lR3P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 230 0 1 {name=lR3M sig_type=std_logic lab=pullup}
T {balances the two chains at code 0} 1440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M3 l=2u w=0.15u ng=1 m=63 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=lM3D sig_type=std_logic lab=pullup}
C {lab_pin.sym} 180 400 0 0 {name=lM3G sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=lM3S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=lM3B sig_type=std_logic lab=vdd}
T {63 legs, tracks the header over corners} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=lM4D sig_type=std_logic lab=ref_dc}
C {lab_pin.sym} 440 400 0 0 {name=lM4G sig_type=std_logic lab=ramp}
C {lab_pin.sym} 480 370 0 1 {name=lM4S sig_type=std_logic lab=pullup}
C {lab_pin.sym} 480 400 0 1 {name=lM4B sig_type=std_logic lab=vdd}
T {switch only, r3 and m3 set the slope} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=lM5D sig_type=std_logic lab=ref_dc}
C {lab_pin.sym} 700 400 0 0 {name=lM5G sig_type=std_logic lab=ramp}
C {lab_pin.sym} 740 430 0 1 {name=lM5S sig_type=std_logic lab=footer}
C {lab_pin.sym} 740 400 0 1 {name=lM5B sig_type=std_logic lab=vss}
T {switch only, footer sets the slope} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=R4 w=0.5u l=0.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 370 0 1 {name=lR4P sig_type=std_logic lab=footer}
C {lab_pin.sym} 980 430 0 1 {name=lR4M sig_type=std_logic lab=vss}
T {footer base, about 500 ohm} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 400 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 1 {name=lC2PLUS sig_type=std_logic lab=ref_dc}
C {lab_pin.sym} 1240 430 0 1 {name=lC2MINUS sig_type=std_logic lab=vss}
T {2.4 pf, 300 ps of shorten range hot with fast passives} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=lM20D sig_type=std_logic lab=footer}
C {lab_pin.sym} 1480 400 0 0 {name=lM20G sig_type=std_logic lab=shorten[0]}
C {lab_pin.sym} 1520 430 0 1 {name=lM20S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=lM20B sig_type=std_logic lab=vss}
T {unit leg, m = 2^0} 1440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M21 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=lM21D sig_type=std_logic lab=footer}
C {lab_pin.sym} 180 600 0 0 {name=lM21G sig_type=std_logic lab=shorten[1]}
C {lab_pin.sym} 220 630 0 1 {name=lM21S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=lM21B sig_type=std_logic lab=vss}
T {unit leg, m = 2^1} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M22 l=2u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=lM22D sig_type=std_logic lab=footer}
C {lab_pin.sym} 440 600 0 0 {name=lM22G sig_type=std_logic lab=shorten[2]}
C {lab_pin.sym} 480 630 0 1 {name=lM22S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 1 {name=lM22B sig_type=std_logic lab=vss}
T {unit leg, m = 2^2} 400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M23 l=2u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=lM23D sig_type=std_logic lab=footer}
C {lab_pin.sym} 700 600 0 0 {name=lM23G sig_type=std_logic lab=shorten[3]}
C {lab_pin.sym} 740 630 0 1 {name=lM23S sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=lM23B sig_type=std_logic lab=vss}
T {unit leg, m = 2^3} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=M24 l=2u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=lM24D sig_type=std_logic lab=footer}
C {lab_pin.sym} 960 600 0 0 {name=lM24G sig_type=std_logic lab=shorten[4]}
C {lab_pin.sym} 1000 630 0 1 {name=lM24S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 0 1 {name=lM24B sig_type=std_logic lab=vss}
T {unit leg, m = 2^4} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=M25 l=2u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=lM25D sig_type=std_logic lab=footer}
C {lab_pin.sym} 1220 600 0 0 {name=lM25G sig_type=std_logic lab=shorten[5]}
C {lab_pin.sym} 1260 630 0 1 {name=lM25S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=lM25B sig_type=std_logic lab=vss}
T {unit leg, m = 2^5} 1180 650 0 0 0.2 0.2 {}
