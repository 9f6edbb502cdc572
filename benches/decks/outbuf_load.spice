* outbuf_load: gated output buffer from a buffered clock into 0.5 pF
@INCLUDES@
* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vout    vdd_out   0 @VDD@
vbench  vdd_bench 0 @VDD@

* ----------------------------------------------------------------------------
* Clock through a kit inverter, as from the oscillator buffer
* ----------------------------------------------------------------------------
* The source is the complement of ck. It holds ck low while the ring is
* stopped and restarts it with a runt, as the oscillator does.
vck     ck_src 0 PWL(@CK_PWL@)
xck     ck ck_src vdd_bench 0 sg13g2_inv_4
croute  ck 0 10f

* ----------------------------------------------------------------------------
* Gate enable through a kit buffer, as from the logic
* ----------------------------------------------------------------------------
ven     en_src 0 PWL(@EN_PWL@)
xen     clk_en en_src vdd_bench 0 sg13g2_buf_2
cen     clk_en 0 10f

* ----------------------------------------------------------------------------
* Oscillator enable through a kit buffer, as from the logic
* ----------------------------------------------------------------------------
* Low stops the ring. The clock source above stops with it.
vring   ring_src 0 PWL(@RING_PWL@)
xring   en ring_src vdd_bench 0 sg13g2_buf_2
cring   en 0 10f

* ----------------------------------------------------------------------------
* Block and its load
* ----------------------------------------------------------------------------
xout    ck en clk_en clk_out vdd_out 0 outbuf
cload   clk_out 0 @LOAD@

.control
@WRDATA_OPTIONS@
option method=trap
tran @STEP@ @STOP@ 0 @MAX_STEP@
let i_out = -i(vout)
wrdata @OUT@ v(ck) v(en) v(clk_en) v(clk_out) i_out
rusage all
.endc
.end
