* c2r_hold: vudra_c2r_1 holding Y high and low for 10 ms with A and B apart
* ----------------------------------------------------------------------------
* c2r_hold.sp    hold levels of the C-element
* ----------------------------------------------------------------------------

* Each window opens with the input edge that leaves A and B apart, so the
* charge sharing at that edge is inside the window, and ends when the next
* edge starts. The time step may grow to 1 us while the inputs are static.

* The windows are found from the simulated input edges, and each level and
* the printed window_ms are read over the same time points, so a shorter hold
* shows in window_ms whether it is set in the timing or in the measurement.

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
.csparam stop = {stop}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* inputs: reset, Y up, then the four hold windows
vreset reset_b 0 pwl(0 0 5n 0 {5n + ramp} {vdd})
va a 0 pwl(0 0 10n 0 {10n + ramp} {vdd}
+               {close1} {vdd} {close1 + ramp} 0
+               {open2} 0 {open2 + ramp} {vdd}
+               {open3} {vdd} {open3 + ramp} 0
+               {close4} 0 {close4 + ramp} {vdd})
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
let high   = 0.99 * supply
let low    = 0.01 * supply
let index  = vector(length(time))

* A window runs from the last time point before its opening edge leaves the
* rail to the last one before its closing edge does. meas rounds a time to
* seven digits (up to 5 ns at 40 ms), so each edge start is taken among the
* points within 10 ns of the measured crossing.

* edge starts
meas tran open1_at when v(b)=high fall=1
let open1  = vecmax((index + 1) * (abs(time - open1_at) lt 10n) * (v(b) ge high)) - 1
meas tran close1_at when v(a)=high fall=1
let close1 = vecmax((index + 1) * (abs(time - close1_at) lt 10n) * (v(a) ge high)) - 1
meas tran open2_at when v(a)=low rise=2
let open2  = vecmax((index + 1) * (abs(time - open2_at) lt 10n) * (v(a) le low)) - 1
meas tran close2_at when v(b)=low rise=2
let close2 = vecmax((index + 1) * (abs(time - close2_at) lt 10n) * (v(b) le low)) - 1
meas tran open3_at when v(a)=high fall=2
let open3  = vecmax((index + 1) * (abs(time - open3_at) lt 10n) * (v(a) ge high)) - 1
meas tran close3_at when v(b)=high fall=2
let close3 = vecmax((index + 1) * (abs(time - close3_at) lt 10n) * (v(b) ge high)) - 1
meas tran open4_at when v(b)=low rise=3
let open4  = vecmax((index + 1) * (abs(time - open4_at) lt 10n) * (v(b) le low)) - 1
meas tran close4_at when v(a)=low rise=3
let close4 = vecmax((index + 1) * (abs(time - close4_at) lt 10n) * (v(a) le low)) - 1

* An edge that is not found gives -1, and nutmeg clamps an index out of range
* without an error, so nothing is printed unless the ends are in order.
let order = (open1 gt 0) * (close1 gt open1) * (open2 gt close1) * (close2 gt open2)
+         * (open3 gt close2) * (close3 gt open3) * (open4 gt close3) * (close4 gt open4)
if order
  let windows = vector(4)

  * high, B falling
  let span = time[open1, close1]
  let frac = vecmin(v(y)[open1, close1]) / supply
  let windows[0] = vecmax(span) - vecmin(span)
  echo "high_min_frac = $&frac"

  * low, A rising
  let span = time[open2, close2]
  let frac = vecmax(v(y)[open2, close2]) / supply
  let windows[1] = vecmax(span) - vecmin(span)
  echo "low_max_frac = $&frac"

  * high, A falling
  let span = time[open3, close3]
  let frac = vecmin(v(y)[open3, close3]) / supply
  let windows[2] = vecmax(span) - vecmin(span)
  echo "high_min_frac = $&frac"

  * low, B rising
  let span = time[open4, close4]
  let frac = vecmax(v(y)[open4, close4]) / supply
  let windows[3] = vecmax(span) - vecmin(span)
  echo "low_max_frac = $&frac"

  let window = vecmin(windows) * 1000
  echo "window_ms = $&window"
else
  echo "error: the input edges of the hold windows were not found in order"
end
.endc
.end
