* two cells for the net listing of the noise decks
.subckt inverter_pair vdd vss a y
XM1 mid a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 mid a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 mid
+ y vss rppd w=0.5u l=2u m=1 b=0
XC1 y vss cap_cmim w=5u l=5u m=1
.ends
.subckt other vdd vss q
XM1 q vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
