* ----------------------------------------------------------------------------
* bias.spice: beta-multiplier currents and force levels
* ----------------------------------------------------------------------------
.subckt bias en ibias_cp ibias_vco iref3 vlo vmid vhi vdd vss

Xenb   enb en vdd vss sg13g2_inv_1
Cenb   enb vss 3f

* ----------------------------------------------------------------------------
* Beta multiplier, 2.5 uA a branch
* ----------------------------------------------------------------------------
* Both NMOS of the pair are cascoded from stacked diodes so that M1 and M2
* see nearly the same drain voltage. The kit NMOS loses tens of percent of
* drain current per volt in weak inversion, which would otherwise move the
* branch current with the supply.
XM1C   nt  nt  n1  vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cascode diode
XM1    n1  n1  vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, K = 4
XM2C   pg  nt  n2  vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds n2 near n1
XM2    n2  n1  rs  vss sg13_lv_nmos w=8u l=2u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four units of M1
XR1    rs  vss vss rppd w=1u l=78u m=1 b=0                                                    ; 20 kohm sets 2.5 uA at typical
XM3    nt  pg  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5 uA units
XM4    pg  pg  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cnt    nt  vss 3f
Cn1    n1  vss 3f
Cn2    n2  vss 2f
Crs    rs  vss 5f
* gate line runs to three output mirrors
Cpg    pg  vdd 30f

* ----------------------------------------------------------------------------
* Start-up and enable
* ----------------------------------------------------------------------------
* While no current flows, st is high and MK pulls pg down into nt. MSN
* senses the M1 gate rather than nt, which the kick drives directly, so st
* stays high until the loop carries its own current. Sensing nt stopped the
* kick half way and start-up took 1.5 us. With en low, pg is held at vdd,
* nt and st at vss, so nothing flows.
XMSP   st  enb vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak pull-up
XMSN   st  n1  vss vss sg13_lv_nmos w=2u    l=1u  ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of M1, sinks 1 uA once biased
XMSD   st  enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK    pg  st  nt  vss sg13_lv_nmos w=1u    l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; kick
XMPD   pg  en  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND   nt  enb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cst    st  vss 2f

* ----------------------------------------------------------------------------
* Outputs: PMOS mirrors into the consumers' NMOS diodes
* ----------------------------------------------------------------------------
XMOCP  ibias_cp  pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=5  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA
XMOVCO ibias_vco pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
XMOR3  iref3     pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.0 uA

* ----------------------------------------------------------------------------
* Force levels: 12 equal rppd units across the supply
* ----------------------------------------------------------------------------
* 5/12, 6/12 and 7/12 of vdd. Each unit is 16.4 kohm, so the string draws
* 6 uA and each tap has about 49 kohm of source resistance. The switches
* are wide so their 0.2 to 0.3 kohm moves no level by more than 0.3 %.
XMFP   ftop enb vdd  vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRF1   ftop f1   vss rppd w=0.5u l=32u m=1 b=0
XRF2   f1   f2   vss rppd w=0.5u l=32u m=1 b=0
XRF3   f2   f3   vss rppd w=0.5u l=32u m=1 b=0
XRF4   f3   f4   vss rppd w=0.5u l=32u m=1 b=0
XRF5   f4   vhi  vss rppd w=0.5u l=32u m=1 b=0
XRF6   vhi  vmid vss rppd w=0.5u l=32u m=1 b=0
XRF7   vmid vlo  vss rppd w=0.5u l=32u m=1 b=0
XRF8   vlo  f8   vss rppd w=0.5u l=32u m=1 b=0
XRF9   f8   f9   vss rppd w=0.5u l=32u m=1 b=0
XRF10  f9   f10  vss rppd w=0.5u l=32u m=1 b=0
XRF11  f10  f11  vss rppd w=0.5u l=32u m=1 b=0
XRF12  f11  fbot vss rppd w=0.5u l=32u m=1 b=0
XMFN   fbot en   vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cftop  ftop vss 3f
Cfbot  fbot vss 3f
.ends bias
