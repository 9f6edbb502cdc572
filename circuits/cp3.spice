* ----------------------------------------------------------------------------
* cp3.spice: 6-bit up/down current DAC with switched-capacitor reference
* ----------------------------------------------------------------------------
.subckt cp3 cp3_up en code5 code4 code3 code2 code1 code0 vx iref3 ref vdd vss

* ----------------------------------------------------------------------------
* Reference: C x vdd x fref, then down to a 2.2 nA unit in two mirrors
* ----------------------------------------------------------------------------
* The reference current is a MIM charge at a fixed fraction of vdd each
* reference cycle, so the step tracks C1 + C2 and vhi - vlo as the gain
* calibration assumes. It enters the first mirror where the bias block's
* 1 uA used to, and is cut 25:1 to 40 nA and split over 18 unit diodes.
* In weak inversion the kit NMOS loses about 35 %/V of drain current even at
* L = 10u, so every NMOS mirror is cascoded. A diode holds its own drain only
* at its gate voltage, and a 1u/10u unit has 50 mV of it at 125 C, so the
* NMOS units are 0.15u/100u (0.2 V at the locked corners, 0.09 V at ff,
* 125 C and 1.14 V). The PMOS mirrors need no cascode, but their units are
* 0.5u/20u, which keeps the diode pbias 0.19 V from vdd at ff and 125 C,
* where 1u/10u left 0.13 V and the up side read 5 % high.
* At ff and 125 C no cascode diode of sane size saturates at 2 nA (48 mV
* across 0.15u/28u), so MNCT has 24 units for the 18 of the mirror. Out of
* saturation there, it then holds the units' drains at the diode's own
* drain; elsewhere it holds them about 10 mV below it, where the units are
* saturated. With 18 equal units the down side read 14 % high at ff,
* 125 C and 1.14 V.
* en acts on the output steering only. The reference and the mirrors never
* switch, so the nanoamp gate lines are settled when the DAC is enabled.
xref   ref   iref3 nin   vdd   vss cp3_ref
XMNRT  nin   nin   nref  vss sg13_lv_nmos w=0.5u  l=8u   ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode diode, same density as MNAC
XMNR   nref  nref  vss   vss sg13_lv_nmos w=0.5u  l=20u  ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 40 nA a unit at 0.2 V or more
XMNAC  pbias nin   na    vss sg13_lv_nmos w=0.5u  l=8u   ng=1 m=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds na near nref
XMNA   na    nref  vss   vss sg13_lv_nmos w=0.5u  l=20u  ng=1 m=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/25 of the reference
XMPB   pbias pbias vdd   vdd sg13_lv_pmos w=0.5u  l=20u  ng=1 m=18 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 18 P units set 2.22 nA
XMPC   ncas  pbias vdd   vdd sg13_lv_pmos w=0.5u  l=20u  ng=1 m=18 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 40 nA for the N side
XMNCT  ncas  ncas  nbias vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=24 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; cascode diode, 3/4 of MNK's density
XMNC   nbias nbias vss   vss sg13_lv_nmos w=0.15u l=100u ng=1 m=18 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; 18 N units set 2.22 nA
Cnin   nin   vss 5f
Cnref  nref  vss 2f
Cna    na    vss 2f

* gate lines run the length of each array
Cpbias pbias vdd 20f
Cnbias nbias vss 20f
Cncas  ncas  vss 20f

* ----------------------------------------------------------------------------
* Control decode
* ----------------------------------------------------------------------------
Xupb   upb en cp3_up vdd vss sg13g2_nand2_1
Xup    up upb vdd vss sg13g2_inv_1
Xdir   cp3_dn cp3_up vdd vss sg13g2_inv_1
Xdnb   dnb en cp3_dn vdd vss sg13g2_nand2_1
Xdn    dn dnb vdd vss sg13g2_inv_1
Xcb5   codeb5 code5 vdd vss sg13g2_inv_1
Xcb4   codeb4 code4 vdd vss sg13g2_inv_1
Xcb3   codeb3 code3 vdd vss sg13g2_inv_1
Xcb2   codeb2 code2 vdd vss sg13g2_inv_1
Xcb1   codeb1 code1 vdd vss sg13g2_inv_1
Xcb0   codeb0 code0 vdd vss sg13g2_inv_1
Cupb   upb    vss 2f
Cup    up     vss 2f
Cdir   cp3_dn vss 2f
Cdnb   dnb    vss 2f
Cdn    dn     vss 2f
Ccb5   codeb5 vss 3f
Ccb4   codeb4 vss 3f
Ccb3   codeb3 vss 3f
Ccb2   codeb2 vss 3f
Ccb1   codeb1 vss 3f
Ccb0   codeb0 vss 3f

