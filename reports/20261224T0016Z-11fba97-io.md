# Pad QA, run 20261224T0016Z-11fba97

## Unseen points

| pad | process | items | misses | worst source | worst error | at |
|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | mos_ff | 672 | 0 | !pad total | -2.849 pW (-0.235 %) | 1.425 V, 3.075 V, -34.0 degC |
| sg13g2_IOPadIn | mos_fs | 672 | 0 | !pad total | -1.634 pW (-0.299 %) | 1.425 V, 3.575 V, -34.0 degC |
| sg13g2_IOPadIn | mos_sf | 672 | 0 | !pad vdd | +13.4 pW (+0.256 %) | 1.425 V, 3.575 V, 66.0 degC |
| sg13g2_IOPadIn | mos_ss | 672 | 0 | !pad vdd | -0.2152 pW (-0.230 %) | 1.425 V, 3.325 V, -9.0 degC |
| sg13g2_IOPadIn | mos_tt | 672 | 0 | !pad total | -0.7711 pW (-0.264 %) | 1.425 V, 3.075 V, -34.0 degC |

## Libraries against direct runs

| corner | pad | state | source | written (pW) | direct (pW) | error |
|---|---|---|---|---|---|---|
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | vdd | 300.9282 | 300.7836 | +0.1446 pW (+0.048 %) |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.907e-05 pW |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | vdd | 203.9491 | 203.8898 | +0.05931 pW (+0.029 %) |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -1.196e-09 pW |
| typ_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | source | 4472.1936 | 4475.4158 | -3.222 pW (-0.072 %) |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | !pad | vdd | 961.5755 | 962.6293 | -1.054 pW (-0.109 %) |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.907e-05 pW |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | pad | vdd | 430.1584 | 430.6251 | -0.4667 pW (-0.108 %) |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -1.196e-09 pW |
| typ_1p5V_3p3V_25C | sg13g2_IOPadIn | pad | source | 4472.1936 | 4475.4158 | -3.222 pW (-0.072 %) |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | !pad | vdd | 1931.7125 | 1935.0736 | -3.361 pW (-0.174 %) |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | !pad | iovdd | 3.0938 | 3.0938 | -2.579e-05 pW |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | pad | vdd | 784.1360 | 784.1142 | +0.0218 pW (+0.003 %) |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -7.552e-06 pW |
| slow_1p08V_3p0V_125C | sg13g2_IOPadIn | pad | source | 19140.4071 | 19151.2634 | -10.86 pW (-0.057 %) |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | !pad | vdd | 3106.1517 | 3101.4087 | +4.743 pW (+0.153 %) |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | !pad | iovdd | 3.0938 | 3.0938 | -2.579e-05 pW |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | pad | vdd | 1186.9781 | 1187.0877 | -0.1096 pW (-0.009 %) |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -7.552e-06 pW |
| slow_1p35V_3p0V_125C | sg13g2_IOPadIn | pad | source | 19140.4071 | 19151.2634 | -10.86 pW (-0.057 %) |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | !pad | vdd | 663.9899 | 664.3712 | -0.3813 pW (-0.057 %) |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.383e-08 pW |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | pad | vdd | 347.4685 | 347.7453 | -0.2768 pW (-0.080 %) |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -4.813e-13 pW |
| fast_1p32V_3p6V_m40C | sg13g2_IOPadIn | pad | source | 974.1554 | 974.0509 | +0.1045 pW (+0.011 %) |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | !pad | vdd | 3188.0720 | 3182.5080 | +5.564 pW (+0.175 %) |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.383e-08 pW |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | pad | vdd | 913.4693 | 912.4916 | +0.9777 pW (+0.107 %) |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -4.813e-13 pW |
| fast_1p65V_3p6V_m40C | sg13g2_IOPadIn | pad | source | 974.1554 | 974.0509 | +0.1045 pW (+0.011 %) |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | vdd | 640.4661 | 640.5184 | -0.05228 pW (-0.008 %) |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.907e-05 pW |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | vdd | 200.9839 | 200.8830 | +0.1009 pW (+0.050 %) |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -1.196e-09 pW |
| sf_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | source | 4472.1936 | 4475.4158 | -3.222 pW (-0.072 %) |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | vdd | 274.8024 | 274.4373 | +0.3651 pW (+0.133 %) |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | iovdd | 0.0000 | 0.0000 | -1.907e-05 pW |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | !pad | source | 0.0000 | 0.0000 | +0 pW |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | vdd | 324.0197 | 323.9860 | +0.03372 pW (+0.010 %) |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | iovdd | 0.0000 | 0.0000 | -1.196e-09 pW |
| fs_1p2V_3p3V_25C | sg13g2_IOPadIn | pad | source | 4472.1936 | 4475.4158 | -3.222 pW (-0.072 %) |

