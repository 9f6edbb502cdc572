* ----------------------------------------------------------------------------
* datasheet_two_devices.spice: two devices of known area
* ----------------------------------------------------------------------------
.subckt pair a b vdd vss
XM1  a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
+    as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1  a vss cap_cmim w=10e-6 l=10e-6 m=1   ; 100 um2
Cw   a vss 5f
.ends pair

.subckt two a b vdd vss
Xp1  a b vdd vss pair
Xp2  a b vdd vss pair m=3
.ends two
