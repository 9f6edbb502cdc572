* ----------------------------------------------------------------------------
* vco.spice: two-stage starved ring oscillator with band bank
* ----------------------------------------------------------------------------
* The block is drawn (layout/vco.py); its wire loads come from the extraction,
* which every bench simulates, so the schematic carries none.
.subckt vco vc band4 band3 band2 band1 band0 en ibias ckp ckn vdd vss

* ------------------------------------------------------------------ enable ----
XMenn  enb   en    vss  vss sg13_lv_nmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMenp  enb   en    vdd  vdd sg13_lv_pmos w=1u     l=0.13u  ng=1  m=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* --------------------------------------------------------------------- V2I ----
* fixed part, ibias x 8 into the vbn diode; ibias falls with temperature (bias
* block) so that the ring holds its frequency at vc = vmid
XMib   ibias ibias vss  vss sg13_lv_nmos w=1u     l=0.5u   ng=1  m=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u     $ 11 uA at 27 C, short for a fast start
XMfix  vf    ibias vss  vss sg13_lv_nmos w=1u     l=0.5u   ng=1  m=2  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u     $ 22 uA
XMfd   vf    vf    vdd  vdd sg13_lv_pmos w=2u     l=0.5u   ng=1  m=2  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMfm   vbn   vf    vdd  vdd sg13_lv_pmos w=2u     l=0.5u   ng=1  m=8  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u     $ 88 uA

* tuning part, (vc - vgs) / 13 kohm, doubled into the vbn diode
XMten  vt    en    td   vss sg13_lv_nmos w=4u     l=0.13u  ng=1  m=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u     $ drain side, outside the degeneration
XMtun  td    vc    tr   vss sg13_lv_nmos w=4u     l=0.5u   ng=1  m=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u     $ gm well above 1/Rt
XRt    tr    vss   vss  rppd         w=1e-6 l=50e-6 m=1 b=0
XMtd   vt    vt    vdd  vdd sg13_lv_pmos w=2u     l=0.26u  ng=1  m=2  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u     $ keeps XMtun saturated at vc = 0.8 V
XMtm   vbn   vt    vdd  vdd sg13_lv_pmos w=2u     l=0.26u  ng=1  m=4  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u     $ twice the tuning current

* starve bias, each diode finger matches an X starve finger
XMdn   vbn   vbn   vss  vss sg13_lv_nmos w=3u     l=0.26u  ng=1  m=2  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u     $ X starve NMOS at 4.5x
XMcn   vbp   vbn   vss  vss sg13_lv_nmos w=3u     l=0.26u  ng=1  m=4  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u     $ twice vbn, keeps the vbp pole under 1 ns
XMdp   vbp   vbp   vdd  vdd sg13_lv_pmos w=6u     l=0.26u  ng=2  m=4  as=2.04p   ad=1.14p   ps=13.36u  pd=6.76u     $ X starve PMOS at 2.25x

* en low pulls every bias node to its rail
XMibx  ibias enb   vss  vss sg13_lv_nmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMfx   vf    en    vdd  vdd sg13_lv_pmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMtx   vt    en    vdd  vdd sg13_lv_pmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMnx   vbn   enb   vss  vss sg13_lv_nmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMpx   vbp   en    vdd  vdd sg13_lv_pmos w=0.5u   l=0.13u  ng=1  m=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* -------------------------------------------------------------------- ring ----
* X inverters q0 > q1 > q2 > q3 > q0, 90 degrees each
XMx0sp x0p   vbp   vdd  vdd sg13_lv_pmos w=54u    l=0.26u  ng=18 m=1  as=11.16p  ad=10.26p  ps=67.44u  pd=60.84u    $ about 0.5 mA at vc = 0.6 V
XMx0p  q1    q0    x0p  vdd sg13_lv_pmos w=16u    l=0.26u  ng=8  m=1  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u    $ 2x Lmin for flicker
XMx0n  q1    q0    x0n  vss sg13_lv_nmos w=8u     l=0.26u  ng=4  m=1  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u     $ 2x Lmin for flicker
XMx0sn x0n   vbn   vss  vss sg13_lv_nmos w=27u    l=0.26u  ng=9  m=1  as=5.58p   ad=5.58p   ps=33.72u  pd=33.72u    $ about 0.5 mA at vc = 0.6 V
XMx1sp x1p   vbp   vdd  vdd sg13_lv_pmos w=54u    l=0.26u  ng=18 m=1  as=11.16p  ad=10.26p  ps=67.44u  pd=60.84u
XMx1p  q2    q1    x1p  vdd sg13_lv_pmos w=16u    l=0.26u  ng=8  m=1  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
XMx1n  q2    q1    x1n  vss sg13_lv_nmos w=8u     l=0.26u  ng=4  m=1  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
XMx1sn x1n   vbn   vss  vss sg13_lv_nmos w=27u    l=0.26u  ng=9  m=1  as=5.58p   ad=5.58p   ps=33.72u  pd=33.72u
XMx2sp x2p   vbp   vdd  vdd sg13_lv_pmos w=54u    l=0.26u  ng=18 m=1  as=11.16p  ad=10.26p  ps=67.44u  pd=60.84u
XMx2p  q3    q2    x2p  vdd sg13_lv_pmos w=16u    l=0.26u  ng=8  m=1  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
XMx2n  q3    q2    x2n  vss sg13_lv_nmos w=8u     l=0.26u  ng=4  m=1  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
XMx2sn x2n   vbn   vss  vss sg13_lv_nmos w=27u    l=0.26u  ng=9  m=1  as=5.58p   ad=5.58p   ps=33.72u  pd=33.72u
XMx3sp x3p   vbp   vdd  vdd sg13_lv_pmos w=54u    l=0.26u  ng=18 m=1  as=11.16p  ad=10.26p  ps=67.44u  pd=60.84u
XMx3p  q0    q3    x3p  vdd sg13_lv_pmos w=16u    l=0.26u  ng=8  m=1  as=3.64p   ad=3.04p   ps=23.64u  pd=19.04u
XMx3n  q0    q3    x3n  vss sg13_lv_nmos w=8u     l=0.26u  ng=4  m=1  as=2.12p   ad=1.52p   ps=14.12u  pd=9.52u
XMx3sn x3n   vbn   vss  vss sg13_lv_nmos w=27u    l=0.26u  ng=9  m=1  as=5.58p   ad=5.58p   ps=33.72u  pd=33.72u

