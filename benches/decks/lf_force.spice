* lf_force: forced levels on vc and vx for each code, and settling
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, levels and force code sequence
* ----------------------------------------------------------------------------
* Codes 10, 01, 11, 10, 00 in windows of @WINDOW@ s, from kit buffers. The run
* starts from its operating point, forced to mid.
vdd     vdd  0 @VDD@
vlo     vlo  0 @VLO@
vmid    vmid 0 @VMID@
vhi     vhi  0 @VHI@
vf1     f1_raw 0 PWL(@F1_PWL@)
vf0     f0_raw 0 PWL(@F0_PWL@)
xbf1    force1 f1_raw vdd 0 sg13g2_buf_2
xbf0    force0 f0_raw vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Filter alone, both nodes free
* ----------------------------------------------------------------------------
xlf     vc vx force1 force0 vlo vmid vhi vdd 0 lf

.control
@WRDATA_OPTIONS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @OUT@ v(vc) v(vx) v(force1) v(force0)
.endc
.end
