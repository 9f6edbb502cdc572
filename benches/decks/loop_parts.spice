* loop_parts: operating point of one analog block at the loop's preset, its ports held
@INCLUDES@

* ----------------------------------------------------------------------------
* supply and held inputs
* ----------------------------------------------------------------------------
* The block's ports are held as at the start of the transistor runs: the
* detector's clocks low, the pumps and CP3 disabled, vc and vx at the preset,
* the bias lines at the bias bench's point and every other block's output at
* a fixed level. The ring is held in its off state and CP3's switched-capacitor
* reference where its own bench left it running, by .ic, which a plain op
* would ignore, so the point is the initial solution of a short transient.
vdd     vdd  0 @VDD@
vlow    low  0 0
vvc     vc   0 @VC_START@
vvx     vx   0 @VC_START@

* ----------------------------------------------------------------------------
* block of the analog top
* ----------------------------------------------------------------------------
@BLOCKS@

* the bias bench's operating point, as the bias block's first guess
@NODESET@
@RING_OFF@
@CP3_STATE@

.tran 1p 1p

.control
run
rusage all
.endc
.end
