* loop_cycles: every analog block on transistors, started near lock at 600 MHz
@INCLUDES@
.include @ROOT@/circuits/sscg_analog.spice

* ----------------------------------------------------------------------------
* supply, reference and controls
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
* The divider's first output edge comes within a nanosecond of power-up, before
* any reference edge, and leaves the detector's dn set. One short reference
* pulse after it clears the detector, so the runs start in lock: with dn left
* set, the next fdiv edge after each reset set it again and the detector read
* a lead of nearly a whole cycle (seen at ff).
vref    ref_src ref_clr pulse(0 @VDD@ @REF_DELAY@ 50p 50p 19.95n 40n)
vclr    ref_clr 0 pulse(0 @VDD@ @CLEAR_START@ 50p 50p 2n 1)
xrefbuf ref ref_src vdd 0 sg13g2_buf_2
vcpen   cp_en_src 0 pwl(0 0 @PUMP_START@ 0 '@PUMP_START@ + 100p' @PUMP_LEVEL@)
xcpen   cp_en cp_en_src vdd 0 sg13g2_buf_2
@SETTINGS@

* ----------------------------------------------------------------------------
* analog top with the output load
* ----------------------------------------------------------------------------
xtop    ref clk_en clk_out fdiv vdd cp_en cp3_en cp3_up @CP3_CODE_NODES@ @BAND_NODES@
+       p4 p3 p2 p1 p0 0 0 vdd 0 sscg_analog
cload   clk_out 0 0.5p

* the output gate open, as in lock, so the buffer drives its load
vclken  clk_en_src 0 @VDD@
xclken  clk_en clk_en_src vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* modulation logic, clocked by fdiv
* ----------------------------------------------------------------------------
vrst    rst_n 0 pwl(0 0 @RESET_RELEASE@ 0 '@RESET_RELEASE@ + 100p' @VDD@)
vspread spread_en 0 0
@LOGIC@
xbufp4  p4 p4_raw vdd 0 sg13g2_buf_2
xbufp3  p3 p3_raw vdd 0 sg13g2_buf_2
xbufp2  p2 p2_raw vdd 0 sg13g2_buf_2
xbufp1  p1 p1_raw vdd 0 sg13g2_buf_2
xbufp0  p0 p0_raw vdd 0 sg13g2_buf_2
xbufup  cp3_up cp3_up_raw vdd 0 sg13g2_buf_2
xbufen  cp3_en cp3_en_raw vdd 0 sg13g2_buf_2

* The run starts from the static blocks' operating point at the preset
* (loop_parts), with vc and vx preset and the ring in its off state. Every
* node of that point is held by .ic while ngspice solves the rest (divider,
* output buffer, drivers and the devices' inner nodes), so no loop of the
* chip has to find its own operating point. A start with uic would leave the
* devices' inner nodes at zero, and their first charge pulled the bias lines
* far enough that the bias block took microseconds to recover.
@INITIAL@

* Trapezoidal, as in the oscillator's own tuning runs: in gear the trims read
* the ring's gain at ff 15 % above the tuning table's, in trap within 1 %, at
* about 0.6 of gear's CPU time (design notes, section 6, note 28).
.options method=trap abstol=1e-10
.tran 2p @STOP@ 0 60p

.control
set xtrtol=7
@WRDATA_OPTIONS@
save v(ref) v(fdiv) v(xtop.vc) v(xtop.vx) v(clk_out) i(vdd)
run
wrdata @DATA@.dat v(ref) v(fdiv) v(xtop.vc) v(xtop.vx) i(vdd)
rusage all
.endc
.end
