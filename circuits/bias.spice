* ----------------------------------------------------------------------------
* bias.spice: PTAT and CTAT bias currents
* ----------------------------------------------------------------------------
.subckt bias en ibias_cp ibias_vco iref3 vdd vss

Xenb   enb en vdd vss sg13g2_inv_1
Cenb   enb vss 3f

* ----------------------------------------------------------------------------
* Beta multiplier, PTAT, 2.5 uA a branch
* ----------------------------------------------------------------------------
* Both NMOS of the pair are cascoded from stacked diodes so that M1 and M2
* see nearly the same drain voltage. The kit NMOS loses tens of percent of
* drain current per volt in weak inversion, which would otherwise move the
* branch current with the supply. Every PMOS of the block is built of the
* same 1u/2u unit (0.25 uA), so that mirror ratios are unit counts.
XM1C   nt  nt  n1  vss sg13_lv_nmos w=2u l=1u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; cascode diode
XM1    n1  n1  vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, K = 4
XM2C   pg  nt  n2  vss sg13_lv_nmos w=2u l=1u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; holds n2 near n1
XM2    n2  n1  rs  vss sg13_lv_nmos w=8u l=2u ng=1 m=4  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four units of M1
XR1    rs  vss vss rppd w=1u l=78u m=1 b=0                                                     ; 20 kohm sets 2.5 uA at typical
XM3    nt  pg  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM4    pg  pg  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
Cnt    nt  vss 3f
Cn1    n1  vss 3f
Cn2    n2  vss 2f
Crs    rs  vss 5f
* gate line runs to the Vgs reference and three output mirrors
Cpg    pg  vdd 30f

* ----------------------------------------------------------------------------
* Gate-source reference, CTAT, 2.5 uA
* ----------------------------------------------------------------------------
* MC1 runs at a copy of the PTAT current, and the follower MC2 holds its
* Vgs across R2. MC1 in weak inversion at W/L = 4 gives -2.2e-3 /K with
* little curvature, because the PTAT drain current cancels most of the bend
* of a self-biased Vgs. The loop has no zero-current state of its own (MC4
* always feeds y once the beta multiplier runs), so it starts with it.
* Cy holds the loop's crossover under the pole at x.
XMC4   y   pg  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; PTAT copy into MC1
XMC1   y   x   vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u ; Vgs 0.23 V at typical
XMC2   pc  y   x   vss sg13_lv_nmos w=2u l=1u ng=1 m=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; follower
XR2    x   vss vss rppd w=0.5u l=175u m=1 b=0                                                  ; 90 kohm, 2.5 uA at typical
XMC3   pc  pc  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XCy    y   vss cap_cmim w=20e-6 l=20e-6 m=1                                                    ; 0.6 pF
Cx     x   vss 5f
* gate line runs to four output mirrors
Cpc    pc  vdd 40f

* ----------------------------------------------------------------------------
* Start-up and enable
* ----------------------------------------------------------------------------
* While no current flows, st is high and MK pulls pg down into nt. MSN
* senses the M1 gate rather than nt, which the kick drives directly, so st
* stays high until the loop carries its own current. Sensing nt stopped the
* kick half way and start-up took 1.5 us. With en low, pg and pc are held
* at vdd, nt, y and st at vss, so nothing flows.
XMSP   st  enb vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak pull-up
XMSN   st  n1  vss vss sg13_lv_nmos w=2u    l=1u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of M1, sinks 1 uA once biased
XMSD   st  enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK    pg  st  nt  vss sg13_lv_nmos w=1u    l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick
XMPD   pg  en  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND   nt  enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC   pc  en  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNY   y   enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cst    st  vss 2f

* ----------------------------------------------------------------------------
* Outputs: PTAT and CTAT units summed into the consumers' NMOS diodes
* ----------------------------------------------------------------------------
* ibias_cp and iref3 take 0.4 and 0.375 of their current from the PTAT
* line, which cancels the CTAT slope. Their units are drawn 6 and 4 % long,
* so that the rppd corners (-10 and +10 %) leave both inside 15 % of 2.5
* and 1.0 uA at tt with either end of the passives. ibias_vco takes 6 of 43 units from it
* and falls by about 1.4e-3 /K, which holds the ring's frequency at the
* filter's mid force level against the V2I's falling Vgs. iref3 uses half
* units, two 1u/2u in series, for the finer ratio.
XMOCPP ibias_cp  pg vdd vdd sg13_lv_pmos w=1u l=2.12u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.42 uA, 4 PTAT
XMOCPC ibias_cp  pc vdd vdd sg13_lv_pmos w=1u l=2.12u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; and 6 CTAT units
XMOVP  ibias_vco pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=6  as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 11 uA at 27 C, 6 PTAT
XMOVC  ibias_vco pc vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=37 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; and 37 CTAT units
XMOR3P r3p       pg vdd vdd sg13_lv_pmos w=1u l=2.08u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.98 uA, 3 PTAT
XMOR3Q iref3     pg r3p vdd sg13_lv_pmos w=1u l=2.08u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half units
XMOR3C r3c       pc vdd vdd sg13_lv_pmos w=1u l=2.08u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; and 5 CTAT
XMOR3D iref3     pc r3c vdd sg13_lv_pmos w=1u l=2.08u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half units
Cr3p   r3p vss 1f
Cr3c   r3c vss 1f
.ends bias
