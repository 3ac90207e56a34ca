* tap_rails: DC current between the rails of the extracted vudra_tapvpwrvgnd_1
* ----------------------------------------------------------------------------
* tap_rails.sp    rail-to-rail current of the well tap
* ----------------------------------------------------------------------------
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xtap vgnd vpwr vudra_tapvpwrvgnd_1

.control
op
let rail_current = abs(vpwr#branch) * 1e12
echo "rail_current_pa = $&rail_current"
.endc
.end
