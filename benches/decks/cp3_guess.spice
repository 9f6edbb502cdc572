* cp3_guess: gate of the reference's mirror MM against its current, s held
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, MM's drain held at s's level, its gate swept
* ----------------------------------------------------------------------------
* MM as drawn in cp3_ref, alone. Its gate voltage at the current the
* reference settles to starts the cp3_ref run.
vdd     vdd  0 @VDD@
vs      s    0 @VS@
vg      g    0 @VDD@
xmm     s    g vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
@WRDATA_OPTIONS@
dc vg @START@ @STOP@ @STEP@
wrdata @OUT@ i(vs)
rusage all
.endc
.end