* ----------------------------------------------------------------------------
* Up side: PMOS units, bit k is 2^k units
* ----------------------------------------------------------------------------
* Unselected bits and the idle direction are dumped through PMOS followers
* to vss. A dumped node sits one Vgs above vss, near the vx window, so a
* steering change moves little charge, every unit stays in saturation and
* every off switch is reverse biased.
XMPU5  p5 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long units for matching
XMPU4  p4 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU3  p3 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=8  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU2  p2 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=4  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU1  p1 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=2  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPU0  p0 pbias vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 m=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMPS5  psum codeb5 p5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, low charge injection
XMPS4  psum codeb4 p4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS3  psum codeb3 p3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS2  psum codeb2 p2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS1  psum codeb1 p1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPS0  psum codeb0 p0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD5  vss  code5  p5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD4  vss  code4  p4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD3  vss  code3  p3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD2  vss  code2  p2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD1  vss  code1  p1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD0  vss  code0  p0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMPO   vx   upb    psum vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off with 0.4 V or more of reverse gate drive
XMPZ   vss  up     psum vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cp5    p5   vss 2f
Cp4    p4   vss 2f
Cp3    p3   vss 2f
Cp2    p2   vss 2f
Cp1    p1   vss 2f
Cp0    p0   vss 2f
Cpsum  psum vss 8f

* ----------------------------------------------------------------------------
* Down side: NMOS units, bit k is 2^k units
* ----------------------------------------------------------------------------
* Unselected bits are dumped to vdd through long PMOS switches, whose leakage
* at zero gate drive stays under 50 pA at 125 C. NMOS followers here put
* every code step of a DC sweep into gmin stepping. The idle direction still
* uses an NMOS follower, so nsum idles near vx.
XMNU5  u5 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=32 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; narrow and long for 0.2 V of gate drive
XMNU4  u4 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=16 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNU3  u3 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=8  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNU2  u2 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=4  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNU1  u1 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=2  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNU0  u0 nbias vss vss sg13_lv_nmos w=0.15u l=100u ng=1 m=1  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNK5  n5 ncas  u5 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=32 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; cascode, one per unit
XMNK4  n4 ncas  u4 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=16 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNK3  n3 ncas  u3 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=8  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNK2  n2 ncas  u2 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=4  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNK1  n1 ncas  u1 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=2  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMNK0  n0 ncas  u0 vss sg13_lv_nmos w=0.15u l=28u  ng=1 m=1  as=0.05p ad=0.05p ps=0.98u pd=0.98u

XMNS5  nsum code5  n5 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS4  nsum code4  n4 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS3  nsum code3  n3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS2  nsum code2  n2 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS1  nsum code1  n1 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNS0  nsum code0  n0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND5  n5   code5  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for low off leakage
XMND4  n4   code4  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND3  n3   code3  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND2  n2   code2  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND1  n1   code1  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND0  n0   code0  vdd vdd sg13_lv_pmos w=0.5u l=2u   ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMNO   vx   dn     nsum vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off with 0.4 V or more of reverse gate drive
XMNZ   vdd  dnb    nsum vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cn5    n5   vss 2f
Cn4    n4   vss 2f
Cn3    n3   vss 2f
Cn2    n2   vss 2f
Cn1    n1   vss 2f
Cn0    n0   vss 2f
Cnsum  nsum vss 8f
Cu5    u5   vss 1f
Cu4    u4   vss 1f
Cu3    u3   vss 1f
Cu2    u2   vss 1f
Cu1    u1   vss 1f
Cu0    u0   vss 1f
.ends cp3


