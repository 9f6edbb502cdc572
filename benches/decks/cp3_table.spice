* cp3_table: CP3 current into vx at every code, both directions, three vx levels
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, bias block, held reference and held vx
* ----------------------------------------------------------------------------
* The switched-capacitor reference has no operating point of its own, so the
* DAC is swept with the reference's loop nodes and the first mirror's gates
* held where the running reference left them in cp3_ref. cp3_dac checks the
* top code against the reference running.
vdd     vdd 0 @VDD@
ven     en_raw  0 @VDD@
xben    ben  en_raw  vdd 0 sg13g2_buf_2
vref    ref_raw 0 0
xbref   ref  ref_raw vdd 0 sg13g2_buf_2
xbias   ben ibias_cp ibias_vco iref3 vdd 0 bias
xlcpc   ibias_cp ibias_cp lcpn 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcp    lcpn lcpn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlvco   ibias_vco ibias_vco 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
@HOLDS@
vvx     vx 0 0.6

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Static levels through kit buffers. The swept code is split into bits by
* behavioural sources outside the block.
vcode   code 0 0
bc5     c5_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc4     c4_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc3     c3_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bc2     c2_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bc1     c1_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bc0     c0_raw 0 v = @VDD@ * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))
vup     up_raw 0 @VDD@
vden    den_raw 0 @VDD@
xc5     c5 c5_raw vdd 0 sg13g2_buf_2
xc4     c4 c4_raw vdd 0 sg13g2_buf_2
xc3     c3 c3_raw vdd 0 sg13g2_buf_2
xc2     c2 c2_raw vdd 0 sg13g2_buf_2
xc1     c1 c1_raw vdd 0 sg13g2_buf_2
xc0     c0 c0_raw vdd 0 sg13g2_buf_2
xup     cp3_up up_raw vdd 0 sg13g2_buf_2
xen     en den_raw vdd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdac    cp3_up en c5 c4 c3 c2 c1 c0 vx iref3 ref vdd 0 cp3

* About a third of the code steps leave Newton stuck on the nanoamp nodes
* behind the switches and fall back to gmin stepping. Giving up after 20
* iterations and stepping gmin by 1000 at a time saves a fifth of the run.
.option gminfactor=1000 itl2=20

.control
@WRDATA_OPTIONS@
* every code at mid window, up then down
alter vup dc = @VDD@
dc vcode 0 63 1
wrdata up_600.dat v(code) i(vvx)
alter vup dc = 0
dc vcode 0 63 1
wrdata dn_600.dat v(code) i(vvx)

* window edges at three codes
alter vvx dc = 0.4
dc vcode 17 63 23
wrdata dn_400.dat v(code) i(vvx)
alter vvx dc = 0.8
dc vcode 17 63 23
wrdata dn_800.dat v(code) i(vvx)
alter vup dc = @VDD@
dc vcode 17 63 23
wrdata up_800.dat v(code) i(vvx)
alter vvx dc = 0.4
dc vcode 17 63 23
wrdata up_400.dat v(code) i(vvx)

* disabled at full code, both directions
alter vden dc = 0
alter vcode dc = 63
dc vvx 0.4 0.8 0.4
wrdata off_up.dat v(vx) i(vvx)
alter vup dc = 0
dc vvx 0.4 0.8 0.4
wrdata off_dn.dat v(vx) i(vvx)
rusage all
.endc
.end
