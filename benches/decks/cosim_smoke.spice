* cosim_smoke: modulation logic in d_cosim, two spread periods at 25 MHz
@INCLUDES@

* ----------------------------------------------------------------------------
* supply, clock and settings
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
vclk    fdiv_src 0 pulse(0 @VDD@ 20n 80p 80p 19.92n 40n)
xclkbuf fdiv fdiv_src vdd 0 sg13g2_buf_2
vrst    rst_n 0 pwl(0 0 @RESET_RELEASE@ 0 '@RESET_RELEASE@ + 100p' @VDD@)
vspread spread_en 0 @VDD@
@SETTINGS@

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------
* The outputs are read at the bridges. The kit buffers that carry them to the
* blocks are left to the loop decks, because eight transistor cells over two
* spread periods would multiply the run time by seven.
@LOGIC@

.options method=trap
.tran 0.1n @STOP@ 0 2n

.control
@WRDATA_OPTIONS@
save v(fdiv) v(p4) v(p3) v(p2) v(p1) v(p0) v(cp3_up) v(cp3_en)
run
wrdata cosim_smoke.dat v(fdiv) v(p4) v(p3) v(p2) v(p1) v(p0) v(cp3_up) v(cp3_en)
rusage all
.endc
.end
