* cp3_dac: CP3 current into vx at every code, both directions, three vx levels
@INCLUDES@
* ----------------------------------------------------------------------------
* Supply, reference current and held vx
* ----------------------------------------------------------------------------
vdd     vdd 0 @VDD@
iref    vdd iref3 1u
vvx     vx 0 0.6

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Static levels through 1 kohm, about the drive of a kit buffer. The swept
* code is split into bits by behavioural sources outside the block.
vcode   code 0 0
bc5     c5_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bc4     c4_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bc3     c3_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bc2     c2_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bc1     c1_raw 0 v = @VDD@ * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bc0     c0_raw 0 v = @VDD@ * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))
vup     up_raw 0 @VDD@
ven     en_raw 0 @VDD@
rc5     c5_raw c5 1k
rc4     c4_raw c4 1k
rc3     c3_raw c3 1k
rc2     c2_raw c2 1k
rc1     c1_raw c1 1k
rc0     c0_raw c0 1k
rup     up_raw cp3_up 1k
ren     en_raw en 1k

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdac    cp3_up en c5 c4 c3 c2 c1 c0 vx iref3 vdd 0 cp3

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
alter ven dc = 0
alter vcode dc = 63
dc vvx 0.4 0.8 0.4
wrdata off_up.dat v(vx) i(vvx)
alter vup dc = 0
dc vvx 0.4 0.8 0.4
wrdata off_dn.dat v(vx) i(vvx)
.endc
.end
