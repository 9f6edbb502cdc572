* vco_tuning: every band at five control voltages
@INCLUDES@
.option method=trap

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vvco  vdd_vco 0 @VDD@
Vaux  vdd_aux 0 @VDD@
* bias block stand-in
Ibias vdd_aux ibias dc 10u

* ----------------------------------------------------------------------------
* control voltage
* ----------------------------------------------------------------------------
* vc holds 0.4 V through the start-up, then steps by 0.1 V every tseg up to 0.8 V
Vstart tstart 0 dc @START@
Vseg   tseg   0 dc 10n
Bvc    vc     0 v = 0.4 + 0.1 * min(4, max(0, floor((time - v(tstart)) / v(tseg))))

* ----------------------------------------------------------------------------
* enable through a kit buffer
* ----------------------------------------------------------------------------
Ven en_src 0 pulse(0 @VDD@ 0.1n 80p 80p 1 2)
Xen en en_src vdd_aux 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* band code, set per band by the control loop
* ----------------------------------------------------------------------------
Vb4 band4 0 dc 0
Vb3 band3 0 dc 0
Vb2 band2 0 dc 0
Vb1 band1 0 dc 0
Vb0 band0 0 dc 0

Xdut vc band4 band3 band2 band1 band0 en ibias ckp ckn vdd_vco 0 vco

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* The input inverters of the divider (XMc1 in mmd.spice) and of the output
* buffer (XM1 in outbuf.spice), each with its next gate as a capacitor, and
* 10 fF of route. The whole divider here made the run six times longer and
* moved the frequency by 0.3 % at most (bands 0 and 1, tt). ckn gets the same.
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
save v(ckp) v(vc) vvco#branch

* segment length follows the previous band's period, which only grows with the code
let period = @PERIOD0@
let code = 0
while code < 32
  let level = @VDD@ * (code % 2)
  alter vb0 dc = $&level
  let level = @VDD@ * (floor(code / 2) % 2)
  alter vb1 dc = $&level
  let level = @VDD@ * (floor(code / 4) % 2)
  alter vb2 dc = $&level
  let level = @VDD@ * (floor(code / 8) % 2)
  alter vb3 dc = $&level
  let level = @VDD@ * (floor(code / 16) % 2)
  alter vb4 dc = $&level

  let seg = @SETTLE@ + @CYCLES@ * period
  alter vseg dc = $&seg
  let tstop = @START@ + 5 * seg
  let tmax = period / @STEPS@
  tran $&tmax $&tstop 0 $&tmax
  wrdata vco_band_$&code v(ckp) vvco#branch v(vc)

  let tfrom = @START@ + @SETTLE@
  meas tran edge1 when v(ckp)=@HALF@ rise=1 from=$&tfrom
  meas tran edge3 when v(ckp)=@HALF@ rise=3 from=$&tfrom
  let period = @GROWTH@ * (edge3 - edge1) / 2
  destroy all
  let code = code + 1
end
quit
.endc
.end
