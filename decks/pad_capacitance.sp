Culm pin capacitance of @CELL@ at mos_@PROCESS@

* load the same process corner for both device classes, the resistors and the diodes
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerMOShv.lib mos_@PROCESS@
.lib cornerRES.lib res_typ
.include diodes.lib

* define the pad, flattened from the kit's netlist
.subckt culm_pad @PORTS@
@NETLIST@
.ends

* drive the rails and each copy's held and measured pins
* The loop below alters the rails, the held levels and the measured levels per point and step.
@SOURCES@

* place one copy of the pad per measured pin
@COPIES@

* set solver options
* Run gmin far below the diodes' attoampere currents and the pad's own abstol, as the pad leakage decks do.
* Step no input on the core supply, since with one a few millivolts below its level shifter's
* trip point Newton, gmin stepping and source stepping fail at any gmin up to 1e-12 S and abstol
* up to 1e-12 A.
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10

* define core supplies, IO supplies and temperatures
@VECTORS@

* loop over (core, IO, T) points
foreach pi @POINT_INDEXES@
  let tc = temps[$pi]
  option temp = $&tc
  let vc = cores[$pi]
  let vi = ios[$pi]
@RAILS@

* set each held level at this point's supplies
@HELD@

* print the point as read
  let pt_k{$pi} = tc
  let pv_k{$pi} = vc
  let pio_k{$pi} = vi
  print pt_k{$pi} pv_k{$pi} pio_k{$pi}

* step each measured pin in turn over its swing, reading the held inputs and the pin at the
* operating point in V and the pin's current at the test frequency in A per V
@STEP_LOOPS@
end
quit
.endc
.end
