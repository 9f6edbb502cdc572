* ----------------------------------------------------------------------------
* datasheet_unknown_device.spice: a device with no area rule
* ----------------------------------------------------------------------------
.subckt odd a vss
XD1  a vss dantenna w=1u l=1u
.ends odd
