* ----------------------------------------------------------------------------
* vudra_tapvpwrvgnd_1.cdl    schematic of the well tap
* ----------------------------------------------------------------------------
.SUBCKT vudra_tapvpwrvgnd_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS vudra_tapvpwrvgnd_1
