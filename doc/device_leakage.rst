.. Written by tools/device_leakage.py from template/sky130.devices; do not edit.

Device leakage
==============

Every device is biased off with full drain voltage, a pfet with gate, source
and body at vdd and drain at 0 V, and an nfet with gate, source and body at
0 V and drain at vdd. The body columns give the drain-to-body current
measured at the body terminal, which for a pfet is gate-induced drain
leakage, and the channel columns give the current measured at the source
terminal, in pA at tt_025C_1v80 (tt) and ss_100C_1v60 (ss).

===============================  ======  ======  =======  ==========  =======  ==========
Model                            W (um)  L (um)  tt body  tt channel  ss body  ss channel
===============================  ======  ======  =======  ==========  =======  ==========
sky130_fd_pr__pfet_01v8_hvt      1.10    0.15    1.48     0.00458     0.259    0.455
sky130_fd_pr__nfet_01v8          0.55    0.15    0.0119   0.0741      0.0135   2.86
sky130_fd_pr__pfet_01v8_hvt      0.42    0.15    2.26     0.00236     0.605    0.068
sky130_fd_pr__pfet_01v8_hvt      0.55    0.15    1.43     0.00556     0.377    0.352
sky130_fd_pr__pfet_01v8_hvt      1.00    0.15    1.51     0.00457     0.258    0.434
sky130_fd_pr__nfet_01v8          0.42    0.15    0.0118   0.0302      0.0116   0.095
sky130_fd_pr__special_nfet_01v8  0.36    0.15    0.0118   0.0406      0.0117   0.321
sky130_fd_pr__pfet_01v8_hvt      0.42    1.00    0.684    1.73e-06    0.161    0.00147
sky130_fd_pr__pfet_01v8_hvt      0.55    1.00    1.01     4.34e-07    0.266    0.000216
sky130_fd_pr__nfet_01v8          0.42    1.00    0.0119   0.0867      0.0116   3.24
===============================  ======  ======  =======  ==========  =======  ==========
