* ----------------------------------------------------------------------------
* cp12.spice: charge pumps CP1 and CP2 with dummy follower
* ----------------------------------------------------------------------------
* Every cascoded source runs all the time and a switch pair at its drain
* steers it to the output or to a shared dummy node. A follower holds the
* dummy at vc, so the steered node does not jump at a switch edge. The
* dummy sees 0.625 uA at most because CP1 and CP2 steer in opposite sense.
* Unit cell 0.625 uA: CP1 uses 4, CP2 uses 3 (K1 = 0.75).
* en low steers every source to the dummy, so no current reaches vc or vx.

.subckt cp12 up upb dn dnb en vc vx ibias vdd vss

* ---------------------------------------------------------------- bias ----
* nmos reference, cascode stack on ibias (ibias = vcasn)
XMnrc  ibias ibias nbias vss  sg13_lv_nmos w=1u   l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cascode unit
XMnr   nbias nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ source unit, long for matching

* 2.5 uA into the pmos reference
XMnl1  nl1   nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl1c pbias ibias nl1   vss  sg13_lv_nmos w=1u   l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos reference, wide-swing: its drain-source voltage equals that of the outputs
XMpr   prs   pbias vdd   vdd  sg13_lv_pmos w=2u   l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ source unit, long for matching
XMprc  pbias vcasp prs   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascode unit

* pmos cascode bias, 0.625 uA into a long diode
XMnl2  nl2   nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl2c vcasp ibias nl2   vss  sg13_lv_nmos w=1u   l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd   vcasp vcasp vdd   vdd  sg13_lv_pmos w=0.5u l=4u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ leaves about 0.2 V across the pmos sources

* switch drives, gated by en
Xsu    up    upb   en    enb   supp  suppb supn  supnb vdd vss  cp12_drive
Xsd    dn    dnb   en    enb   sdnp  sdnpb sdnn  sdnnb vdd vss  cp12_drive
XMen   enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMep   enb   en    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------ dummy follower ----
* Two stages. The output device runs at the current density of the first
* stage's loads, so in balance both load drains sit at one voltage and the
* follower has no systematic offset.
XMft   ft    nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.25 uA
XMfa   fa    dum   ft    vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ works down to vc = 0.35 V
XMfb   fx    vc    ft    vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfla  fa    fa    vdd   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ low Vsg leaves room at vc = 0.8 V
XMflb  fx    fa    vdd   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfo   dum   fx    vdd   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA, density of the loads
XMfs   dum   nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sinks the 0.625 uA pulses with room
XCfc   fx    dum        cap_cmim w=18e-6 l=18e-6 m=1                                                $ 0.5 pF Miller, 10 mV steps overshoot under 10 %
XMfc   vss   dum   vss   vss  sg13_lv_nmos w=10u  l=10u  ng=1 m=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ about 0.9 pF, holds dum over a pulse

* --------------------------------------------------------------- CP1 -----
* up: 2.5 uA into vc
XMp1   pa1   pbias vdd   vdd  sg13_lv_pmos w=2u   l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1c  pc1   vcasp pa1   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1o  vc    suppb pc1   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small switch, little charge
XMp1d  dum   supp  pc1   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dn: 2.5 uA out of vc
XMn1   na1   nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn1c  nc1   ibias na1   vss  sg13_lv_nmos w=1u   l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1o  vc    sdnn  nc1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1d  dum   sdnnb nc1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --------------------------------------------------------------- CP2 -----
* dn: 1.875 uA into vx
XMp2   pa2   pbias vdd   vdd  sg13_lv_pmos w=2u   l=2u   ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2c  pc2   vcasp pa2   vdd  sg13_lv_pmos w=2u   l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2o  vx    sdnpb pc2   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2d  dum   sdnp  pc2   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* up: 1.875 uA out of vx
XMn2   na2   nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2c  nc2   ibias na2   vss  sg13_lv_nmos w=1u   l=0.5u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2o  vx    supn  nc2   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2d  dum   supnb nc2   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------- wire loads --
Cnbias nbias vss 10f  $ spans all sources
Cpbias pbias vdd 10f  $ spans all sources
Cvcasp vcasp vdd 8f
Cibias ibias vss 8f
Cpc1   pc1   vss 3f
Cpc2   pc2   vss 3f
Cnc1   nc1   vss 3f
Cnc2   nc2   vss 3f
Cdum   dum   vss 8f   $ reaches all four switch pairs
Cvc    vc    vss 5f   $ route to the filter
Cvx    vx    vss 5f   $ route to the filter
Cenb   enb   vss 2f
.ends cp12


* ----------------------------------------------------------------------------
* switch drive: s = in and en, sb = not s, for one pmos and one nmos pair
* ----------------------------------------------------------------------------
* Each switch pair must make before it breaks, or the steered node jumps at
* the crossing and releases charge into the output. The pmos pair is driven
* by edges that fall fast and rise slowly, so its gates cross low and both
* are on at the hand-over. The nmos pair gets the mirror image.

.subckt cp12_drive in inb en enb sp spb sn snb vdd vss

* pmos pair: spb = nand(in, en), sp = nor(inb, enb), fast fall
XMa1  spb  in   na   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMa2  na   en   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMa3  spb  in   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ weak, slow rise
XMa4  spb  en   vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMo1  sp   inb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMo2  sp   enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMo3  sp   inb  no   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weak, slow rise
XMo4  no   enb  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nmos pair: snb = nand(in, en), sn = nor(inb, enb), fast rise
XMb1  snb  in   nb   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ weak, slow fall
XMb2  nb   en   vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMb3  snb  in   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMb4  snb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMc1  sn   inb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, slow fall
XMc2  sn   enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc3  sn   inb  np   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMc4  np   enb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* wire loads
Csp   sp   vss  3f
Cspb  spb  vss  3f
Csn   sn   vss  3f
Csnb  snb  vss  3f
.ends cp12_drive
