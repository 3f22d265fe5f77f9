# Liberty sample

`culm_typ_1p20V_25C.lib`: sg13g2_dfrbp_1 at typ_1p20V_25C, leakage_power values from direct
ngspice runs. Generated file: a copy of `build/lib/culm_typ_1p20V_25C.lib` as written by

    make                  # culm reference, culm write, culm merge (see Makefile)
    cp build/lib/culm_typ_1p20V_25C.lib liberty/

The file's own comments name the command that merged it and the reference run that made the
values. `signoff run signoff/culm.toml` compares it with a fresh build (its `rebuilt` check).
