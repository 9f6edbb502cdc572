* vco_tuning: bands at stepped control voltages, fed by the bias block
@INCLUDES@
.option method=trap

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The oscillator has a supply of its own, so its power is read apart from
* the bias block's.
Vvco  vdd_vco 0 @VDD@
Vaux  vdd_aux 0 @VDD@

* ----------------------------------------------------------------------------
* bias block, enabled at the operating point
* ----------------------------------------------------------------------------
Vben  ben_src 0 dc @VDD@
Xben  ben ben_src vdd_aux 0 sg13g2_buf_2
Xbias ben ibias_cp ibias_vco iref3 vdd_aux 0 bias
* 0 V meter on the oscillator's bias current
Vmib  ibias_vco ibias 0
Cib   ibias_vco 0 50f
* the other outputs into copies of their consumers' input devices (XMnrc
* over XMnr of cp12, XMb1 of cp3's reference), each with 50 fF of route
XLcpc ibias_cp ibias_cp lcpn 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLcp  lcpn     lcpn     0    0 sg13_lv_nmos w=2u l=2u   ng=1 m=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLr3  iref3    iref3    0    0 sg13_lv_nmos w=2u l=4u   ng=1 m=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ccp   ibias_cp 0 50f
Cr3   iref3    0 50f

* ----------------------------------------------------------------------------
* control voltage
* ----------------------------------------------------------------------------
* vc holds @VC_LOW@ V through the start-up, then steps by @VC_STEP@ V every
* tseg, @VC_STEPS@ times
Vstart tstart 0 dc @START@
Vseg   tseg   0 dc 10n
Bvc    vc     0 v = @VC_LOW@ + @VC_STEP@ * min(@VC_STEPS@, max(0, floor((time - v(tstart)) / v(tseg))))

* ----------------------------------------------------------------------------
* enable through a kit buffer
* ----------------------------------------------------------------------------
* As in the chip, the bias block and the oscillator are enabled together and
* the bias wait is over, so every run starts with en high and the ring held
* in its off state by .ic. Enabling the ring alone at the run's start stepped
* ibias from 0 to 0.6 V and left the first level 8 % slow.
Ven en_src 0 dc @VDD@
Xen en en_src vdd_aux 0 sg13g2_buf_2
.ic v(xdut.q0)=0 v(xdut.q1)=@VDD@ v(xdut.q2)=@VDD@ v(xdut.q3)=0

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
* every analysis logs the temperature it ran at; the bench reads it back
option temp=@TEMP@
save v(ckp) v(vc) vvco#branch vmib#branch

* Segment length follows the previous band's measured period, scaled by
* the band's own factor (first band: its guessed period). The list ends
* with an unused 1 because compose makes a scalar of a single value.
let period = @PERIOD0@
let k = 0
compose factors values @FACTORS@
foreach name @BANDS@
  let code = $name
  let period = period * factors[k]
  let k = k + 1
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
  let tstop = @START@ + (@VC_STEPS@ + 1) * seg
  let tmax = period / @STEPS@
  tran $&tmax $&tstop 0 $&tmax
  wrdata vco_band_$name v(ckp) vvco#branch v(vc) vmib#branch

  let tfrom = @START@ + @SETTLE@
  meas tran edge1 when v(ckp)=@HALF@ rise=1 from=$&tfrom
  meas tran edge3 when v(ckp)=@HALF@ rise=3 from=$&tfrom
  let period = (edge3 - edge1) / 2
  destroy all
end

* oscillator disabled, bias running
alter ven dc = 0
op
let off_current = -i(vvco)
print off_current
rusage all
quit
.endc
.end
