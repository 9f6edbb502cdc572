* loop_logic: modulation logic alone, clocked at the reference rate, for the spreading run

* ----------------------------------------------------------------------------
* clock, reset, spread enable and settings
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
acontrol [logic_clk rst_n spread_en] control_source
.model  control_source d_source(input_file="@CONTROL_FILE@")
@SETTINGS@

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------
@LOGIC@

.tran 1n @STOP@ 0 5n

.control
@WRDATA_OPTIONS@
save v(p4) v(p3) v(p2) v(p1) v(p0) v(cp3_up) v(cp3_en)
run
wrdata logic.dat v(p4) v(p3) v(p2) v(p1) v(p0) v(cp3_up) v(cp3_en)
rusage all
.endc
.end
