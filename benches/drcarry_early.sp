* drcarry_early: vudra_drcarry_1 valid from A under P false, spacer after P and CI
* ----------------------------------------------------------------------------
* drcarry_early.sp    early evaluation and return of the carry gate
* ----------------------------------------------------------------------------

* Two cycles run with P false and CI arriving last. In the first, P_F rises
* ahead of A_T and CO_T goes valid, CI_F follows, then A and P return ahead
* of CI. In the second, A_F rises ahead of P_F and CO_F goes valid, CI_T
* follows and returns first, then A and P return. A returns ahead of P in
* both, as it does behind a propagate gate, so the keeper alone holds CO
* while the last of P and CI is still valid.

* Each cycle prints, on the rail that goes valid:
*   early_ns        later of P and A at vdd/2 to CO at vdd/2
*   ci_frac         higher CI rail at that instant, share of vdd
*   hold_min_frac   lowest CO from the first return edge to the last one
*   release_ns      later of P and CI at vdd/2 to CO falling through vdd/2
*   other_max_frac  highest level of the other CO rail over the cycle

* The edges take the middle slew of the Liberty grid (0.12 ns from 20 to
* 80 %) and CO its middle load. A 20 ps step gave every figure of a 2 ps
* run within 0.05 % (schematic, ss).

* timing
.param ramp   = 0.2n
.param step   = 20p
.param skew   = 0.5n
.param arrive = 3n
.param cycle1 = 5n
.param cycle2 = 25n
.param stop   = 45n
.csparam step   = {step}
.csparam stop   = {stop}
.csparam half   = {vdd / 2}
.csparam start1 = {cycle1 - 1n}
.csparam end1   = {cycle2 - 1n}
.csparam start2 = {cycle2 - 1n}
.csparam end2   = {stop}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* cycle 1: P_F, A_T, CI_F up; A_T, P_F down; CI_F down
* cycle 2: A_F, P_F, CI_T up; CI_T down; A_F, P_F down
vp_f p_f 0 pwl(0 0 {cycle1} 0 {cycle1 + ramp} {vdd}
+              {cycle1 + 7n + skew} {vdd} {cycle1 + 7n + skew + ramp} 0
+              {cycle2 + skew} 0 {cycle2 + skew + ramp} {vdd}
+              {cycle2 + 10n + skew} {vdd} {cycle2 + 10n + skew + ramp} 0)
va_t a_t 0 pwl(0 0 {cycle1 + skew} 0 {cycle1 + skew + ramp} {vdd}
+              {cycle1 + 7n} {vdd} {cycle1 + 7n + ramp} 0)
va_f a_f 0 pwl(0 0 {cycle2} 0 {cycle2 + ramp} {vdd}
+              {cycle2 + 10n} {vdd} {cycle2 + 10n + ramp} 0)
vci_f ci_f 0 pwl(0 0 {cycle1 + arrive} 0 {cycle1 + arrive + ramp} {vdd}
+                {cycle1 + 11n} {vdd} {cycle1 + 11n + ramp} 0)
vci_t ci_t 0 pwl(0 0 {cycle2 + arrive} 0 {cycle2 + arrive + ramp} {vdd}
+                {cycle2 + 7n} {vdd} {cycle2 + 7n + ramp} 0)
vp_t p_t 0 0

* cell and load
xdut a_f a_t ci_f ci_t p_f p_t vgnd vgnd vpwr vpwr co_f co_t vudra_drcarry_1
cload_f co_f 0 0.006p
cload_t co_t 0 0.006p

.control
tran $&step $&stop 0 $&step
let supply = v(vpwr)[0]

* The window end is not called last, because meas reads to=last as time 0
* and returns the level there without a warning.

* cycle 1, CO_T valid
meas tran up_p when v(p_f)=half rise=1
meas tran up_a when v(a_t)=half rise=1
let later = up_p
if up_a gt up_p
  let later = up_a
end
meas tran valid when v(co_t)=half rise=1
meas tran level_t find v(ci_t) at=valid
meas tran level_f find v(ci_f) at=valid
let early = (valid - later) * 1e9
let level = level_t
if level_f gt level_t
  let level = level_f
end
let frac = level / supply
echo "early_ns = $&early"
echo "ci_frac = $&frac"

meas tran down_a when v(a_t)=half fall=1
meas tran down_p when v(p_f)=half fall=1
meas tran down_ci when v(ci_f)=half fall=1
let opening = down_a
if down_p lt opening
  let opening = down_p
end
if down_ci lt opening
  let opening = down_ci
end
let closing = down_p
if down_ci gt down_p
  let closing = down_ci
end
meas tran lowest min v(co_t) from=opening to=closing
meas tran spacer when v(co_t)=half fall=1
let frac = lowest / supply
let release = (spacer - closing) * 1e9
echo "hold_min_frac = $&frac"
echo "release_ns = $&release"
meas tran highest max v(co_f) from=start1 to=end1
let frac = highest / supply
echo "other_max_frac = $&frac"

* cycle 2, CO_F valid
meas tran up_p when v(p_f)=half rise=2
meas tran up_a when v(a_f)=half rise=1
let later = up_p
if up_a gt up_p
  let later = up_a
end
meas tran valid when v(co_f)=half rise=1
meas tran level_t find v(ci_t) at=valid
meas tran level_f find v(ci_f) at=valid
let early = (valid - later) * 1e9
let level = level_t
if level_f gt level_t
  let level = level_f
end
let frac = level / supply
echo "early_ns = $&early"
echo "ci_frac = $&frac"

meas tran down_ci when v(ci_t)=half fall=1
meas tran down_a when v(a_f)=half fall=1
meas tran down_p when v(p_f)=half fall=2
let opening = down_a
if down_p lt opening
  let opening = down_p
end
if down_ci lt opening
  let opening = down_ci
end
let closing = down_p
if down_ci gt down_p
  let closing = down_ci
end
meas tran lowest min v(co_f) from=opening to=closing
meas tran spacer when v(co_f)=half fall=1
let frac = lowest / supply
let release = (spacer - closing) * 1e9
echo "hold_min_frac = $&frac"
echo "release_ns = $&release"
meas tran highest max v(co_t) from=start2 to=end2
let frac = highest / supply
echo "other_max_frac = $&frac"
.endc
.end