## Terms at unseen points

| process | component | worst | points | at |
|---|---|---|---|---|
| mos_ff | gate | +0.419 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 gate, 116 degC, 1.675 V, 5.29e-09 A |
| mos_ff | gidl | -0.093 % | 438 | sg13_lv_pmos|4.75e-06|1.3e-07 gidl, -34 degC, 1.025 V, 1.54e-14 A |
| mos_ff | gidl_over | -0.134 % | 1904 | sg13_hv_pmos|4.65e-06|4.5e-07 gidl_over, -34 degC, 2.925 V, 1.675 V, 1.03e-12 A |
| mos_ff | junction | -0.287 % | 598 | sg13_hv_nmos|2.65e-06|4.5e-07 junction, 41 degC, 1.675 V, 2.74e-15 A |
| mos_ff | overlap | +0.272 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 overlap, -34 degC, 1.675 V, 2.27e-11 A |
| mos_ff | overlap_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_ff | reverse | +0.509 % | 320 | dpantenna|4.98e-06|6.4e-07 reverse, 66 degC, 3.675 V, 1e-16 A |
| mos_ff | sub | -0.435 % | 700 | sg13_lv_pmos|4.75e-06|1.3e-07 sub, -34 degC, 1.675 V, 1.28e-10 A |
| mos_ff | sub_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_fs | gate | +0.383 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 gate, -34 degC, 1.675 V, 1.09e-09 A |
| mos_fs | gidl | -0.087 % | 344 | sg13_lv_pmos|4.75e-06|1.3e-07 gidl, -34 degC, 1.675 V, 2.59e-11 A |
| mos_fs | gidl_over | -0.317 % | 1904 | sg13_hv_pmos|4.65e-06|4.5e-07 gidl_over, -34 degC, 2.925 V, 1.675 V, 7.54e-16 A |
| mos_fs | junction | -0.355 % | 597 | sg13_hv_nmos|2.65e-06|4.5e-07 junction, 16 degC, 1.675 V, 1.13e-15 A |
| mos_fs | overlap | +0.290 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 overlap, -34 degC, 1.675 V, 1.21e-11 A |
| mos_fs | overlap_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_fs | reverse | +0.509 % | 320 | dpantenna|4.98e-06|6.4e-07 reverse, 66 degC, 3.675 V, 1e-16 A |
| mos_fs | sub | -0.478 % | 700 | sg13_lv_pmos|4.75e-06|1.3e-07 sub, -34 degC, 1.675 V, 1.52e-12 A |
| mos_fs | sub_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_sf | gate | +0.364 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 gate, -34 degC, 1.675 V, 2.99e-10 A |
| mos_sf | gidl | -0.091 % | 401 | sg13_lv_pmos|4.75e-06|1.3e-07 gidl, -34 degC, 1.675 V, 3.73e-11 A |
| mos_sf | gidl_over | -0.184 % | 1904 | sg13_hv_pmos|4.65e-06|4.5e-07 gidl_over, -34 degC, 2.925 V, 1.675 V, 1.41e-13 A |
| mos_sf | junction | -0.572 % | 595 | sg13_hv_nmos|2.65e-06|4.5e-07 junction, -9 degC, 1.675 V, 4.64e-16 A |
| mos_sf | overlap | +0.327 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 overlap, -34 degC, 1.675 V, 3.45e-12 A |
| mos_sf | overlap_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_sf | reverse | +0.509 % | 320 | dpantenna|4.98e-06|6.4e-07 reverse, 66 degC, 3.675 V, 1e-16 A |
| mos_sf | sub | -0.448 % | 700 | sg13_lv_pmos|4.75e-06|1.3e-07 sub, -34 degC, 1.675 V, 3.35e-11 A |
| mos_sf | sub_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_ss | gate | +0.364 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 gate, -34 degC, 1.675 V, 1.57e-10 A |
| mos_ss | gidl | -0.085 % | 324 | sg13_lv_pmos|4.75e-06|1.3e-07 gidl, -34 degC, 1.675 V, 2.16e-11 A |
| mos_ss | gidl_over | +0.387 % | 1770 | sg13_hv_pmos|4.65e-06|4.5e-07 gidl_over, -34 degC, 3.675 V, 1.675 V, 9.11e-16 A |
| mos_ss | junction | -0.787 % | 594 | sg13_hv_nmos|2.65e-06|4.5e-07 junction, -34 degC, 1.675 V, 1.75e-16 A |
| mos_ss | overlap | +0.346 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 overlap, -34 degC, 1.675 V, 1.84e-12 A |
| mos_ss | overlap_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_ss | reverse | +0.509 % | 320 | dpantenna|4.98e-06|6.4e-07 reverse, 66 degC, 3.675 V, 1e-16 A |
| mos_ss | sub | -0.496 % | 650 | sg13_lv_pmos|4.75e-06|1.3e-07 sub, -34 degC, 1.675 V, 2.52e-13 A |
| mos_ss | sub_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_tt | gate | +0.368 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 gate, -34 degC, 1.675 V, 5.7e-10 A |
| mos_tt | gidl | -0.089 % | 370 | sg13_lv_pmos|4.75e-06|1.3e-07 gidl, -34 degC, 1.675 V, 3.11e-11 A |
| mos_tt | gidl_over | -0.236 % | 1904 | sg13_hv_pmos|4.65e-06|4.5e-07 gidl_over, -34 degC, 2.925 V, 1.675 V, 1.79e-14 A |
| mos_tt | junction | -0.446 % | 596 | sg13_hv_nmos|2.65e-06|4.5e-07 junction, 16 degC, 1.675 V, 1.15e-15 A |
| mos_tt | overlap | +0.308 % | 238 | sg13_lv_nmos|2.75e-06|1.3e-07 overlap, -34 degC, 1.675 V, 6.46e-12 A |
| mos_tt | overlap_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |
| mos_tt | reverse | +0.509 % | 320 | dpantenna|4.98e-06|6.4e-07 reverse, 66 degC, 3.675 V, 1e-16 A |
| mos_tt | sub | -0.461 % | 700 | sg13_lv_pmos|4.75e-06|1.3e-07 sub, -34 degC, 1.675 V, 8.18e-12 A |
| mos_tt | sub_over | +0.000 % | 0 | zero in the tables; no swept current above 1e-16 A |

