* c2r_reset: vudra_c2r_1 cleared by RESET_B from Y high
* ----------------------------------------------------------------------------
* c2r_reset.sp    reset time of the C-element
* ----------------------------------------------------------------------------

* RESET_B falls three times with Y high: with A and B high, then held with
* A high and B low, then held with A low and B high. Each time runs from
* RESET_B at vdd/2 to Y at 0.1 vdd. The edges take the middle slew of the
* Liberty grid (0.12 ns from 20 to 80 %) and Y its middle load.

* A 50 ps step gave the times of a 1 ps run within 0.1 % (schematic, ss).

* timing
.param ramp   = 0.2n
.param step   = 50p
.param start  = 5n
.param reset1 = 50n
.param reset2 = 150n
.param reset3 = 250n
.param stop   = 300n
.csparam step   = {step}
.csparam stop   = {stop}
.csparam half   = {vdd / 2}
.csparam low    = {0.1 * vdd}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs
vreset reset_b 0 pwl(0 0 {start} 0 {start + ramp} {vdd}
+                    {reset1} {vdd} {reset1 + ramp} 0 {reset1 + 30n} 0 {reset1 + 30n + ramp} {vdd}
+                    {reset2} {vdd} {reset2 + ramp} 0 {reset2 + 30n} 0 {reset2 + 30n + ramp} {vdd}
+                    {reset3} {vdd} {reset3 + ramp} 0)
va a 0 pwl(0 0 10n 0 {10n + ramp} {vdd}
+          {reset2 + 60n} {vdd} {reset2 + 60n + ramp} 0)
vb b 0 pwl(0 0 20n 0 {20n + ramp} {vdd}
+          {reset1 + 60n} {vdd} {reset1 + 60n + ramp} 0
+          {reset2 + 40n} 0 {reset2 + 40n + ramp} {vdd})

* cell and load
xdut a b reset_b vgnd vgnd vpwr vpwr y vudra_c2r_1
cload y 0 0.006p

.control
tran $&step $&stop 0 $&step

* A and B high
meas tran time1 trig v(reset_b) val=half fall=1 targ v(y) val=low fall=1
let delay = time1 * 1e9
echo "time_ns = $&delay"

* A high, B low
meas tran time2 trig v(reset_b) val=half fall=2 targ v(y) val=low fall=2
let delay = time2 * 1e9
echo "time_ns = $&delay"

* A low, B high
meas tran time3 trig v(reset_b) val=half fall=3 targ v(y) val=low fall=3
let delay = time3 * 1e9
echo "time_ns = $&delay"
.endc
.end
