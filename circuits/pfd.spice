* ----------------------------------------------------------------------------
* pfd.spice: tri-state phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd ref fdiv up upb dn dnb vdd vss

* state flip-flops
Xffup    qup  qupn ref  vdd rstb vdd vss  sg13g2_dfrbp_1
Xffdn    qdn  qdnn fdiv vdd rstb vdd vss  sg13g2_dfrbp_1

* reset path
* The reset is held back by a delay gate, so at zero phase error both pumps
* are fully on before they are released (no dead zone). The overlap is
* about 0.5 ns, 0.36 to 0.71 ns over the corners.
Xreset   rst  qup  qdn  vdd vss           sg13g2_nand2_1
Xdelay   rstb rst  vdd  vss               sg13g2_dlygate4sd1_1

* output phases
Xupout   qup  up   upb  vdd vss           pfd_phases
Xdnout   qdn  dn   dnb  vdd vss           pfd_phases

* wire loads
Cqup     qup  vss  2f
Cqdn     qdn  vss  2f
Crst     rst  vss  1f
Crstb    rstb vss  3f   $ runs to both flip-flops
.ends pfd


* ----------------------------------------------------------------------------
* true and complement with aligned edges
* ----------------------------------------------------------------------------
* The complement passes through a transmission gate that is always on, whose
* delay matches the inverter of the true output. A weak cross-coupled pair
* pulls the two crossings together.

.subckt pfd_phases q out outb vdd vss

* input inverter
XMn1  qb   q    vss vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ drives both branches
XMp1  qb   q    vdd vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* true output
XMn2  out  qb   vss vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ pump switch gates, about 20 fF
XMp2  out  qb   vdd vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* complement through an always-on gate
XMn3  outb vdd  qb  vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ delay of the true inverter
XMp3  outb vss  qb  vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* crossing alignment
XMn4  outb out  vss vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, a sixth of the drivers
XMp4  outb out  vdd vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMn5  out  outb vss vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMp5  out  outb vdd vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
Cqb   qb   vss  2f
Cout  out  vss  4f   $ route to the pumps
Coutb outb vss  4f   $ route to the pumps
.ends pfd_phases
