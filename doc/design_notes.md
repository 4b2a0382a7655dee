# Kakvec design notes

## Device thresholds

We measured the threshold of each device flavour with a one-device operating point before sizing (W = 4 um, L = 1 um, |Vgs| = |Vds| = 0.6 V, source at its rail, BSIM `vth` read back). The last three rows put the source at 0.8 V with the body at ground, which is where the booster and CMFB pairs sit. The table is what findings 2 and 3 of the design review rest on.

| flavour | tt, 27 C | ss, -20 C | ff, 85 C |
|---|---|---|---|
| nfet_01v8 | 0.594 V | 0.652 V | 0.527 V |
| nfet_01v8_lvt | 0.485 V | 0.547 V | 0.412 V |
| nfet_g5v0d10v5 | 0.812 V | 0.904 V | 0.706 V |
| pfet_01v8 | -1.014 V | -1.098 V | -0.913 V |
| pfet_01v8_lvt | -0.442 V | -0.631 V | -0.231 V |
| pfet_01v8_hvt | -1.079 V | -1.177 V | -0.964 V |
| pfet_g5v0d10v5 | -0.966 V | -1.108 V | -0.801 V |
| nfet_01v8, Vsb = 0.8 V | 0.760 V | 0.814 V | 0.697 V |
| nfet_01v8_lvt, Vsb = 0.8 V | 0.619 V | 0.679 V | 0.551 V |
| nfet_g5v0d10v5, Vsb = 0.8 V | 1.066 V | 1.157 V | 0.963 V |

The run is `make thresholds` (deck `benches/thresholds.sp`).
