* outbuf_load: output buffer from a buffered clock into 0.5 pF
@INCLUDES@
* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vout    vdd_out   0 @VDD@
vbench  vdd_bench 0 @VDD@

* ----------------------------------------------------------------------------
* Clock through a kit inverter, as from the oscillator buffer
* ----------------------------------------------------------------------------
vck     ck_src 0 PULSE(0 @VDD@ 0 @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
xck     ck ck_src vdd_bench 0 sg13g2_inv_4
croute  ck 0 10f

* ----------------------------------------------------------------------------
* Block and its load
* ----------------------------------------------------------------------------
xout    ck clk_out vdd_out 0 outbuf
cload   clk_out 0 @LOAD@

.control
@WRDATA_OPTIONS@
option method=trap
tran @STEP@ @STOP@ 0 @MAX_STEP@
let i_out = -i(vout)
wrdata @OUT@ v(ck) v(clk_out) i_out
.endc
.end
