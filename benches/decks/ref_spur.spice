* ref_spur: detector, pumps and CP3 in lock into the released filter
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, clocks and controls
* ----------------------------------------------------------------------------
* ref and fdiv come from pulse sources with 80 ps edges through kit buffers,
* fdiv at the loop's static phase offset. The controls are held through kit
* buffers as the logic drives them, the code nodes at the rails as in the
* loop decks.
vdd     vdd     0 @VDD@
vref    ref_raw 0 PULSE(0 @VDD@ @REF_DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vdiv    div_raw 0 PULSE(0 @VDD@ @DIV_DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vhigh   hi_raw  0 @VDD@
vup     up_raw  0 @CP3_UP@
xbref   ref    ref_raw vdd 0 sg13g2_buf_2
xbdiv   fdiv   div_raw vdd 0 sg13g2_buf_2
xben    en     hi_raw  vdd 0 sg13g2_buf_2
xbcpen  cp_en  hi_raw  vdd 0 sg13g2_buf_2
xbc3en  cp3_en hi_raw  vdd 0 sg13g2_buf_2
xbc3up  cp3_up up_raw  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Blocks as in the analog top, the oscillator's inputs as their loads
* ----------------------------------------------------------------------------
xbias   en ibias_cp ibias_vco iref3 vdd 0 bias
xpfd    ref fdiv up upb dn dnb vdd 0 pfd
xcp12   up upb dn dnb cp_en vc vx ibias_cp vdd 0 cp12
xcp3    cp3_up cp3_en @CP3_CODE_NODES@ vx iref3 ref vdd 0 cp3
xlf     vc vx 0 0 vdd 0 lf
* the V2I's bias diode (XMib) and its tuning device with its source resistor
* (XMtun, XRt), drain at vdd in place of the enable switch and diode
xlvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xltun   vdd vc ltr 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlrt    ltr 0 0 rppd w=1e-6 l=50e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------
* The bias block starts from its own bench's point, CP3's reference from
* where its bench left it running (its amplifier would slew for microseconds
* from an operating point), the detector reset and the filter at the lock
* point with the difference that R1 carries there.
@NODESET@
@INITIAL@
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
.ic v(vc)=@VC@ v(vx)=@VX@

.control
@WRDATA_OPTIONS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
rusage totiter traniter tranpoints tranaccept tranrejected trantime
wrdata @OUT@ v(vc) v(vx) v(ibias_vco) v(ref) v(fdiv)
.endc
.end
