# Liberty sample

`culm_typ_1p20V_25C.lib` holds sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1 and
sg13g2_slgcp_1 at typ_1p20V_25C, with leakage_power values from the surrogate at mos_tt, 1.2 V
and 25 °C. It is a generated file, a copy of
`build/lib/culm_typ_1p20V_25C.lib` as these commands write it:

    make -j2              # culm sweep, culm reference, culm write, culm merge
    cp build/lib/culm_typ_1p20V_25C.lib liberty/

The file's comments name the command that merged it and, in each cell, the sweep run of the
device tables.
`signoff run signoff/culm.toml` compares it with a fresh build in its `rebuilt` check.
