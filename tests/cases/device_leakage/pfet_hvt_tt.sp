* pfet_01v8_hvt W 0.42 / L 0.15 um off at tt_025C_1v80, plain operating point
* ----------------------------------------------------------------------------
* pfet_hvt_tt.sp    reference for tools/device_leakage.py
* ----------------------------------------------------------------------------

* The test writes the tt section of the kit library into models.spice.
.include models.spice
.temp 25
.option gmin=1e-15

* terminals
vgate   gate   0 1.8
vsource source 0 1.8
vbody   body   0 1.8
vdrain  drain  0 0
xdevice drain gate source body sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
op
let body    = -i(vbody) * 1e12
let channel = -i(vsource) * 1e12
print body channel
.endc
.end
