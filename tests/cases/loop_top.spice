* loop_top.spice: a small analog top for the loop's parts reader (test input)
.subckt sscg_analog ref fdiv en cp_en cp3_code1 cp3_code0 band1 band0 vdd vss
xbias   en ibias iref vdd vss bias
xpfd    ref fdiv up dn vdd vss pfd     $ clocks held low
xcp     up dn cp_en vc ibias vdd vss cp12
xcp3    cp3_code1 cp3_code0 vc iref
+       vdd vss cp3 w=1u
xvco    vc band1 band0 en ckp vdd vss vco
xmmd    ckp fdiv vdd vss mmd
.ends sscg_analog
