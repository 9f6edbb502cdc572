* ----------------------------------------------------------------------------
* outbuf.spice: tapered output buffer into 0.5 pF
* ----------------------------------------------------------------------------
.subckt outbuf ck clk_out vdd vss

* input, small load on the oscillator buffer
XM1n   n1      ck   vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM1p   n1      ck   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u

* taper of about 3
XM2n   n2      n1   vss  vss  sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM2p   n2      n1   vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM3n   n3      n2   vss  vss  sg13_lv_nmos w=2.8u l=0.13u ng=2 m=1 as=0.952p ad=0.532p ps=6.96u  pd=3.56u
XM3p   n3      n2   vdd  vdd  sg13_lv_pmos w=5.6u l=0.13u ng=4 m=1 as=1.484p ad=1.064p ps=10.52u pd=7.12u

* output, 20 to 80 % edges near 0.2 ns into 0.5 pF at the slow corner
XM4n   clk_out n3   vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4 m=1 as=2.12p  ad=1.52p  ps=14.12u pd=9.52u
XM4p   clk_out n3   vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8 m=1 as=3.64p  ad=3.04p  ps=23.64u pd=19.04u

* wire loads
Cw_n1  n1      vss  1f
Cw_n2  n2      vss  2f
Cw_n3  n3      vss  5f    $ spread over the output fingers
.ends outbuf
