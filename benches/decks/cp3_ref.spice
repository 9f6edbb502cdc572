* cp3_ref: CP3's reference from the bias block and a buffered reference clock
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, reference clock and enable
* ----------------------------------------------------------------------------
vdd     vdd     0 @VDD@
vref    ref_raw 0 PULSE(0 @VDD@ @REF_DELAY@ @EDGE@ @EDGE@ @REF_WIDTH@ @REF_PERIOD@)
xbref   ref  ref_raw vdd 0 sg13g2_buf_2
cref    ref  0 10f
ven     en_raw  0 @VDD@
xben    en   en_raw  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Bias block, its other outputs into their consumers' input devices
* ----------------------------------------------------------------------------
xbias   en ibias_cp ibias_vco iref3 vdd 0 bias
xlcpc   ibias_cp ibias_cp lcpn 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcp    lcpn lcpn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Reference of CP3 into a copy of the DAC's first mirror, through a meter
* ----------------------------------------------------------------------------
xref    ref iref3 iout vdd 0 cp3_ref
vmo     iout nin 0
xnrt    nin  nin  nref 0 sg13_lv_nmos w=0.5u l=8u  ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnr     nref nref 0    0 sg13_lv_nmos w=0.5u l=20u ng=1 m=25 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cnin    nin  0 5f

* The loop's operating point carries no current, and its amplifier would
* slew for microseconds from there. It starts near where it settles instead.
.ic v(xref.o)=@O_GUESS@ v(xref.oc)=@O_GUESS@ v(xref.s)=@S_GUESS@

.control
@WRDATA_OPTIONS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @OUT@ i(vmo) v(nin) v(nref) v(iref3) @STATE_NODES@
rusage all
.endc
.end
