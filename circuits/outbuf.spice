* ----------------------------------------------------------------------------
* outbuf.spice: gated, tapered output buffer into 0.5 pF
* ----------------------------------------------------------------------------
.subckt outbuf ck en clk_en clk_out vdd vss

* input, the same small load on the oscillator buffer as before the gate
XM1n   ckb     ck   vss  vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u
XM1p   ckb     ck   vdd  vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMin   cki     ckb  vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u  $ three clock pins, about 8 fF
XMip   cki     ckb  vdd  vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u  pd=3.88u

* ---------------------------------------------------------------- gate ----
* clk_en is asynchronous to ck. Two flip-flops in series retime it, so the
* latch's enable moves only just after a rising edge of cki, while the latch
* is opaque, and the gate opens and closes between pulses.
*
* The flip-flops are cleared by en, that is only while the ring is stopped,
* so a ring that restarts with runt cycles finds the gate closed. Clearing
* them from clk_en would drop the latch's enable at a random phase of ck.
* The logic lowers en only in reset, where an asynchronous stop of the clock
* is a reset of the output and not a glitch of the gate.
*
* The ring stops with ck low, so the transparent latch passes the cleared
* enable and the output is held low.
Xsync1 en1 en1b cki clk_en en  vdd vss     sg13g2_dfrbp_1
Xsync2 en2 en2b cki en1    en  vdd vss     sg13g2_dfrbp_1
Xgate  gck cki  en2 vdd vss                sg13g2_lgcp_1

* ---------------------------------------------------------------- taper ---
* four inverters of about 2.8 each, so clk_out follows gck
XM2n   n2      gck  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ light load on the gating cell
XM2p   n2      gck  vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM3n   n3      n2   vss  vss  sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1 as=0.476p ad=0.476p ps=3.48u  pd=3.48u
XM3p   n3      n2   vdd  vdd  sg13_lv_pmos w=2.8u l=0.13u ng=2 m=1 as=0.742p ad=0.532p ps=5.26u  pd=3.56u
XM4n   n4      n3   vss  vss  sg13_lv_nmos w=2.8u l=0.13u ng=2 m=1 as=0.952p ad=0.532p ps=6.96u  pd=3.56u
XM4p   n4      n3   vdd  vdd  sg13_lv_pmos w=5.6u l=0.13u ng=4 m=1 as=1.484p ad=1.064p ps=10.52u pd=7.12u

* output, 20 to 80 % edges near 0.2 ns into 0.5 pF at the slow corner
XM5n   clk_out n4   vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=4 m=1 as=2.12p  ad=1.52p  ps=14.12u pd=9.52u
XM5p   clk_out n4   vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8 m=1 as=3.64p  ad=3.04p  ps=23.64u pd=19.04u

* wire loads
Cw_ckb ckb     vss  1f
Cw_cki cki     vss  4f    $ runs to both flip-flops and the gating cell
Cw_en  en      vss  2f    $ from the logic's buffer
Cw_en1 en1     vss  1f
Cw_en2 en2     vss  1f
Cw_gck gck     vss  2f
Cw_n2  n2      vss  2f
Cw_n3  n3      vss  3f
Cw_n4  n4      vss  5f    $ spread over the output fingers
.ends outbuf
