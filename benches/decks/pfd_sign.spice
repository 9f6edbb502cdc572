* pfd_sign: detector driving the real pumps into the filter, at several leads
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, clocks and enable
* ----------------------------------------------------------------------------
* Reference and divider edges come from PWL sources with 80 ps edges through
* kit buffers. The edge times are set per cycle by the bench.
vdd     vdd     0 @VDD@
vref    ref_raw 0 PWL(@REF_PWL@)
vdiv    div_raw 0 PWL(@DIV_PWL@)
ven     en_raw  0 @VDD@
xbref   ref  ref_raw vdd 0 sg13g2_buf_2
xbdiv   fdiv div_raw vdd 0 sg13g2_buf_2
xben    en   en_raw  vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Bias block, with the oscillator's and CP3's inputs as its other loads
* ----------------------------------------------------------------------------
xbias   en ibias_cp ibias_vco iref3 vdd 0 bias
xlvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr3    iref3 iref3 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Detector, pumps and the filter, released, through 0 V meters
* ----------------------------------------------------------------------------
xpfd    ref fdiv up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb en vcp vxp ibias_cp vdd 0 cp12
vmc     vcp vc 0
vmx     vxp vx 0
xlf     vc vx 0 0 vdd 0 lf
.ic v(vc)=@VHOLD@ v(vx)=@VHOLD@

.control
@WRDATA_OPTIONS@
* A tight truncation tolerance keeps the steps short at the edges and lets
* the idle part of each cycle run at the largest step.
option trtol=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* a meter reads positive where the pumps source current into the filter
wrdata @OUT@ v(up) v(upb) v(dn) v(dnb) i(vmc) i(vmx) v(vc) v(vx)
rusage all
.endc
.end
