* c2r_hold: vudra_c2r_1 holding Y high and low for 10 ms with A and B apart
* ----------------------------------------------------------------------------
* c2r_hold.sp    hold levels of the C-element
* ----------------------------------------------------------------------------

* Each window opens with the input edge that leaves A and B apart, so the
* charge sharing at that edge is inside the window, and ends when the next
* edge starts. The time step may grow to 1 us while the inputs are static.

* The edges take the fastest slew of the Liberty grid (10 ps from 20 to 80 %)
* and Y its smallest load, where the input edge couples most into Y.

* With the default trapezoidal rule and tolerances the large steps leave Y
* ringing before an edge and step over the coupling peak, and the hold low
* levels read 30 to 55 % under a run stepped at 1 ps around the edges. Gear
* integration with the tolerances below agrees with that run within 0.001 of
* vdd, for about 1.7 times the CPU time.
.option method=gear reltol=1e-4 trtol=1

* timing
.param ramp   = 16.7p
.param hold   = 10m
.param settle = 20n
.param open1  = 50n
.param close1 = {open1 + hold}
.param open2  = {close1 + settle}
.param close2 = {open2 + hold}
.param open3  = {close2 + settle}
.param close3 = {open3 + hold}
.param open4  = {close3 + settle}
.param close4 = {open4 + hold}
.param stop   = {close4 + 1u}
.csparam open1  = {open1}
.csparam close1 = {close1}
.csparam open2  = {open2}
.csparam close2 = {close2}
.csparam open3  = {open3}
.csparam close3 = {close3}
.csparam open4  = {open4}
.csparam close4 = {close4}
.csparam stop   = {stop}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs: reset, Y up, then the four hold windows
vreset reset_b 0 pwl(0 0 5n 0 {5n + ramp} {vdd})
va a 0 pwl(0 0 10n 0 {10n + ramp} {vdd}
+               {close1} {vdd} {close1 + ramp} 0
+               {open2} 0 {open2 + ramp} {vdd}
+               {open3} {vdd} {open3 + ramp} 0)
vb b 0 pwl(0 0 30n 0 {30n + ramp} {vdd}
+               {open1} {vdd} {open1 + ramp} 0
+               {close2} 0 {close2 + ramp} {vdd}
+               {close3} {vdd} {close3 + ramp} 0
+               {open4} 0 {open4 + ramp} {vdd})

* cell and load
xdut a b reset_b vgnd vgnd vpwr vpwr y vudra_c2r_1
cload y 0 0.5f

.control
tran 1n $&stop 0 1u

let supply = v(vpwr)[0]

* The window ends go to meas as vectors, because $& rounds a value to six
* digits, which moves an end past the next edge.

* high, B falling
meas tran level1 min v(y) from=open1 to=close1
let frac = level1 / supply
echo "high_min_frac = $&frac"

* low, A rising
meas tran level2 max v(y) from=open2 to=close2
let frac = level2 / supply
echo "low_max_frac = $&frac"

* high, A falling
meas tran level3 min v(y) from=open3 to=close3
let frac = level3 / supply
echo "high_min_frac = $&frac"

* low, B rising
meas tran level4 max v(y) from=open4 to=close4
let frac = level4 / supply
echo "low_max_frac = $&frac"
.endc
.end
