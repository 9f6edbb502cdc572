* pfd_sign: detector driving the real pumps at zero, leading and lagging phase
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
* Detector and pumps, outputs held at the middle of the window
* ----------------------------------------------------------------------------
ibias   vdd  ibias 2.5u
vhold   hold 0 @VHOLD@
vmc     hold vc 0
vmx     hold vx 0
xpfd    ref fdiv up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb en vc vx ibias vdd 0 cp12

.control
@WRDATA_OPTIONS@
* A tight truncation tolerance keeps the steps short at the edges and lets
* the idle part of each cycle run at the largest step.
option trtol=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
* a meter reads positive where the pumps sink current from the held node
wrdata @OUT@ v(up) v(upb) v(dn) v(dnb) i(vmc) i(vmx)
.endc
.end
