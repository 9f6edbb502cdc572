* ----------------------------------------------------------------------------
* lf.spice: dual-path loop filter with force switches
* ----------------------------------------------------------------------------

.subckt lf vc vx force1 force0 vdd vss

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
Xdon   on   lob  midb hib vdd vss  sg13g2_nand3_1
Xion   onb  on   vdd vss  sg13g2_inv_1

* ------------------------------------------------------- force string -----
* Twelve equal rppd units of 148 ohm give 5/12, 6/12 and 7/12 of vdd and
* draw about 0.66 mA only while a level is forced. Taps of 0.43 kohm leave most of
* the sequencer's 1 us to the switches. The calibration reads Kvco over
* hi - lo, which CP3's reference takes as 1/6 of vdd, so the end switches
* are wide: their drop takes under 1.1 % of the step at every corner.
XMsh   ftop onb  vdd  vdd  sg13_lv_pmos w=120u l=0.13u ng=30 m=2 as=24p    ad=22.8p  ps=140u   pd=131.4u $ about 5 ohm
XRs1   ftop fs1  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs2   fs1  fs2  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs3   fs2  fs3  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs4   fs3  fs4  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs5   fs4  fhi  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs6   fhi  fmid vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs7   fmid flo  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs8   flo  fs8  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs9   fs8  fs9  vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs10  fs9  fs10 vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs11  fs10 fs11 vss  rppd w=4e-6 l=2e-6 m=1 b=0
XRs12  fs11 fbot vss  rppd w=4e-6 l=2e-6 m=1 b=0
XMsf   fbot on   vss  vss  sg13_lv_nmos w=48u  l=0.13u ng=12 m=2 as=10.32p ad=9.12p  ps=61.16u pd=52.56u $ about 3.5 ohm

* Released, 0.6 Mohm at each end keeps the string near vdd/2 with 1 uA, so
* the off switches hold little drain-source voltage and no node floats.
* The top end is split, and its middle (fpark) sits at 3/4 of vdd or
* above, where it parks the hi pmos well.
XRwt1  fpark vdd  vss  rhigh w=0.5e-6 l=100e-6 m=1 b=0
XRwt2  ftop fpark vss  rhigh w=0.5e-6 l=100e-6 m=1 b=0
XRwb   fbot vss  vss  rhigh w=0.5e-6 l=200e-6 m=1 b=0

* ----------------------------------------------------------- switches -----
* Each level has its own switch on each node. An nmos passes lo and mid,
* and hi needs a pmos, because at ss, 1.14 V and -40 C the hi nmos is all
* but off. Two leaks of the off switches reach the released filter. The
* pmos drain junction leaks into vx along its gate edge, about 70 pA per um
* of width at ss, 125 C and 0.74 V reverse, whatever the drain area, which
* sets the pmos at 6 um. The nmos drains leak out of vx, mostly by
* tunnelling to their grounded gates (2.6 pA per um at 0.8 V at ff, 125 C
* and 1.14 V, 0.2 to 0.5 pA at the locked corners), so the nmos on vx stay
* at 80 um in all.
*
* The hi pmos well (nwhi) is switched. While hi is forced it sits at fhi,
* which takes away the body effect and halves the pmos resistance at
* -40 C. Otherwise it sits at fpark, so the drain junction holds 0.46 V at
* ss and 0.54 V at ff, 125 C and 1.14 V for vx at 0.4 V, in place of
* 0.74 V, and stays reverse-biased at the top of the control window.
XMwu   nwhi hi   fpark vdd sg13_lv_pmos w=1u  l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the well; its leak loads fpark, not the filter
XMwd   nwhi hib  fhi  vdd  sg13_lv_pmos w=1u  l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ moves the 20 fF well to fhi in a few ns, far inside the force time

* onto vx
XMxl   vx   lo   flo  vss  sg13_lv_nmos w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 0.4 kohm cold at 1.14 V
XMxm   vx   mid  fmid vss  sg13_lv_nmos w=36u l=0.13u ng=4 m=1 as=9.54p ad=6.84p ps=56.12u pd=37.52u  $ 0.9 kohm cold at 1.14 V
XMxhn  vx   hi   fhi  vss  sg13_lv_nmos w=28u l=0.13u ng=2 m=1 as=9.52p ad=5.32p ps=57.36u pd=28.76u  $ 1 kohm at ss, 125 C, helps the pmos
XMxhp  vx   hib  fhi  nwhi sg13_lv_pmos w=6u  l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u   $ 2 kohm cold at 1.14 V, 0.4 nA at ff, 125 C

* onto vc, an eighth of the vx switches for a tenth of the capacitance
XMcl   vc   lo   flo  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcm   vc   mid  fmid vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMchn  vc   hi   fhi  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMchp  vc   hib  fhi  nwhi sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --------------------------------------------------------- wire loads -----
Cvc    vc   vss  5f    $ route to the pumps and vco
Cvx    vx   vss  5f
Clo    lo   vss  2f
Cmid   mid  vss  3f
Chi    hi   vss  3f
Chib   hib  vss  3f
Con    on   vss  2f
Conb   onb  vss  10f   $ header gate
Cflo   flo  vss  5f    $ taps run to both switch groups
Cfmid  fmid vss  5f
Cfhi   fhi  vss  5f
Cfpark fpark vss 2f
Cnwhi  nwhi vss  20f   $ n-well to substrate and route
.ends lf
