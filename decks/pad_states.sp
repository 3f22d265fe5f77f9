Culm leakage states of @CELL@ at mos_@PROCESS@

* load the same process corner for both device classes, the resistors and the diodes
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerMOShv.lib mos_@PROCESS@
.lib cornerRES.lib res_typ
.include diodes.lib

* drive the rails and each input pin
* The loop below alters the levels per point and state.
@SOURCES@

* place the pad, flattened from the kit's netlist
@NETLIST@

* set solver options
* Run gmin and abstol far below the diodes' attoampere currents, since gmin 1e-15 S alone would
* add femtoamperes across a diode.
.option method=gear noinit gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10

* define core supplies, IO supplies and temperatures, and each state's input levels
@VECTORS@

* loop over (core, IO, T) points and states
foreach pi @POINT_INDEXES@
  let tc = temps[$pi]
  option temp = $&tc
  let vc = cores[$pi]
  let vi = ios[$pi]
@RAILS@

* print the point as read
  let pt_k{$pi} = tc
  let pv_k{$pi} = vc
  let pio_k{$pi} = vi
  print pt_k{$pi} pv_k{$pi} pio_k{$pi}
  foreach si @STATE_INDEXES@
* set each input's level for the state at this point
@ALTERS@

* take the operating point and the power each source delivers, W
    op
@OP_LETS@
    print @OP_NAMES@

* hold the state from the operating point and take the total at t_end and t_end/2, W, where the
* point is one to hold, and otherwise print the operating point's total with an end time of -1
* Stop the hold after @MAX_STEPS@ time points and print where it ended, so that a hold that will not
* settle is a miss by count. Preset m_half, since meas leaves it unset on a stopped hold.
    if holds[$pi] > 0
      stop after @MAX_STEPS@
      tran @TSTEP@ @TSTOP@ 0 @TMAX@
      delete all
      let p = -(@POWER@)
      let m_half = 0
      meas tran m_half find p at=@THALF@
      let p_s{$si}_k{$pi} = p[length(p) - 1]
      let ph_s{$si}_k{$pi} = m_half
      let te_s{$si}_k{$pi} = time[length(time) - 1]
    else
      let p_s{$si}_k{$pi} = -(@POWER@)
      let ph_s{$si}_k{$pi} = p_s{$si}_k{$pi}
      let te_s{$si}_k{$pi} = -1
    end
    print p_s{$si}_k{$pi} ph_s{$si}_k{$pi} te_s{$si}_k{$pi}
    destroy all
  end
end
quit
.endc
.end
