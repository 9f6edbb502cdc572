* ----------------------------------------------------------------------------
* lf.spice: dual-path loop filter with force switches
* ----------------------------------------------------------------------------

.subckt lf vc vx force1 force0 vlo vmid vhi vdd vss

* ------------------------------------------------------------- filter -----
* R1 18 kohm: 260 ohm/sq rppd, 70 ohm of heads, 1 um wide
XR1    vc   vx   vss  rppd     w=1e-6     l=69.8e-6  m=1  b=0
* C1 120 pF and C2 12 pF from one 6 pF cell (5625 um2 limit), ratio by count
XC1    vx   vss       cap_cmim w=63.19e-6 l=63.19e-6 m=20
XC2    vc   vss       cap_cmim w=63.19e-6 l=63.19e-6 m=2

* ------------------------------------------------------------- decode -----
* force1:0 = 01 lo, 10 mid, 11 hi, 00 released
Xdlo   lob  force1 force0 vdd vss  sg13g2_nand2b_1
Xdmid  midb force0 force1 vdd vss  sg13g2_nand2b_1
Xdhi   hib  force1 force0 vdd vss  sg13g2_nand2_1
Xilo   lo   lob  vdd vss  sg13g2_inv_1
Ximid  mid  midb vdd vss  sg13g2_inv_1
Xihi   hi   hib  vdd vss  sg13g2_inv_1

* ----------------------------------------------------------- switches -----
* Each level has its own switch on each node. An nmos passes lo and mid
* well, and only hi needs a pmos. The pmos drain junction to its well is
* what leaks into the filter at 125 C, so it is kept narrow, with its drain
* as the shared middle diffusion of two fingers.
* Sized for a 0.1 V step on vx to settle within 1 mV in 1 us at ss, 125 C.

* onto vx
XMxl   vx   lo   vlo  vss  sg13_lv_nmos w=8u  l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=10.72u pd=8.76u   $ 0.7 kohm at 0.5 V
XMxm   vx   mid  vmid vss  sg13_lv_nmos w=48u l=0.13u ng=4 m=1 as=12.72p ad=9.12p ps=74.12u pd=49.52u  $ 0.4 kohm at 0.6 V, 2.3 kohm cold at 1.14 V
XMxhn  vx   hi   vhi  vss  sg13_lv_nmos w=24u l=0.13u ng=2 m=1 as=8.16p ad=4.56p ps=26.72u pd=24.76u  $ 5 kohm at 0.7 V, helps the pmos
XMxhp  vx   hib  vhi  vdd  sg13_lv_pmos w=4u  l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ 2.4 kohm at 0.7 V, 0.2 nA at 125 C

* onto vc, an eighth of the vx switches for a tenth of the capacitance
XMcl   vc   lo   vlo  vss  sg13_lv_nmos w=1u  l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMcm   vc   mid  vmid vss  sg13_lv_nmos w=6u  l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMchn  vc   hi   vhi  vss  sg13_lv_nmos w=3u  l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMchp  vc   hib  vhi  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* --------------------------------------------------------- wire loads -----
Cvc    vc   vss  5f    $ route to the pumps and vco
Cvx    vx   vss  5f
Clo    lo   vss  2f
Cmid   mid  vss  2f
Chi    hi   vss  2f
Chib   hib  vss  2f
.ends lf
