* loop_settle: transistor detector, pumps, CP3, filter and bias around a fitted oscillator and divider
@INCLUDES@

* ----------------------------------------------------------------------------
* supply and reference
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
vref    ref_src 0 pulse(0 @VDD@ @REF_START@ @EDGE@ @EDGE@ @REF_WIDTH@ 40n)
xrefbuf ref ref_src vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* transistor blocks
* ----------------------------------------------------------------------------
xbias   vdd ibias_cp ibias_vco iref3 vdd 0 bias
xpfd    ref fdiv up upb dn dnb vdd 0 pfd
xcp12   up upb dn dnb vdd vc vx ibias_cp vdd 0 cp12
xcp3    cp3_up cp3_en @CP3_CODE_NODES@ vx iref3 ref vdd 0 cp3
xlf     vc vx 0 0 vdd 0 lf

* the oscillator's V2I mirror stands in as the load of ibias_vco
xmvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=8.68u pd=8.68u
* V2I input gate and its wire on vc
cvc     vc 0 30f


* ----------------------------------------------------------------------------
* fitted oscillator and divider
* ----------------------------------------------------------------------------
* ph is the oscillator's phase over N against the reference time base, in ns
* (1 V is 1 ns of lead). It integrates f(vc) / (N x fref) - 1, so it stays
* near the loop's phase error and the spread instead of growing with time.
* The current is scaled to 1 uA for a lead of 1 ns a second: a source whose
* value stays near zero is held to abstol between Newton iterations, and at
* 1 A for a unit it had to settle vc to 0.1 uV, which stopped the runs at
* detector events.
* cshunt (below) adds 0.1 fF here, so the node holds 1 fF in all.
cph     ph 0 0.9f
rph     ph 0 1e15
bph     0 ph i = 1e-6 * ((@F0@ + @F1@ * (v(vc) - @VC0@) + @F2@ * (v(vc) - @VC0@) * (v(vc) - @VC0@))
+       / (@N@ * @FREF@) - 1)

* skip is the running sum of the divider's ratios less N, in oscillator
* cycles. It steps by each ratio the logic gave in the middle of the
* reference cycle, well away from any divided edge, so each divided cycle
* lasts exactly its ratio.
@SKIP@

* The divided clock rises where the divided phase crosses a whole cycle and
* stays high for half a cycle, so that in lock both clocks fall together (the
* detector reads rising edges alone). It is a smooth function of time, ph and
* skip, so no edge is queued and no breakpoint is set.
bdiv    fdiv_raw 0 v = @VDD@ * 0.5 * (1 + tanh(@SHARPNESS@ * (cos(6.283185307179586
+       * (@DIVIDED_PHASE@ - @HALF_DUTY@)) - @COS_DUTY@)))
xdivbuf fdiv fdiv_raw vdd 0 sg13g2_buf_2

* Step governor. A Newton step that crossed a divided edge could fail, and
* after one failure every shorter step failed too, down to timestep too small
* (design notes, section 6, note 23). gov peaks at every divided edge, rising and falling,
* as 1 / (1 + (t / @GOV_WIDTH_NS@ ns)^2) of the time t to the edge, so the
* truncation error of its capacitor shortens the steps in proportion as an
* edge nears and crosses it in steps of about 20 ps. The capacitor is large so
* that its charge stands far above chgtol even 4 ns (the step limit) from an
* edge: with 1 pF a 4 ns step still crossed an edge unseen.
bgov    gov 0 v = @GOV_WIDTH_NS@ * @GOV_WIDTH_NS@ / ((sin(6.283185307179586 * @DIVIDED_PHASE@)
+       / @RADIANS_PER_NS@) ^ 2 + @GOV_WIDTH_NS@ * @GOV_WIDTH_NS@)
cgov    gov 0 10n

* ----------------------------------------------------------------------------
* modulation logic
* ----------------------------------------------------------------------------
* The logic runs on its own in loop_logic, clocked at the reference rate 10 ns
* after each reference edge, and its outputs are replayed here: the ratios in
* skip, the CP3 direction and enable through kit buffers. Nothing in this run
* feeds back into the logic, so the replay is exact.
@CP3_SOURCES@
xbufup  cp3_up cp3_up_raw vdd 0 sg13g2_buf_2
xbufen  cp3_en cp3_en_raw vdd 0 sg13g2_buf_2

* start
@INITIAL@

* Without pivrel 1e-2, gear, a 100 pA abstol and a 0.1 mV vntol these runs
* stopped with timestep too small (design notes, section 6, notes 2 and 18). cshunt puts 0.1 fF
* on every node, which the kit cells' inner nodes lack.
.options method=gear abstol=1e-10 pivrel=1e-2 vntol=1e-4 cshunt=1e-16
.tran 0.4n @STOP@ 0 @MAX_STEP@

.control
@WRDATA_OPTIONS@
save v(ref) v(fdiv) v(vc) v(vx) v(ph) v(skip) v(cp3_up)
run
wrdata settle.dat v(ref) v(fdiv) v(vc) v(vx) v(ph) v(skip) v(cp3_up)
rusage all
.endc
.end
