v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk_div}
C {opin.sym} -200 120 0 0 {name=p4 lab=div8}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0D sig_type=std_logic lab=pull1}
C {lab_pin.sym} 180 0 0 0 {name=l0G sig_type=std_logic lab=half}
C {lab_pin.sym} 220 -30 0 1 {name=l0S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l0B sig_type=std_logic lab=vdd}
T {1.5 ghz at the slow corner} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 1 {name=l1D sig_type=std_logic lab=store1}
C {lab_pin.sym} 440 0 0 0 {name=l1G sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 480 -30 0 1 {name=l1S sig_type=std_logic lab=pull1}
C {lab_pin.sym} 480 0 0 1 {name=l1B sig_type=std_logic lab=vdd}
T {1.5 ghz at the slow corner} 400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l2D sig_type=std_logic lab=store1}
C {lab_pin.sym} 700 0 0 0 {name=l2G sig_type=std_logic lab=half}
C {lab_pin.sym} 740 30 0 1 {name=l2S sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l2B sig_type=std_logic lab=vss}
T {half width, lighter load on the output} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l3D sig_type=std_logic lab=precharge1}
C {lab_pin.sym} 960 0 0 0 {name=l3G sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 1000 -30 0 1 {name=l3S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l3B sig_type=std_logic lab=vdd}
T {1.5 ghz at the slow corner} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l4D sig_type=std_logic lab=precharge1}
C {lab_pin.sym} 1220 0 0 0 {name=l4G sig_type=std_logic lab=store1}
C {lab_pin.sym} 1260 30 0 1 {name=l4S sig_type=std_logic lab=foot1}
C {lab_pin.sym} 1260 0 0 1 {name=l4B sig_type=std_logic lab=vss}
T {1.5 ghz at the slow corner} 1180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5D sig_type=std_logic lab=foot1}
C {lab_pin.sym} 180 200 0 0 {name=l5G sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 220 230 0 1 {name=l5S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l5B sig_type=std_logic lab=vss}
T {1.5 ghz at the slow corner} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 200 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 230 0 1 {name=l6D sig_type=std_logic lab=half}
C {lab_pin.sym} 440 200 0 0 {name=l6G sig_type=std_logic lab=precharge1}
C {lab_pin.sym} 480 170 0 1 {name=l6S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l6B sig_type=std_logic lab=vdd}
T {drives next clock and own d} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l7D sig_type=std_logic lab=half}
C {lab_pin.sym} 700 200 0 0 {name=l7G sig_type=std_logic lab=clk_div}
C {lab_pin.sym} 740 230 0 1 {name=l7S sig_type=std_logic lab=hold1}
C {lab_pin.sym} 740 200 0 1 {name=l7B sig_type=std_logic lab=vss}
T {1.5 ghz at the slow corner} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l8D sig_type=std_logic lab=hold1}
C {lab_pin.sym} 960 200 0 0 {name=l8G sig_type=std_logic lab=precharge1}
C {lab_pin.sym} 1000 230 0 1 {name=l8S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l8B sig_type=std_logic lab=vss}
T {1.5 ghz at the slow corner} 920 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l9D sig_type=std_logic lab=pull2}
C {lab_pin.sym} 1220 200 0 0 {name=l9G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1260 170 0 1 {name=l9S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 1 {name=l9B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 1180 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l10D sig_type=std_logic lab=store2}
C {lab_pin.sym} 180 400 0 0 {name=l10G sig_type=std_logic lab=half}
C {lab_pin.sym} 220 370 0 1 {name=l10S sig_type=std_logic lab=pull2}
C {lab_pin.sym} 220 400 0 1 {name=l10B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l11D sig_type=std_logic lab=store2}
C {lab_pin.sym} 440 400 0 0 {name=l11G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 480 430 0 1 {name=l11S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l11B sig_type=std_logic lab=vss}
T {half width, lighter load on the output} 400 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l12D sig_type=std_logic lab=precharge2}
C {lab_pin.sym} 700 400 0 0 {name=l12G sig_type=std_logic lab=half}
C {lab_pin.sym} 740 370 0 1 {name=l12S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l12B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l13D sig_type=std_logic lab=precharge2}
C {lab_pin.sym} 960 400 0 0 {name=l13G sig_type=std_logic lab=store2}
C {lab_pin.sym} 1000 430 0 1 {name=l13S sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1000 400 0 1 {name=l13B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 370 0 1 {name=l14D sig_type=std_logic lab=foot2}
C {lab_pin.sym} 1220 400 0 0 {name=l14G sig_type=std_logic lab=half}
C {lab_pin.sym} 1260 430 0 1 {name=l14S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l14B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 1180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l15D sig_type=std_logic lab=quarter}
C {lab_pin.sym} 180 600 0 0 {name=l15G sig_type=std_logic lab=precharge2}
C {lab_pin.sym} 220 570 0 1 {name=l15S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l15B sig_type=std_logic lab=vdd}
T {drives next clock and own d} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l16D sig_type=std_logic lab=quarter}
C {lab_pin.sym} 440 600 0 0 {name=l16G sig_type=std_logic lab=half}
C {lab_pin.sym} 480 630 0 1 {name=l16S sig_type=std_logic lab=hold2}
C {lab_pin.sym} 480 600 0 1 {name=l16B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 400 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l17D sig_type=std_logic lab=hold2}
C {lab_pin.sym} 700 600 0 0 {name=l17G sig_type=std_logic lab=precharge2}
C {lab_pin.sym} 740 630 0 1 {name=l17S sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l17B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l18D sig_type=std_logic lab=pull3}
C {lab_pin.sym} 960 600 0 0 {name=l18G sig_type=std_logic lab=eighth}
C {lab_pin.sym} 1000 570 0 1 {name=l18S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 600 0 1 {name=l18B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l19D sig_type=std_logic lab=store3}
C {lab_pin.sym} 1220 600 0 0 {name=l19G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1260 570 0 1 {name=l19S sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1260 600 0 1 {name=l19B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 1180 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l20D sig_type=std_logic lab=store3}
C {lab_pin.sym} 180 800 0 0 {name=l20G sig_type=std_logic lab=eighth}
C {lab_pin.sym} 220 830 0 1 {name=l20S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l20B sig_type=std_logic lab=vss}
T {half width, lighter load on the output} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l21D sig_type=std_logic lab=precharge3}
C {lab_pin.sym} 440 800 0 0 {name=l21G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 480 770 0 1 {name=l21S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 800 0 1 {name=l21B sig_type=std_logic lab=vdd}
T {runs at half the rate, smaller} 400 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l22D sig_type=std_logic lab=precharge3}
C {lab_pin.sym} 700 800 0 0 {name=l22G sig_type=std_logic lab=store3}
C {lab_pin.sym} 740 830 0 1 {name=l22S sig_type=std_logic lab=foot3}
C {lab_pin.sym} 740 800 0 1 {name=l22B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l23D sig_type=std_logic lab=foot3}
C {lab_pin.sym} 960 800 0 0 {name=l23G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1000 830 0 1 {name=l23S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 800 0 1 {name=l23B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 920 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l24D sig_type=std_logic lab=eighth}
C {lab_pin.sym} 1220 800 0 0 {name=l24G sig_type=std_logic lab=precharge3}
C {lab_pin.sym} 1260 770 0 1 {name=l24S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l24B sig_type=std_logic lab=vdd}
T {drives next clock and own d} 1180 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l25D sig_type=std_logic lab=eighth}
C {lab_pin.sym} 180 1000 0 0 {name=l25G sig_type=std_logic lab=quarter}
C {lab_pin.sym} 220 1030 0 1 {name=l25S sig_type=std_logic lab=hold3}
C {lab_pin.sym} 220 1000 0 1 {name=l25B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l26D sig_type=std_logic lab=hold3}
C {lab_pin.sym} 440 1000 0 0 {name=l26G sig_type=std_logic lab=precharge3}
C {lab_pin.sym} 480 1030 0 1 {name=l26S sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l26B sig_type=std_logic lab=vss}
T {runs at half the rate, smaller} 400 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l27D sig_type=std_logic lab=div8}
C {lab_pin.sym} 700 1000 0 0 {name=l27G sig_type=std_logic lab=eighth}
C {lab_pin.sym} 740 1030 0 1 {name=l27S sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l27B sig_type=std_logic lab=vss}
T {10 ff counter input} 660 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1030 0 1 {name=l28D sig_type=std_logic lab=div8}
C {lab_pin.sym} 960 1000 0 0 {name=l28G sig_type=std_logic lab=eighth}
C {lab_pin.sym} 1000 970 0 1 {name=l28S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1000 0 1 {name=l28B sig_type=std_logic lab=vdd}
T {10 ff counter input} 920 1050 0 0 0.2 0.2 {}
