* lf_ac: R1, C1 and C2 from admittances, and leakage when released
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply and force code 00
* ----------------------------------------------------------------------------
vdd     vdd  0 @VDD@
vf1     f1_raw 0 0
vf0     f0_raw 0 0
xbf1    force1 f1_raw vdd 0 sg13g2_buf_2
xbf0    force0 f0_raw vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Two filters: one driven at vc with vx held, one driven at vx with vc held
* ----------------------------------------------------------------------------
* With the far node held, the driven node sees its own capacitor in parallel
* with R1, so Re(Y) = 1/R1 and Im(Y) = w C.
vhold   hold 0 @VHOLD@
vca     vca  hold DC 0 AC 1
vxa     vxa  hold DC 0
xlfa    vca vxa force1 force0 vdd 0 lf
vcb     vcb  hold DC 0
vxb     vxb  hold DC 0 AC 1
xlfb    vcb vxb force1 force0 vdd 0 lf

* Decoder states for code 00, to start the operating point at cold corners
.nodeset v(xlfa.lob)=@VDD@ v(xlfa.midb)=@VDD@ v(xlfa.hib)=@VDD@
.nodeset v(xlfa.lo)=0 v(xlfa.mid)=0 v(xlfa.hi)=0
.nodeset v(xlfb.lob)=@VDD@ v(xlfb.midb)=@VDD@ v(xlfb.hib)=@VDD@
.nodeset v(xlfb.lo)=0 v(xlfb.mid)=0 v(xlfb.hi)=0

.control
ac lin 1 @FREQ@ @FREQ@
let yc = -i(vca)
let yx = -i(vxb)
let g_c = real(yc)
let b_c = imag(yc)
let g_x = real(yx)
let b_x = imag(yx)
print g_c
print b_c
print g_x
print b_x

* leakage into vc and vx, released, at both window edges; a source's
* current flows out of the filter pin into it, so it is what leaks onto the node
alter vhold dc = 0.4
op
let leak_c_lo = i(vca)
let leak_x_lo = i(vxa)
print leak_c_lo
print leak_x_lo
alter vhold dc = 0.8
op
let leak_c_hi = i(vca)
let leak_x_hi = i(vxa)
print leak_c_hi
print leak_x_hi
rusage all
.endc
.end
