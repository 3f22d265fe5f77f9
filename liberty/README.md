# Liberty samples

The samples here are generated files, copies of libraries that `make` writes. Do not edit them.

| sample | cells | values | copy of |
|---|---|---|---|
| `culm_typ_1p20V_25C.lib` | the six release cells | the surrogate at mos_tt, 1.2 V, 25 °C | `build/lib/culm_typ_1p20V_25C.lib` |
| `culm_sf_1p20V_25C.lib` | the six release cells | the surrogate at mos_sf, 1.2 V, 25 °C | `build/lib/culm_sf_1p20V_25C.lib` |
| `culm_io_typ_1p2V_3p3V_25C.lib` | sg13g2_IOPadIn | the pad surrogate at mos_tt, 1.2 V core, 3.3 V IO, 25 °C | `build/io/lib/culm_io_typ_1p2V_3p3V_25C.lib` |

To write them again, build and copy:

    make -j2              # culm sweep, reference, capacitance, write and merge; culm pad-sweep and pad-write
    cp build/lib/culm_typ_1p20V_25C.lib build/lib/culm_sf_1p20V_25C.lib liberty/
    cp build/io/lib/culm_io_typ_1p2V_3p3V_25C.lib liberty/

Each file's first comment names the command that wrote it. The comments inside name the sweep
run of the device tables and the run that wrote the values. `signoff run signoff/culm.toml`
compares the two core samples with a fresh build in its `rebuilt` check, and `signoff run
signoff/culm_io.toml` does the same for the IO sample.
