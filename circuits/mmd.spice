* ----------------------------------------------------------------------------
* mmd.spice: multi-modulus divider 8 to 31, TSPC 2/3 chain
* ----------------------------------------------------------------------------
* Each 2/3 cell holds a state flip-flop o, toggled on the rising edge of its
* clock and held one extra cycle when m and p are both high, and an
* end-of-cycle flip-flop m, set on the falling edge after o falls while modin
* is high. Taking m on the other clock edge keeps both flip-flops free of
* same-edge races on their dynamic nodes.
*
* The longest path runs from a rising edge of ck through o0, cell 1's m
* flip-flop and m1 into cell 0's m flip-flop, and it must settle while ck is
* high. Cell 0's m flip-flop is therefore clocked two gates after its state
* flip-flop, which moves 60 to 120 ps to that path from the short one (m0 into
* the state flip-flop). At the slow corner ratios 9, 16 and 31 still divide at
* 1.0 GHz.
*
* p is registered on the rising edge of m2, at least two input cycles away
* from every use of it, so the logic may change p at any time within a few ns
* after fdiv rises. A value written after fdiv edge k sets the interval from
* edge k+1 to edge k+2.
*
* With p4 low the last cell is parked with m3 high and o3 low. Cell 2 then
* ends every cycle of its own, and when p4 rises the parked cell starts
* exactly where a four-cell cycle ends. A plain OR on modin instead leaves
* the last cell at a random phase and the first 16 to 31 cycle comes out short.

* ----------------------------------------------------------------------------
* 2/3 cell
* ----------------------------------------------------------------------------
.subckt mmd_cell ck ckm pb modin o m vdd vss

* state, rising edge, d = not(o or m.p)
XMo1a  ao      ob     vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMo1b  bo      mb     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u  $ three in series on the half-cycle hold path
XMo1c  ao      pb     bo     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1d  xo      ck     ao     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1e  xo      ob     co     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo1f  co      mb     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo1g  co      pb     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo2a  yo      ck     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo2b  yo      xo     do     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u  $ fast discharge ahead of the output stage
XMo2c  do      ck     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo3a  ob      yo     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u  $ ob rise opens the path to the next cell
XMo3b  ob      ck     eo     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ weaker than stage 2, limits the dip in a hold cycle
XMo3c  eo      yo     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u

* end of cycle, falling edge, d = modin.not(o).not(m)
XMm1a  xm      modin  vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMm1b  xm      ob     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMm1c  xm      mb     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMm1d  xm      ckm    am     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u  $ four in series, end of the modin path
XMm1e  am      modin  bm     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm1f  bm      ob     cm     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm1g  cm      mb     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm2a  ym      ckm    vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMm2b  dm      ckm    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u  $ two in series
XMm2c  ym      xm     dm     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u
XMm3a  em      ym     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm3b  mb      ckm    em     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm3c  mb      ym     vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ m rise is on the modin path

* outputs
XMon   o       ob     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u  $ next cell clock, about 10 fF
XMop   o       ob     vdd    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XMmn   m       mb     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMmp   m       mb     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u  $ m rise is on the modin path

* wire loads, local nets
Cw_xo    xo     vss  0.5f
Cw_yo    yo     vss  0.5f
Cw_ob    ob     vss  1f
Cw_xm    xm     vss  0.5f
Cw_ym    ym     vss  0.5f
Cw_mb    mb     vss  1f
.ends mmd_cell

* ----------------------------------------------------------------------------
* last cell, parked while p4 is low
* ----------------------------------------------------------------------------
.subckt mmd_cell_end ck pb p4 p4b m vdd vss

* state, rising edge, d = not(o or m.p).p4
XMo1a  ao      ob     vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMo1b  bo      mb     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1c  ao      pb     bo     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1h  ao      p4     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1d  xo      ck     ao     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo1e  xo      ob     co     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo1f  co      mb     fo     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo1g  co      pb     fo     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo1i  fo      p4     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo2a  yo      ck     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMo2b  yo      xo     do     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo2c  do      ck     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMo3a  ob      yo     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u
XMo3b  ob      ck     eo     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMo3c  eo      yo     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u

* end of cycle, falling edge, d = not(o).not(m) + not(p4)
XMm1a  gm      ob     vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMm1b  gm      mb     vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMm1c  xm      p4b    gm     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMm1d  xm      ck     am     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm1f  am      ob     cm     vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm1g  cm      mb     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm1h  am      p4b    vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm2a  ym      ck     vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMm2b  dm      ck     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u
XMm2c  ym      xm     dm     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u
XMm3a  em      ym     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm3b  mb      ck     em     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMm3c  mb      ym     vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

* output
XMmn   m       mb     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMmp   m       mb     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u