* ----------------------------------------------------------------------------
* cp3_ref: switched-capacitor current reference, about 1 uA out
* ----------------------------------------------------------------------------
* Each reference cycle Cs is emptied to vss (p1) and then joined to the
* node s (p2), whose mean an integrating loop holds at 7/12 of vdd. The
* charge Cs x 7/12 vdd that leaves s each cycle must be returned by MM, so
* its mean current is Cs x 7/12 x vdd x fref, and MO gives half of it.
* Cs keeps its bottom plate on vss, so only the top plate's stray joins it.
* Chold holds the ripple of s to 4 % of its level, where the sampled and the
* mean level of s differ by under 0.1 %. The loop crosses at 0.7 to 2 MHz,
* well below the 25 MHz sampling. Its margin is least at ff, 125 C and
* 1.14 V with bcs passives, where weak gm at heat and a low Rz put the
* crossing near the zero: 53 degrees there with Cc at 6 pF, where 4 pF
* gave 43. From no current it settles to 0.2 % in 6.1 us at most, inside
* the bias wait.
* The divider feeds a gate only and carries no switched charge, so nothing
* of the reference reaches the bias block's force levels.

.subckt cp3_ref ref iref3 iout vdd vss

* clock phases, non-overlapping by two gate delays
Xrefb  refb  ref  vdd vss       sg13g2_inv_1
Xp1    p1    refb p2d vdd vss   sg13g2_nor2_1
Xp2    p2    ref  p1d vdd vss   sg13g2_nor2_1
Xp1a   p1x   p1   vdd vss       sg13g2_inv_1
Xp1b   p1d   p1x  vdd vss       sg13g2_inv_1
Xp2a   p2x   p2   vdd vss       sg13g2_inv_1
Xp2b   p2d   p2x  vdd vss       sg13g2_inv_1

* sampling capacitor and its switches
XCs    a     vss       cap_cmim w=8.37e-6 l=8.37e-6 m=1                                                 ; 106 fF, 109 fF with its stray
XMsr   a     p1    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; empties Cs in 2 ns
XMst   s     p2    a    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small, little charge injected
XMstp  s     p2x   a    vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; the nmos alone left Cs 47 mV short at ss, 125 C
XChold s     vss       cap_cmim w=44e-6 l=44e-6 m=1                                                     ; 2.9 pF

* 7/12 of vdd from its own rhigh string, 0.5 uA
XRv1   vdd   v1    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv2   v1    v2    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv3   v2    v3    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv4   v3    v4    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv5   v4    vcm   vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv6   vcm   v6    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv7   v6    v7    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv8   v7    v8    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv9   v8    v9    vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv10  v9    v10   vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv11  v10   v11   vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRv12  v11   vss   vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCvcm  vcm   vss       cap_cmim w=18e-6 l=18e-6 m=1                                                     ; 0.5 pF against the pair's kickback

* error amplifier: NMOS pair with a PMOS mirror load, o rises with s
XMa1   ld    s     cs   vss sg13_lv_nmos w=4u   l=1u   ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; weak inversion, 0.5 uA a side
XMa2   o     vcm   cs   vss sg13_lv_nmos w=4u   l=1u   ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa3   ld    ld    vdd  vdd sg13_lv_pmos w=2u   l=4u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; density of MM, so o balances at MM's gate
XMa4   o     ld    vdd  vdd sg13_lv_pmos w=2u   l=4u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* loop filter: integrator with a zero, and a pole against the ripple of s
XCc    oc    vss       cap_cmim w=63.2e-6 l=63.2e-6 m=1                                                 ; 6 pF, 53 deg at hot ff where 4 pF gave 43
XRz    o     oc    vss rhigh w=0.5e-6 l=22.6e-6 m=1 b=0                                                 ; 67 kohm, zero near the 0.7 to 2 MHz crossing for damping
XCf    o     vss       cap_cmim w=14e-6 l=14e-6 m=1                                                     ; 0.3 pF, pole at 8 MHz

* tail, 1 uA from iref3
XMb1   iref3 iref3 vss  vss sg13_lv_nmos w=2u   l=4u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt    cs    iref3 vss  vss sg13_lv_nmos w=2u   l=4u   ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* MM returns 2 uA to s, MO gives half of it to the DAC
XMm    s     o     vdd  vdd sg13_lv_pmos w=2u   l=4u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 0.5 uA units
XMo    iout  o     vdd  vdd sg13_lv_pmos w=2u   l=4u   ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
Cwa    a     vss  2f
Cws    s     vss  3f
Cwo    o     vdd  5f
Cwld   ld    vdd  2f
Cwcs   cs    vss  2f
Cwp1   p1    vss  2f
Cwp2   p2    vss  2f
.ends cp3_ref
