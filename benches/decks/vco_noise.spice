* vco_noise: noise current into a held ring node at instants of the cycle
@INCLUDES@
* ngspice 45 refuses a noise analysis under KLU, so this deck selects
* Sparse 1.3 whatever the header or .spiceinit choose
.options sparse

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
Vvco  vdd_vco 0 @VDD@
Vaux  vdd_aux 0 @VDD@

* ----------------------------------------------------------------------------
* bias block, enabled at the operating point
* ----------------------------------------------------------------------------
Vben  ben_src 0 dc @VDD@
Xben  ben ben_src vdd_aux 0 sg13g2_buf_2
Xbias ben ibias_cp ibias_vco iref3 vdd_aux 0 bias
Vmib  ibias_vco ibias 0
Cib   ibias_vco 0 50f
* the other outputs into copies of their consumers' input devices, as in
* the tuning bench
XLcpc ibias_cp ibias_cp lcpn 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLcp  lcpn     lcpn     0    0 sg13_lv_nmos w=2u l=2u   ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLr3  iref3    iref3    0    0 sg13_lv_nmos w=2u l=4u   ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ccp   ibias_cp 0 50f
Cr3   iref3    0 50f

* ----------------------------------------------------------------------------
* control voltage, band and enable
* ----------------------------------------------------------------------------
* vc's source is the noise analyses' input, so that the bias path is referred to vc
Vvc   vc 0 dc @VC@ ac 1
Ven   en_src 0 dc @VDD@
Xen   en en_src vdd_aux 0 sg13g2_buf_2

Vb4 band4 0 dc @B4@
Vb3 band3 0 dc @B3@
Vb2 band2 0 dc @B2@
Vb1 band1 0 dc @B1@
Vb0 band0 0 dc @B0@

Xdut vc band4 band3 band2 band1 band0 en ibias ckp ckn vdd_vco 0 vco

* ----------------------------------------------------------------------------
* holding sources
* ----------------------------------------------------------------------------
* The ring nodes are held at one instant's voltages. The current of the
* measured node's source is turned into a voltage by a CCVS, which adds no
* noise. The starve gates are held by noiseless 1 kS transconductors, so
* that the bias path's noise stays out of the ring's own and is read apart
* once they are released.
Vhq0  xdut.q0 0 dc 0
Vhq1  xdut.q1 0 dc 0
Vhq2  xdut.q2 0 dc 0
Vhq3  xdut.q3 0 dc 0
Hout  iout 0 Vh@NODE@ 1
Vtbn  tbn 0 dc 0
Vtbp  tbp 0 dc 0
Ghbn  xdut.vbn 0 xdut.vbn tbn 1k
Ghbp  xdut.vbp 0 xdut.vbp tbp 1k

* ----------------------------------------------------------------------------
* loads, as in the tuning bench
* ----------------------------------------------------------------------------
XMpm_n ckp_m ckp 0       0       sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpm_p ckp_m ckp vdd_aux vdd_aux sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMpo_n ckp_o ckp 0       0       sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMpo_p ckp_o ckp vdd_aux vdd_aux sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Cpm    ckp_m 0   10f
Cpo    ckp_o 0   7f
Cckp   ckp   0   10f

XMnm_n ckn_m ckn 0       0       sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnm_p ckn_m ckn vdd_aux vdd_aux sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMno_n ckn_o ckn 0       0       sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMno_p ckn_o ckn vdd_aux vdd_aux sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Cnm    ckn_m 0   10f
Cno    ckn_o 0   7f
Cckn   ckn   0   10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp=@TEMP@
compose held0 values @Q0@
compose held1 values @Q1@
compose held2 values @Q2@
compose held3 values @Q3@
compose heldn values @VBN@
compose heldp values @VBP@

* ring's own noise and the node's capacitance at each instant
foreach j @INSTANTS@
  let v = held0[$j]
  alter vhq0 dc = $&v
  let v = held1[$j]
  alter vhq1 dc = $&v
  let v = held2[$j]
  alter vhq2 dc = $&v
  let v = held3[$j]
  alter vhq3 dc = $&v
  let v = heldn[$j]
  alter vtbn dc = $&v
  let v = heldp[$j]
  alter vtbp dc = $&v
  noise v(iout) vvc dec @PER_DECADE@ @F_LOW@ @F_HIGH@
  setplot noise1
  wrdata ring_noise_$j onoise_spectrum
  alter vvc ac = 0
  alter vh@NODE@ ac = 1
  ac lin 1 @F_CAP@ @F_CAP@
  wrdata ring_admittance_$j i(vh@NODE@)
  alter vh@NODE@ ac = 0
  alter vvc ac = 1
  destroy all
end

* bias path released, at the last instant; its gain from vc refers it to vc
alter @ghbn[gain] = 0
alter @ghbp[gain] = 0
noise v(xdut.vbn) vvc dec @PER_DECADE@ @F_LOW@ @F_BIAS@
setplot noise1
wrdata bias_noise_vbn onoise_spectrum inoise_spectrum
destroy all
noise v(xdut.vbp) vvc dec @PER_DECADE@ @F_LOW@ @F_BIAS@
setplot noise1
wrdata bias_noise_vbp onoise_spectrum inoise_spectrum
rusage all
quit
.endc
.end
