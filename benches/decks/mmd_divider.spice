* mmd_divider: divider driven by a buffered clock and a p schedule
@INCLUDES@
* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The divider has its own source so that its power can be read apart from
* the bench's kit cells.
vmmd    vdd_mmd   0 @VDD@
vbench  vdd_bench 0 @VDD@

* ----------------------------------------------------------------------------
* Clock through kit inverters, as from the oscillator buffer
* ----------------------------------------------------------------------------
* A sine squared by two inverters gives the same edges at ck as a PULSE
* source, without the source corners that would halve the time step.
vck     ck_src 0 SIN(@HALF@ @HALF@ @FREQUENCY@ 0 0 -90)
xck1    ck_mid ck_src vdd_bench 0 sg13g2_inv_4
xck2    ck     ck_mid vdd_bench 0 sg13g2_inv_4
* output buffer input and the route to both blocks
cck     ck 0 15f

* ----------------------------------------------------------------------------
* Ratio bits through kit buffers, as from the logic
* ----------------------------------------------------------------------------
vp4     p4_raw 0 PWL(@PWL4@)
vp3     p3_raw 0 PWL(@PWL3@)
vp2     p2_raw 0 PWL(@PWL2@)
vp1     p1_raw 0 PWL(@PWL1@)
vp0     p0_raw 0 PWL(@PWL0@)
xbp4    p4 p4_raw vdd_bench 0 sg13g2_buf_2
xbp3    p3 p3_raw vdd_bench 0 sg13g2_buf_2
xbp2    p2 p2_raw vdd_bench 0 sg13g2_buf_2
xbp1    p1 p1_raw vdd_bench 0 sg13g2_buf_2
xbp0    p0 p0_raw vdd_bench 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
xmmd    ck p4 p3 p2 p1 p0 fdiv vdd_mmd 0 mmd
* detector and logic clock inputs, and the route to them
xpfd    fdiv_pfd   fdiv vdd_bench 0 sg13g2_inv_1
xlogic  fdiv_logic fdiv vdd_bench 0 sg13g2_buf_1
croute  fdiv 0 10f

.control
@WRDATA_OPTIONS@
option method=trap
* Power-up from zero, to skip an operating point that the dynamic nodes
* make slow to find.
tran @STEP@ @STOP@ 0 @MAX_STEP@ uic
let i_mmd = -i(vmmd)
* p register's clock inside the block, for the write's slack
wrdata @OUT@ v(ck) v(fdiv) v(p4_raw) v(p3_raw) v(p2_raw) v(p1_raw) v(p0_raw) v(xmmd.pclk) i_mmd
rusage all
.endc
.end