## Kit comparison

```
iokit comparison at typ_1p2V_3p3V_25C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
iokit sg13g2_IOPadIn/typ_1p2V_3p3V_25C: pad&p2c on vdd: shipped 209.155 pW, written 203.949 pW (-2.49 %), state pad
iokit sg13g2_IOPadIn/typ_1p2V_3p3V_25C: !pad&!p2c on vdd: shipped 306.047 pW, written 300.928 pW (-1.67 %), state !pad
iokit sg13g2_IOPadIn/typ_1p2V_3p3V_25C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/typ_1p2V_3p3V_25C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/typ_1p2V_3p3V_25C: 2 of 2 pairs, median |error| 2.08 % (limit 50 %), worst -2.49 % at pad&p2c on vdd
iokit comparison at typ_1p5V_3p3V_25C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p5V_3p3V_25C.lib
iokit sg13g2_IOPadIn/typ_1p5V_3p3V_25C: pad&p2c on vdd: shipped 438.851 pW, written 430.158 pW (-1.98 %), state pad
iokit sg13g2_IOPadIn/typ_1p5V_3p3V_25C: !pad&!p2c on vdd: shipped 970.853 pW, written 961.575 pW (-0.96 %), state !pad
iokit sg13g2_IOPadIn/typ_1p5V_3p3V_25C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/typ_1p5V_3p3V_25C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/typ_1p5V_3p3V_25C: 2 of 2 pairs, median |error| 1.47 % (limit 50 %), worst -1.98 % at pad&p2c on vdd
iokit comparison at slow_1p08V_3p0V_125C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib
iokit sg13g2_IOPadIn/slow_1p08V_3p0V_125C: pad&p2c on vdd: shipped 788.379 pW, written 784.136 pW (-0.54 %), state pad
iokit sg13g2_IOPadIn/slow_1p08V_3p0V_125C: !pad&!p2c on vdd: shipped 1939.340 pW, written 1931.713 pW (-0.39 %), state !pad
iokit sg13g2_IOPadIn/slow_1p08V_3p0V_125C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/slow_1p08V_3p0V_125C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/slow_1p08V_3p0V_125C: 2 of 2 pairs, median |error| 0.47 % (limit 50 %), worst -0.54 % at pad&p2c on vdd
iokit comparison at slow_1p35V_3p0V_125C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p35V_3p0V_125C.lib
iokit sg13g2_IOPadIn/slow_1p35V_3p0V_125C: pad&p2c on vdd: shipped 1193.750 pW, written 1186.978 pW (-0.57 %), state pad
iokit sg13g2_IOPadIn/slow_1p35V_3p0V_125C: !pad&!p2c on vdd: shipped 3108.070 pW, written 3106.152 pW (-0.06 %), state !pad
iokit sg13g2_IOPadIn/slow_1p35V_3p0V_125C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/slow_1p35V_3p0V_125C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/slow_1p35V_3p0V_125C: 2 of 2 pairs, median |error| 0.31 % (limit 50 %), worst -0.57 % at pad&p2c on vdd
iokit comparison at fast_1p32V_3p6V_m40C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib
iokit sg13g2_IOPadIn/fast_1p32V_3p6V_m40C: pad&p2c on vdd: shipped 354.116 pW, written 347.468 pW (-1.88 %), state pad
iokit sg13g2_IOPadIn/fast_1p32V_3p6V_m40C: !pad&!p2c on vdd: shipped 670.739 pW, written 663.990 pW (-1.01 %), state !pad
iokit sg13g2_IOPadIn/fast_1p32V_3p6V_m40C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/fast_1p32V_3p6V_m40C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/fast_1p32V_3p6V_m40C: 2 of 2 pairs, median |error| 1.44 % (limit 50 %), worst -1.88 % at pad&p2c on vdd
iokit comparison at fast_1p65V_3p6V_m40C: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p65V_3p6V_m40C.lib
iokit sg13g2_IOPadIn/fast_1p65V_3p6V_m40C: pad&p2c on vdd: shipped 922.445 pW, written 913.469 pW (-0.97 %), state pad
iokit sg13g2_IOPadIn/fast_1p65V_3p6V_m40C: !pad&!p2c on vdd: shipped 3192.460 pW, written 3188.072 pW (-0.14 %), state !pad
iokit sg13g2_IOPadIn/fast_1p65V_3p6V_m40C: finding: pad&p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/fast_1p65V_3p6V_m40C: finding: !pad&!p2c: shipped 0 on iovdd, not paired
iokit sg13g2_IOPadIn/fast_1p65V_3p6V_m40C: 2 of 2 pairs, median |error| 0.56 % (limit 50 %), worst -0.97 % at pad&p2c on vdd
```
