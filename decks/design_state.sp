Culm design state of @DESIGN@ at @CORNER@, vector @VECTOR@

* load the process corner's models and the cells
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice
.temp @TEMP@

* drive each input port from a PWL source, and each tied level from its own source
@SOURCES@

* place each instance on its own VDD source, each signal pin behind a 0 V ammeter
@INSTANCES@

* set solver options
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10
save @SAVES@

* clock the pattern in, then hold
tran @TSTEP@ @TSTOP@ 0 @TMAX@

* sum the static power delivered by all sources, W
let p = -(@POWER@)
meas tran m_half find p at=@THALF@
let p_total = p[length(p) - 1]
let ph_total = m_half
print p_total ph_total

* print each instance's VDD power and its power with the current into each signal pin, W
@INSTANCE_POWER@

* print the voltage of each instance pin at t_end, V
@PIN_VOLTAGES@
quit
.endc
.end
