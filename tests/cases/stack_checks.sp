Culm test case: two-high off stacks and one off NMOS against the surrogate

* load the typical models
.lib cornerMOSlv.lib mos_tt

* stack two off NMOS from 1.2 V to 0, gates and bulks at 0
VN ntop 0 1.2
XN1 ntop 0 nmid 0 sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN2 nmid 0 0 0 sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1

* stack two off PMOS from VDD to 0, gates and bulks at VDD
VP vddp 0 1.2
XP1 pmid vddp vddp vddp sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XP2 0 vddp pmid vddp sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1

* place one off NMOS with its drain at 1.425 V
VS nsingle 0 1.425
XS nsingle 0 0 0 sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1

* set solver options as the device sweeps do
.option gmin=1e-15 abstol=1e-16 reltol=1e-4 vntol=1e-9

.control
set noaskquit
set numdgt=10
set num_threads=1

* print the current each source delivers at 25 and 125 degC, and the single device at 66 degC
option temp = 25
op
let stack_n_t25 = -i(vn)
let stack_p_t25 = -i(vp)
print stack_n_t25 stack_p_t25
destroy all
option temp = 125
op
let stack_n_t125 = -i(vn)
let stack_p_t125 = -i(vp)
print stack_n_t125 stack_p_t125
destroy all
option temp = 66
op
let single_n_t66 = -i(vs)
print single_n_t66
quit
.endc
.end