* wire loads, local nets
Cw_xo    xo     vss  0.5f
Cw_yo    yo     vss  0.5f
Cw_ob    ob     vss  1f
Cw_xm    xm     vss  0.5f
Cw_ym    ym     vss  0.5f
Cw_mb    mb     vss  1f
.ends mmd_cell_end

* ----------------------------------------------------------------------------
* p register bit, static master-slave, rising edge of c
* ----------------------------------------------------------------------------
.subckt mmd_preg d c cb q qb vdd vss

* master, open while c is low
XMt1n  a       cb     d      vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMt1p  a       c      d      vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMa1n  ab      a      vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMa1p  ab      a      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMa2n  a       ab     vss    vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1 m=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ keeper, overridden by the gate
XMa2p  a       ab     vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u  ng=1 m=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* slave, open while c is high
XMt2n  s       c      ab     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMt2p  s       cb     ab     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMs1n  q       s      vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMs1p  q       s      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMs2n  s       q      vss    vss  sg13_lv_nmos w=0.15u l=0.5u  ng=1 m=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ keeper
XMs2p  s       q      vdd    vdd  sg13_lv_pmos w=0.15u l=0.5u  ng=1 m=1 as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* complement, driven rather than taken from the kept node
XMq1n  qb      q      vss    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1 m=1 as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u
XMq1p  qb      q      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

Cw_a     a      vss  0.5f
Cw_s     s      vss  0.5f
.ends mmd_preg

* ----------------------------------------------------------------------------
* divider
* ----------------------------------------------------------------------------
.subckt mmd ck p4 p3 p2 p1 p0 fdiv vdd vss

* clock input
XMc1n  ckb     ck     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u  $ small load on the oscillator buffer
XMc1p  ckb     ck     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u
XMc2n  cki     ckb    vss    vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ drives cell 0 and the retiming flip-flop, about 20 fF
XMc2p  cki     ckb    vdd    vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=1 m=1 as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u

* end-of-cycle clock of cell 0, late by two gates
XMd1n  ckmb    cki    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMd1p  ckmb    cki    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
XMd2n  ckm     ckmb   vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMd2p  ckm     ckmb   vdd    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u

* 2/3 chain
Xc0    cki   ckm   pb0   m1    o0    m0    vdd vss  mmd_cell
Xc1    o0    o0    pb1   m2    o1    m1    vdd vss  mmd_cell
Xc2    o1    o1    pb2   m3    o2    m2    vdd vss  mmd_cell
Xc3    o2    pb3   p4r   p4b   m3    vdd vss  mmd_cell_end

* p register, loaded on the rising edge of m2
XMk1n  pclkb   m2     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XMk1p  pclkb   m2     vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMk2n  pclk    pclkb  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
XMk2p  pclk    pclkb  vdd    vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
Xr0    p0    pclk  pclkb p0r   pb0   vdd vss  mmd_preg
Xr1    p1    pclk  pclkb p1r   pb1   vdd vss  mmd_preg
Xr2    p2    pclk  pclkb p2r   pb2   vdd vss  mmd_preg
Xr3    p3    pclk  pclkb p3r   pb3   vdd vss  mmd_preg
Xr4    p4    pclk  pclkb p4r   p4b   vdd vss  mmd_preg

* retiming flip-flop, rising edge of cki, d = m1
XMr1a  ar      m1     vdd    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMr1b  xr      cki    ar     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
XMr1c  xr      m1     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMr2a  yr      cki    vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
XMr2b  yr      xr     dr     vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMr2c  dr      cki    vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMr3a  qrb     yr     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 as=0.51p   ad=0.51p   ps=3.68u  pd=3.68u  $ drives the output inverter
XMr3b  qrb     cki    er     vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMr3c  er      yr     vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

* output, full swing into the detector and the logic
XMfn   fdiv    qrb    vss    vss  sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XMfp   fdiv    qrb    vdd    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u

* wire loads
Cw_ckb   ckb    vss  1f
Cw_cki   cki    vss  5f    $ spans cell 0 and the retiming flip-flop
Cw_ckmb  ckmb   vss  1f
Cw_ckm   ckm    vss  2f
Cw_o0    o0     vss  2f
Cw_o1    o1     vss  2f
Cw_o2    o2     vss  2f
Cw_m1    m1     vss  3f
Cw_m2    m2     vss  2f
Cw_m3    m3     vss  2f
Cw_pclk  pclk   vss  4f    $ runs along the register
Cw_pclkb pclkb  vss  4f
Cw_pb0   pb0    vss  3f    $ register to cells
Cw_pb1   pb1    vss  3f
Cw_pb2   pb2    vss  3f
Cw_pb3   pb3    vss  3f
Cw_p4r   p4r    vss  3f
Cw_p4b   p4b    vss  3f
Cw_xr    xr     vss  0.5f
Cw_yr    yr     vss  0.5f
Cw_qrb   qrb    vss  1f
.ends mmd
