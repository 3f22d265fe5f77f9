Culm pin capacitance of @CELL@ at mos_@PROCESS@

* load the process corner's models and the cells
.lib cornerMOSlv.lib mos_@PROCESS@
.include @NETLIST@

* drive the rails and each copy's own inputs
* The loop below alters the PWL levels per supply.
VVDD VDD 0 dc 0
VVSS VSS 0 dc 0
@SOURCES@

* place one copy of the cell per input pin
@COPIES@

* set solver options
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10

* define supplies, temperatures and each source's PWL times and 0/1 levels
@VECTORS@
save @SAVES@

* loop over (V, T) points
foreach pi @POINT_INDEXES@
  let tc = temps[$pi]
  option temp = $&tc
  let vc = supplies[$pi]
  alter VVDD dc = $&vc

* set each source's PWL at this supply
@ALTERS@
  tran @TSTEP@ @TSTOP@ 0 @TMAX@

* integrate each measured pin's current over its two windows, A s
* read the current at the end of the hold and of each window, and a quarter of each earlier, A
@MEASURES@

* print the point's temperature and supply as read
  let pt_k{$pi} = tc
  let pv_k{$pi} = vc
  print pt_k{$pi} pv_k{$pi}
  destroy all
end
quit
.endc
.end
