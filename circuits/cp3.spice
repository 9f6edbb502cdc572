* ----------------------------------------------------------------------------
* cp3.spice: 6-bit up/down current DAC for the filter
* ----------------------------------------------------------------------------
.subckt cp3 cp3_up en code5 code4 code3 code2 code1 code0 vx iref3 vdd vss

* ----------------------------------------------------------------------------
* Reference: 1 uA down to a 2.22 nA unit in two mirrors
* ----------------------------------------------------------------------------
* A direct 1 uA to 2.2 nA mirror would need 450 diode units, so iref3 is
* first cut 25:1 to 40 nA and then split over 18 unit diodes.
* In weak inversion the kit NMOS loses about 35 %/V of drain current even at
* L = 10u, so every NMOS mirror is cascoded. A diode holds its own drain only
* at its gate voltage, and a 1u/10u unit has 50 mV of it at 125 C, so the
* NMOS units are 0.15u/100u (0.2 V at every corner). The PMOS mirrors need
* no cascode.
* en acts on the output steering only. The mirrors never switch, so the
* nanoamp gate lines are settled when the DAC is enabled.
XMNRT  iref3 iref3 nref  vss sg13_lv_nmos w=2u    l=4u   ng=1 m=25 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode diode, same density as MNAC
XMNR   nref  nref  vss   vss sg13_lv_nmos w=0.5u  l=20u  ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 40 nA a unit at 0.2 V or more
XMNAC  pbias iref3 na    vss sg13_lv_nmos w=2u    l=4u   ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds na near nref
XMNA   na    nref  vss   vss sg13_lv_nmos w=0.5u  l=20u  ng=1 m=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/25 of iref3
XMPB   pbias pbias vdd   vdd sg13_lv_pmos w=1u    l=10u  ng=1 m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 18 P units set 2.22 nA
XMPC   ncas  pbias vdd   vdd sg13_lv_pmos w=1u    l=10u  ng=1 m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 40 nA for the N side
XMNCT  ncas  ncas  nbias vss sg13_lv_nmos w=1u    l=4u   ng=1 m=18 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode diode, same density as MNK
XMNC   nbias nbias vss   vss sg13_lv_nmos w=0.15u l=100u ng=1 m=18 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; 18 N units set 2.22 nA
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
XMPU5  p5 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long units for matching
XMPU4  p4 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU3  p3 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU2  p2 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU1  p1 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU0  p0 pbias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
XMNK5  n5 ncas  u5 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, one per unit
XMNK4  n4 ncas  u4 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK3  n3 ncas  u3 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK2  n2 ncas  u2 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK1  n1 ncas  u1 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNK0  n0 ncas  u0 vss sg13_lv_nmos w=1u    l=4u   ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
