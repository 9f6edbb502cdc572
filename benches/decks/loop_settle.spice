* loop_settle: transistor detector, pumps, CP3, filter and bias around a fitted oscillator and divider
@INCLUDES@

* ----------------------------------------------------------------------------
* supply and reference
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
vref    ref_src 0 pulse(0 @VDD@ @REF_DELAY@ 50p 50p 19.95n 40n)
xrefbuf ref ref_src vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* transistor blocks
* ----------------------------------------------------------------------------
xbias   vdd ibias_cp ibias_vco iref3 vlo vmid vhi vdd 0 bias
xpfd    ref fdiv up upb dn dnb vdd 0 pfd
xcp12   up upb dn dnb vdd vc vx ibias_cp vdd 0 cp12
xcp3    cp3_up cp3_en @CP3_CODE_NODES@ vx iref3 vdd 0 cp3
xlf     vc vx 0 0 vlo vmid vhi vdd 0 lf

* the oscillator's V2I mirror stands in as the load of ibias_vco
xmvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
* V2I input gate and its wire on vc
cvc     vc 0 30f

* ----------------------------------------------------------------------------
* fitted oscillator and divider
* ----------------------------------------------------------------------------
* The phase node integrates f(vc) / ratio in divided cycles, so the fdiv edge
* rises where it crosses an integer plus the divider's measured delay and
* stays high for the divider's pulse width, as a share of the cycle. The
* ratio is the one the logic presents, applied from the next edge on.
bphase  0 phase i = 1e-10 * (@F0@ + @F1@ * (v(vc) - @VC0@) + @F2@ * (v(vc) - @VC0@) * (v(vc) - @VC0@)) / max(8, (16 * v(p4) + 8 * v(p3) + 4 * v(p2) + 2 * v(p1) + v(p0)) / @VDD@)
cphase  phase 0 1e-10
bdiv    fdiv_raw 0 v = @VDD@ * 0.5 * (1 + tanh(100 * (cos(2 * pi * (v(phase) - @MMD_LAG@ - @PULSE@ / 2)) - cos(pi * @PULSE@))))
xdivbuf fdiv fdiv_raw vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* modulation logic, clocked by fdiv
* ----------------------------------------------------------------------------
vrst    rst_n 0 pwl(0 0 @RESET_RELEASE@ 0 '@RESET_RELEASE@ + 100p' @VDD@)
vspread spread_en 0 pwl(0 0 @SPREAD_START@ 0 '@SPREAD_START@ + 100p' @VDD@)
@SETTINGS@
@LOGIC@
xbufup  cp3_up cp3_up_raw vdd 0 sg13g2_buf_2
xbufen  cp3_en cp3_en_raw vdd 0 sg13g2_buf_2

.ic v(vc)=@VC_START@ v(vx)=@VC_START@ v(phase)=@PHASE_START@

* The logic's bridges would cut trtol to 1 for the whole circuit (xtrtol
* below keeps it at 7), and the 4 ns step limit only matters between events.
* Gear and a 100 pA abstol: with the MIM model's 55 mohm series resistor the
* filter's branch currents would not converge to 1 pA, and trap stopped with
* timestep too small.
.options method=gear abstol=1e-10
.tran 0.4n @STOP@ 0 4n

.control
set xtrtol=7
@WRDATA_OPTIONS@
save v(ref) v(fdiv) v(vc) v(vx) v(cp3_up) v(p4) v(p3) v(p2) v(p1) v(p0) i(vdd)
run
wrdata settle.dat v(ref) v(fdiv) v(vc) v(vx) v(cp3_up) v(p4) v(p3) v(p2) v(p1) v(p0)
.endc
.end
