* ----------------------------------------------------------------------------
* sscg_analog.spice: analog top of point-spread
* ----------------------------------------------------------------------------
.subckt sscg_analog ref clk_en clk_out fdiv en cp_en cp3_en cp3_up
+ cp3_code5 cp3_code4 cp3_code3 cp3_code2 cp3_code1 cp3_code0
+ band4 band3 band2 band1 band0 p4 p3 p2 p1 p0 force1 force0 vdd vss

* bias
xbias   en ibias_cp ibias_vco iref3 vdd vss bias

* detector and pumps
xpfd    ref fdiv up upb dn dnb vdd vss pfd
xcp12   up upb dn dnb cp_en vc vx ibias_cp vdd vss cp12
xcp3    cp3_up cp3_en cp3_code5 cp3_code4 cp3_code3 cp3_code2 cp3_code1 cp3_code0
+       vx iref3 ref vdd vss cp3

* loop filter
xlf     vc vx force1 force0 vdd vss lf

* oscillator, divider and output
xvco    vc band4 band3 band2 band1 band0 en ibias_vco ckp ckn vdd vss vco
xmmd    ckp p4 p3 p2 p1 p0 fdiv vdd vss mmd
xout    ckp en clk_en clk_out vdd vss outbuf

* ckn is left open: its own buffer keeps the ring's load symmetric
.ends sscg_analog
