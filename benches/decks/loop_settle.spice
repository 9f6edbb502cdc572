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
xlf     vc vx 0 0 vlo vmid vhi vdd 0 lf_plain_r1

* the oscillator's V2I mirror stands in as the load of ibias_vco
xmvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
* V2I input gate and its wire on vc
cvc     vc 0 30f

* filter with R1 at its measured value
@FILTER@

* ----------------------------------------------------------------------------
* fitted oscillator and divider
* ----------------------------------------------------------------------------
* A digital oscillator runs at f(vc) over the ratio the logic presents, so
* its output is the divided clock. Its rising edge falls at the phase
* 1 - duty, delayed by the divider's measured delay, and it stays high for
* the divider's pulse width. The bridges' levels are exact, so the bits are
* summed as voltages. Until the logic's outputs are known (the bridges give
* half the supply before their first event) the divider divides by N, as the
* logic does in reset.
bctl    fctl 0 v = 1e-6 * (@F0@ + @F1@ * (v(vc) - @VC0@) + @F2@ * (v(vc) - @VC0@) * (v(vc) - @VC0@)) / (time > @RATIO_VALID@ ? (16 * v(p4) + 8 * v(p3) + 4 * v(p2) + 2 * v(p1) + v(p0)) / @VDD@ : @N@)
aosc    fctl fdiv_d fitted_divider
.model  fitted_divider d_osc(cntl_array=[1 1000] freq_array=[1e6 1e9] duty_cycle=@DUTY@
+       init_phase=@PHASE_DEG@ rise_delay=@MMD_DELAY@ fall_delay=@MMD_DELAY@)
adivbr  [fdiv_d] [fdiv_raw] divider_bridge
.model  divider_bridge dac_bridge(out_low=0 out_high=@VDD@ t_rise=50p t_fall=50p)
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

.ic v(vc)=@VC_START@ v(vx)=@VC_START@

* The logic's bridges would cut trtol to 1 for the whole circuit (xtrtol
* below keeps it at 7), and the 4 ns step limit only matters between events.
* Without pivrel 1e-2, gear and a 100 pA abstol these runs stopped with
* timestep too small at random points after 0.1 to 5 us.
.options method=gear abstol=1e-10 pivrel=1e-2
.tran 0.4n @STOP@ 0 @MAX_STEP@

.control
set xtrtol=7
@WRDATA_OPTIONS@
save v(ref) v(fdiv) v(vc) v(vx) v(cp3_up) v(p4) v(p3) v(p2) v(p1) v(p0) i(vdd)
run
wrdata settle.dat v(ref) v(fdiv) v(vc) v(vx) v(cp3_up) v(p4) v(p3) v(p2) v(p1) v(p0)
.endc
.end
