* cp3_dac: CP3 at its top code with the reference running, up then down
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, reference clock and enable
* ----------------------------------------------------------------------------
* The clock starts at the phase where the reference run's state was read,
* and that state is the transient's initial condition, so the DAC's
* nanoamp gate lines start where the reference holds them.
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
* Controls through kit buffers, as from the logic, and the held vx
* ----------------------------------------------------------------------------
vup     up_raw  0 PWL(@UP_PWL@)
xbup    cp3_up up_raw vdd 0 sg13g2_buf_2
xbhi    hi en_raw vdd 0 sg13g2_buf_2
vvx     vx 0 0.6

* ----------------------------------------------------------------------------
* Block at code 63
* ----------------------------------------------------------------------------
xdac    cp3_up hi hi hi hi hi hi hi vx iref3 ref vdd 0 cp3
@INITIAL@

.control
@WRDATA_OPTIONS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* the meter reads positive where the DAC sources current into vx
wrdata @OUT@ i(vvx) v(xdac.nref)
rusage all
.endc
.end
