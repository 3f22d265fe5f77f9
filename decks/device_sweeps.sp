Culm device sweeps at mos_@PROCESS@

* load the process corner's models
.lib cornerMOSlv.lib mos_@PROCESS@

* drive the off sweep, NMOS drains at vd and PMOS drains at -vd
Vd d 0 0
Edn dneg 0 d 0 -1

* drive the gate sweep, NMOS gates at vg and PMOS gates at -vg
Vg g 0 0
Egn gneg 0 g 0 -1

* drive the follower sweep
* An NMOS passes vdd to vdd - vx, a PMOS passes 0 to vx with its bulk at vdd.
Vdd vdd 0 1.2
Vx x 0 0
Exs xs 0 vdd x 1

* place one device of each geometry per sweep, and each chain
@DEVICES@

* set solver options
* Use the reference runs' gmin, so that the tables see the same shunts as the direct runs.
.option gmin=@GMIN@
* The default abstol leaves pA currents unconverged; a tighter one stalls the PMOS sweeps.
.option abstol=1e-16
* Take reltol 1e-4. At 1e-6 sweep points fail Newton at most process corners, and ngspice falls
* back on gmin and source stepping, where a chain's current below 1 fA jumps by decades between
* steps. 2e-5 to 5e-5 still fail at mos_tt or mos_ss for some sets of geometries.
.option reltol=1e-4
* Hold vntol far under reltol times a chain's inner node, 16 mV at the least, so that the node
* converges to reltol too.
.option vntol=1e-9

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

* sweep each off device's drain and each chain's high end
  dc vd @VSTART@ @VMAX@ @VSTEP@
@OFF_LETS@
  wrdata off_{$ti}.dat @OFF_NAMES@
  destroy all

* sweep each on device's gate
  dc vg @VSTART@ @VMAX@ @VSTEP@
@GATE_LETS@
  wrdata gate_{$ti}.dat @GATE_NAMES@
  destroy all

* sweep each follower's overdrive at every supply
  dc vx @XSTART@ @XMAX@ @XSTEP@ vdd @DDMIN@ @VMAX@ @VSTEP@
@WEAK_LETS@
  wrdata weak_{$ti}.dat @WEAK_NAMES@
  destroy all

* print the temperature as read, once its sweeps are written
  let sweeps_t{$ti} = tc
  print sweeps_t{$ti}
end
quit
.endc
.end
