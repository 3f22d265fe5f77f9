Culm pad device sweeps at mos_@PROCESS@

* load the same process corner for both device classes, and the diodes
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerMOShv.lib mos_@PROCESS@
.include diodes.lib

* drive the core-range sweeps, NMOS terminals at +v and PMOS terminals at -v
Vd d 0 0
Edn dneg 0 d 0 -1
Vg g 0 0
Egn gneg 0 g 0 -1

* drive the IO-range sweeps of the HV devices
* Give the gates their own nodes, since drains and gates on one swept node fail to converge.
Vh h 0 0
Ehn hneg 0 h 0 -1
Ehg hg 0 h 0 1
Ehgn hgneg 0 h 0 -1

* drive the overdrive sweep, PMOS drain at 0, gate at vo and source and bulk at vs
Vo o 0 0
Vs s 0 0

* drive the diodes' cathodes
Vr r 0 0

* place each device in its sweeps, and each diode behind its own sense source
@DEVICES@

* set solver options
* Run gmin far below the diodes' attoampere currents, since gmin 1e-15 S alone would add
* femtoamperes across a diode. Keep the default reltol: every measured node is held by a source,
* and reltol 1e-6 fails to converge in the IO-range sweep.
.option gmin=@GMIN@ abstol=@ABSTOL@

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

* Sweep the transistors with abstol 1e-16 A, since the overdriven HV PMOS at -40 degC falls back
* from its operating point at 1e-18 A. Their sources hold every measured node.
  option abstol=@MOS_ABSTOL@

* sweep each off device's drain over the core range
  dc vd @VSTART@ @CORE_MAX@ @VSTEP@
@OFF_LETS@
  wrdata off_{$ti}.dat @OFF_NAMES@
  destroy all

* sweep each on device's gate over the core range
  dc vg @VSTART@ @CORE_MAX@ @VSTEP@
@GATE_LETS@
  wrdata gate_{$ti}.dat @GATE_NAMES@
  destroy all

* sweep each HV device's drain and gate over the IO range
  dc vh @VSTART@ @IO_MAX@ @VSTEP@
@HIGH_LETS@
  wrdata high_{$ti}.dat @HIGH_NAMES@
  destroy all

* sweep each overdriven PMOS over its gate and its source
  dc vo @OSTART@ @OMAX@ @VSTEP@ vs @SSTART@ @SMAX@ @VSTEP@
@OVER_LETS@
  wrdata over_{$ti}.dat @OVER_NAMES@
  destroy all

* sweep each diode's cathode over the IO range at the deck's abstol
  option abstol=@ABSTOL@
  dc vr @DSTART@ @IO_MAX@ @VSTEP@
@DIODE_LETS@
  wrdata diode_{$ti}.dat @DIODE_NAMES@
  destroy all

* print the temperature as read, once its sweeps are written
  let sweeps_t{$ti} = tc
  print sweeps_t{$ti}
end
quit
.endc
.end
