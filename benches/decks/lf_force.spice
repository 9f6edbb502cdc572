* lf_force: forced levels on vc and vx for each code, and settling
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply and force code sequence
* ----------------------------------------------------------------------------
* Codes 10, 01, 11, 10, 00 in windows of @WINDOW@ s, from kit buffers. The run
* starts from its operating point, forced to mid.
vdd     vdd  0 @VDD@
vf1     f1_raw 0 PWL(@F1_PWL@)
vf0     f0_raw 0 PWL(@F0_PWL@)
xbf1    force1 f1_raw vdd 0 sg13g2_buf_2
xbf0    force0 f0_raw vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Filter alone, both nodes free
* ----------------------------------------------------------------------------
xlf     vc vx force1 force0 vdd 0 lf

* The operating point is forced to mid: the force string and its decoder
* start from their own levels, or Newton meets a singular matrix.
@NODESET@

.control
@WRDATA_OPTIONS@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @OUT@ v(vc) v(vx) v(force1) v(force0) v(xlf.flo) v(xlf.fmid) v(xlf.fhi)
rusage all
.endc
.end