* Y latches across q0/q2 and q1/q3
XMy0sp y0p   vbp   vdd  vdd sg13_lv_pmos w=37.8u  l=0.26u  ng=18 m=1  as=7.812p  ad=7.182p  ps=49.44u  pd=44.64u    $ 0.7 of X
XMy0p  q2    q0    y0p  vdd sg13_lv_pmos w=11.2u  l=0.26u  ng=8  m=1  as=2.548p  ad=2.128p  ps=17.64u  pd=14.24u    $ 0.7 of X
XMy0n  q2    q0    y0n  vss sg13_lv_nmos w=5.6u   l=0.26u  ng=4  m=1  as=1.484p  ad=1.064p  ps=10.52u  pd=7.12u     $ 0.7 of X
XMy0sn y0n   vbn   vss  vss sg13_lv_nmos w=18.9u  l=0.26u  ng=9  m=1  as=3.906p  ad=3.906p  ps=24.72u  pd=24.72u    $ 0.7 of X
XMy1sp y1p   vbp   vdd  vdd sg13_lv_pmos w=37.8u  l=0.26u  ng=18 m=1  as=7.812p  ad=7.182p  ps=49.44u  pd=44.64u
XMy1p  q0    q2    y1p  vdd sg13_lv_pmos w=11.2u  l=0.26u  ng=8  m=1  as=2.548p  ad=2.128p  ps=17.64u  pd=14.24u
XMy1n  q0    q2    y1n  vss sg13_lv_nmos w=5.6u   l=0.26u  ng=4  m=1  as=1.484p  ad=1.064p  ps=10.52u  pd=7.12u
XMy1sn y1n   vbn   vss  vss sg13_lv_nmos w=18.9u  l=0.26u  ng=9  m=1  as=3.906p  ad=3.906p  ps=24.72u  pd=24.72u
XMy2sp y2p   vbp   vdd  vdd sg13_lv_pmos w=37.8u  l=0.26u  ng=18 m=1  as=7.812p  ad=7.182p  ps=49.44u  pd=44.64u
XMy2p  q3    q1    y2p  vdd sg13_lv_pmos w=11.2u  l=0.26u  ng=8  m=1  as=2.548p  ad=2.128p  ps=17.64u  pd=14.24u
XMy2n  q3    q1    y2n  vss sg13_lv_nmos w=5.6u   l=0.26u  ng=4  m=1  as=1.484p  ad=1.064p  ps=10.52u  pd=7.12u
XMy2sn y2n   vbn   vss  vss sg13_lv_nmos w=18.9u  l=0.26u  ng=9  m=1  as=3.906p  ad=3.906p  ps=24.72u  pd=24.72u
XMy3sp y3p   vbp   vdd  vdd sg13_lv_pmos w=37.8u  l=0.26u  ng=18 m=1  as=7.812p  ad=7.182p  ps=49.44u  pd=44.64u
XMy3p  q1    q3    y3p  vdd sg13_lv_pmos w=11.2u  l=0.26u  ng=8  m=1  as=2.548p  ad=2.128p  ps=17.64u  pd=14.24u
XMy3n  q1    q3    y3n  vss sg13_lv_nmos w=5.6u   l=0.26u  ng=4  m=1  as=1.484p  ad=1.064p  ps=10.52u  pd=7.12u
XMy3sn y3n   vbn   vss  vss sg13_lv_nmos w=18.9u  l=0.26u  ng=9  m=1  as=3.906p  ad=3.906p  ps=24.72u  pd=24.72u

