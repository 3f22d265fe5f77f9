Culm pad stack sweeps at mos_@PROCESS@

* load the same process corner for both device classes
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerMOShv.lib mos_@PROCESS@

* drive the stacks' far ends, NMOS at +v and PMOS at -v
* Sweep the stacks in a session of their own, since their inner nodes fail the operating points
* of the other sweeps at -40 degC.
Vq q 0 @STACK_START@
Eqn qneg 0 q 0 -1

* place each stack, its far end and each on gate behind a sense source of its own
@DEVICES@

* set solver options
* Solve with KLU, since with the default sparse solver the operating point of a PMOS stack whose
* top device is on fails every gmin stepping at -40 degC, at start voltages from 0 to 0.825 V.
.option klu gmin=@GMIN@ abstol=@MOS_ABSTOL@

.control
set noaskquit
set numdgt=10
set wr_singlescale
set wr_vecnames

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1

* define the temperatures
@VECTORS@
save @SAVES@

* loop over temperatures
foreach ti @TEMP_INDEXES@
  let tc = temps[$ti]
  option temp = $&tc

* sweep each stack's far end over the core range
  dc vq @STACK_START@ @CORE_MAX@ @VSTEP@
@STACK_LETS@
  wrdata stack_{$ti}.dat @STACK_NAMES@
  destroy all

* print the temperature as read, once its sweep is written
  let stacks_t{$ti} = tc
  print stacks_t{$ti}
end
quit
.endc
.end
