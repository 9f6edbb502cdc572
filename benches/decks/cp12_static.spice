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
* Each takes ibias from its own bias block, as in the chip, whose other
* outputs carry the oscillator's and CP3's input devices. Outputs have 0 V
* meters on vc and vx. Controls come through kit buffers, as from the
* detector or the logic.
vhi     hi_raw 0 @VDD@
vlo     lo_raw 0 0
xbhi    hi hi_raw vdd 0 sg13g2_buf_2
xblo    lo lo_raw vdd 0 sg13g2_buf_2

.subckt cp12_fed up upb dn dnb en vc vx bias_en vdd vss
xbias   bias_en ibias_cp ibias_vco iref3 vdd vss bias
xlvco   ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr3    iref3 iref3 vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp     up upb dn dnb en vc vx ibias_cp vdd vss cp12
.ends cp12_fed

* up on
vmca    hold vca 0
vmxa    hold vxa 0
xcpa    hi lo lo hi hi vca vxa hi vdd 0 cp12_fed

* dn on
vmcb    hold vcb 0
vmxb    hold vxb 0
xcpb    lo hi hi lo hi vcb vxb hi vdd 0 cp12_fed

* both off
vmcc    hold vcc 0
vmxc    hold vxc 0
xcpc    lo hi lo hi hi vcc vxc hi vdd 0 cp12_fed

* disabled
vmcd    hold vcd 0
vmxd    hold vxd 0
xcpd    hi lo hi lo lo vcd vxd hi vdd 0 cp12_fed

.control
@WRDATA_OPTIONS@
dc vhold @VSTART@ @VSTOP@ @VSTEP@
* a meter reads positive where the pump sinks current from its held node
wrdata @OUT@ i(vmca) i(vmxa) i(vmcb) i(vmxb) i(vmcc) i(vmxc) i(vmcd) i(vmxd)
rusage all
.endc
.end
