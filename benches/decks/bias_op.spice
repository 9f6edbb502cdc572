* bias_op: bias currents and start-up into the consumers' input devices
@INCLUDES@
* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
* vdd feeds the bias block alone, so its current is the block's own draw,
* including what it delivers to the loads. en rises at @T_EN@ through a
* kit buffer. The operating points see it high.
vdd     vdd  0 @VDD@
vdda    vdda 0 @VDD@
ven     en_raw 0 dc @VDD@ pulse(0 @VDD@ @T_EN@ 80p 80p 1 2)
xben    en en_raw vdda 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xbias   en ibias_cp ibias_vco iref3 vdd 0 bias

* ----------------------------------------------------------------------------
* Loads, each through a 0 V ammeter and 50 fF of estimated routing
* ----------------------------------------------------------------------------
* ibias_cp: the stacked input diodes of cp12 (XMnrc over XMnr)
vmcp    ibias_cp lcp 0
clcp    ibias_cp 0 50f
xlcpc   lcp  lcp  lcpn 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcp    lcpn lcpn 0    0 sg13_lv_nmos w=2u l=2u   ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ibias_vco: the V2I input diode of the vco (XMib)
vmvco   ibias_vco lvco 0
clvco   ibias_vco 0 50f
xlvco   lvco lvco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* iref3: the input diode of CP3's reference amplifier (XMb1 in cp3_ref). The
* whole CP3 has no DC operating point without its reference clock, and
* failed the op with a singular matrix at ff.
vmr3    iref3 lr3 0
clr3    iref3 0 50f
xlr3    lr3 lr3 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
@WRDATA_OPTIONS@
op
let op_icp  = i(vmcp)
let op_ivco = i(vmvco)
let op_ir3  = i(vmr3)
let op_idd  = -i(vdd)
print op_icp op_ivco op_ir3 op_idd
* every node of this operating point: the loop decks start their own from it
print all > bias_nodes.txt

* start-up
tran @STEP@ @STOP@
wrdata start.dat v(en) i(vmcp) i(vmvco) i(vmr3)

* disabled
alter ven dc = 0
op
let off_idd = -i(vdd)
let off_iout = i(vmcp) + i(vmvco) + i(vmr3)
print off_idd off_iout

* output currents over the temperature and supply box; every op logs the
* temperature it ran at, which the bench reads back
foreach celsius @BOX_TEMPS@
  option temp=$celsius
  foreach supply @BOX_SUPPLIES@
    alter vdd dc = $supply
    alter vdda dc = $supply
    alter ven dc = $supply
    op
    let icp = i(vmcp)
    let ir3 = i(vmr3)
    let ivco = i(vmvco)
    echo box_point $celsius $supply $&icp $&ir3 $&ivco
  end
end
rusage all
.endc
.end
