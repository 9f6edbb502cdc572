* cp12_static: CP1 and CP2 currents with up or dn held, vc = vx swept
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply and held outputs
* ----------------------------------------------------------------------------
vdd     vdd  0 @VDD@
vhold   hold 0 0.6

* ----------------------------------------------------------------------------
* Four pumps: up on, dn on, both off, and disabled with both on
* ----------------------------------------------------------------------------
* Each has its own 2.5 uA into ibias and 0 V meters on vc and vx. Controls
* come through kit buffers, as from the detector or the logic.
vhi     hi_raw 0 @VDD@
vlo     lo_raw 0 0
xbhi    hi hi_raw vdd 0 sg13g2_buf_2
xblo    lo lo_raw vdd 0 sg13g2_buf_2

* up on
iba     vdd iba 2.5u
vmca    hold vca 0
vmxa    hold vxa 0
xcpa    hi lo lo hi hi vca vxa iba vdd 0 cp12

* dn on
ibb     vdd ibb 2.5u
vmcb    hold vcb 0
vmxb    hold vxb 0
xcpb    lo hi hi lo hi vcb vxb ibb vdd 0 cp12

* both off
ibc     vdd ibc 2.5u
vmcc    hold vcc 0
vmxc    hold vxc 0
xcpc    lo hi lo hi hi vcc vxc ibc vdd 0 cp12

* disabled
ibd     vdd ibd 2.5u
vmcd    hold vcd 0
vmxd    hold vxd 0
xcpd    hi lo hi lo lo vcd vxd ibd vdd 0 cp12

.control
@WRDATA_OPTIONS@
dc vhold @VSTART@ @VSTOP@ @VSTEP@
* a meter reads positive where the pump sinks current from its held node
wrdata @OUT@ i(vmca) i(vmxa) i(vmcb) i(vmxb) i(vmcc) i(vmxc) i(vmcd) i(vmxd)
.endc
.end
