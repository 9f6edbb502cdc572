* vco_isf: charge kicks into one ring node of the oscillator at one band and vc
@INCLUDES@
.option method=trap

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
Vvc   vc 0 dc @VC@
Ven   en_src 0 dc @VDD@
Xen   en en_src vdd_aux 0 sg13g2_buf_2
.ic v(xdut.q0)=0 v(xdut.q1)=@VDD@ v(xdut.q2)=@VDD@ v(xdut.q3)=0

Vb4 band4 0 dc @B4@
Vb3 band3 0 dc @B3@
Vb2 band2 0 dc @B2@
Vb1 band1 0 dc @B1@
Vb0 band0 0 dc @B0@

Xdut vc band4 band3 band2 band1 band0 en ibias ckp ckn vdd_vco 0 vco

* ----------------------------------------------------------------------------
* kicks
* ----------------------------------------------------------------------------
* Triangular current pulses into the ring node; each pulse's charge is its
* peak times its half width.
Ikick 0 xdut.@NODE@ pwl(@KICKS@)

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
save v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.vbn) v(xdut.vbp)
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata isf v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.vbn) v(xdut.vbp)
rusage all
quit
.endc
.end
