Culm core input capacitance of @CELL@ at mos_@PROCESS@

* load the same process corner for both device classes, the resistors and the diodes
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerMOShv.lib mos_@PROCESS@
.lib cornerRES.lib res_typ
.include diodes.lib

* define each core input's stage, flattened from the kit's netlist
@SUBCIRCUITS@

* drive the rails and each copy's held and measured pins
* The loop below alters the rails, the held levels and the measured pins' PWL per point.
@SOURCES@

* place one copy of its stage per measured pin
@COPIES@

* set solver options
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10

* define supplies, temperatures and each measured source's PWL times and 0/1 levels
@VECTORS@
save @SAVES@

* loop over (core, IO, T) points
foreach pi @POINT_INDEXES@
  let tc = temps[$pi]
  option temp = $&tc
  let vc = cores[$pi]
  let vi = ios[$pi]
@RAILS@

* set each held level and each measured PWL at this point's supplies
@HELD@
  tran @TSTEP@ @TSTOP@ 0 @TMAX@

* integrate each measured pin's current over its two windows, A s
* read the current at the end of the hold and of each window, and a quarter of each earlier, A
@MEASURES@

* print the point as read
  let pt_k{$pi} = tc
  let pv_k{$pi} = vc
  let pio_k{$pi} = vi
  print pt_k{$pi} pv_k{$pi} pio_k{$pi}
  destroy all
end
quit
.endc
.end