* Off state q0 = q3 = 0 and q1 = q2 = 1. At release X1 and X3 contradict
* the latches, so the ring always starts.
XMr0   q0    enb   vss  vss sg13_lv_nmos w=0.3u   l=0.13u  ng=1  m=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMr3   q3    enb   vss  vss sg13_lv_nmos w=0.3u   l=0.13u  ng=1  m=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMr1   q1    en    vdd  vdd sg13_lv_pmos w=0.3u   l=0.13u  ng=1  m=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMr2   q2    en    vdd  vdd sg13_lv_pmos w=0.3u   l=0.13u  ng=1  m=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* --------------------------------------------------------------- band bank ----
* Binary 11 fF cmim units on every ring node, code 31 slowest. The unit puts
* code 31 at 284 MHz at ff with vc = 0.4725 V, the lowest level that
* placement accepts at 1.26 V. The bottom plate floats when its switch is
* off. R x C of a unit is under 0.06 rad at 600 MHz.
XCq0b0 q0    q0b0           cap_cmim     w=2.65e-6 l=2.65e-6 m=1
XCq0b1 q0    q0b1           cap_cmim     w=2.65e-6 l=2.65e-6 m=2
XCq0b2 q0    q0b2           cap_cmim     w=2.65e-6 l=2.65e-6 m=4
XCq0b3 q0    q0b3           cap_cmim     w=2.65e-6 l=2.65e-6 m=8
XCq0b4 q0    q0b4           cap_cmim     w=2.65e-6 l=2.65e-6 m=16
XMq0b0 q0b0  band0 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq0b1 q0b1  band1 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=2  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq0b2 q0b2  band2 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=4  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq0b3 q0b3  band3 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=8  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq0b4 q0b4  band4 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=16 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

XCq1b0 q1    q1b0           cap_cmim     w=2.65e-6 l=2.65e-6 m=1
XCq1b1 q1    q1b1           cap_cmim     w=2.65e-6 l=2.65e-6 m=2
XCq1b2 q1    q1b2           cap_cmim     w=2.65e-6 l=2.65e-6 m=4
XCq1b3 q1    q1b3           cap_cmim     w=2.65e-6 l=2.65e-6 m=8
XCq1b4 q1    q1b4           cap_cmim     w=2.65e-6 l=2.65e-6 m=16
XMq1b0 q1b0  band0 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq1b1 q1b1  band1 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=2  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq1b2 q1b2  band2 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=4  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq1b3 q1b3  band3 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=8  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq1b4 q1b4  band4 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=16 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

XCq2b0 q2    q2b0           cap_cmim     w=2.65e-6 l=2.65e-6 m=1
XCq2b1 q2    q2b1           cap_cmim     w=2.65e-6 l=2.65e-6 m=2
XCq2b2 q2    q2b2           cap_cmim     w=2.65e-6 l=2.65e-6 m=4
XCq2b3 q2    q2b3           cap_cmim     w=2.65e-6 l=2.65e-6 m=8
XCq2b4 q2    q2b4           cap_cmim     w=2.65e-6 l=2.65e-6 m=16
XMq2b0 q2b0  band0 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq2b1 q2b1  band1 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=2  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq2b2 q2b2  band2 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=4  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq2b3 q2b3  band3 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=8  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq2b4 q2b4  band4 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=16 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

XCq3b0 q3    q3b0           cap_cmim     w=2.65e-6 l=2.65e-6 m=1
XCq3b1 q3    q3b1           cap_cmim     w=2.65e-6 l=2.65e-6 m=2
XCq3b2 q3    q3b2           cap_cmim     w=2.65e-6 l=2.65e-6 m=4
XCq3b3 q3    q3b3           cap_cmim     w=2.65e-6 l=2.65e-6 m=8
XCq3b4 q3    q3b4           cap_cmim     w=2.65e-6 l=2.65e-6 m=16
XMq3b0 q3b0  band0 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq3b1 q3b1  band1 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=2  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq3b2 q3b2  band2 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=4  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq3b3 q3b3  band3 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=8  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMq3b4 q3b4  band4 vss  vss sg13_lv_nmos w=0.8u   l=0.13u  ng=1  m=16 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

* ---------------------------------------------------------- output buffers ----
Xbp1 ckpb q0   vdd vss sg13g2_inv_1
Xbp2 ckp  ckpb vdd vss sg13g2_inv_4
Xbn1 cknb q2   vdd vss sg13g2_inv_1
Xbn2 ckn  cknb vdd vss sg13g2_inv_4

.ends vco
