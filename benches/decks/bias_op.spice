* bias_op: bias currents, force levels and start-up into the consumers' input devices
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
xbias   en ibias_cp ibias_vco iref3 vlo vmid vhi vdd 0 bias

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
* iref3: the CP3 block itself, enabled at mid code, on its own supply
vmr3    iref3 lr3 0
clr3    iref3 0 50f
xcp3    vdda vdda vdda 0 0 0 0 0 vx3 lr3 vdda 0 cp3
vx3     vx3 0 0.6

* force taps: test currents for the source resistance, zero unless altered
itlo    vlo  0 0
itmid   vmid 0 0
ithi    vhi  0 0

.control
@WRDATA_OPTIONS@
op
let op_icp  = i(vmcp)
let op_ivco = i(vmvco)
let op_ir3  = i(vmr3)
let op_vlo  = v(vlo)
let op_vmid = v(vmid)
let op_vhi  = v(vhi)
let op_idd  = -i(vdd)
print op_icp op_ivco op_ir3 op_vlo op_vmid op_vhi op_idd
* every node of this operating point: the loop decks start their own from it
print all > bias_nodes.txt

* each tap again under a 1 uA test load, for its source resistance
alter itlo dc = 1u
op
let load_vlo = v(vlo)
print load_vlo
alter itlo dc = 0
alter itmid dc = 1u
op
let load_vmid = v(vmid)
print load_vmid
alter itmid dc = 0
alter ithi dc = 1u
op
let load_vhi = v(vhi)
print load_vhi
alter ithi dc = 0

* start-up
tran @STEP@ @STOP@
wrdata start.dat v(en) i(vmcp) i(vmvco) i(vmr3)

* disabled
alter ven dc = 0
op
let off_idd = -i(vdd)
let off_iout = i(vmcp) + i(vmvco) + i(vmr3)
print off_idd off_iout
.endc
.end
