* ----------------------------------------------------------------------------
* power_top.spice: a two-block analog top for the power deck
* ----------------------------------------------------------------------------
.subckt sscg_analog ref out vdd vss
xpfd ref up vdd vss pfd
xvco up out vdd vss vco
.ends sscg_analog
