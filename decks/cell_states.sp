Culm leakage states of @CELL@ at mos_@PROCESS@

* load the process corner's models and the cells
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice

* drive the rails and one PWL source per input
* The loop below alters the PWL levels per supply and state.
VVDD VDD 0 dc 0
VVSS VSS 0 dc 0
@SOURCES@

* place the cell
XDUT @PORTS@ @CELL@

* set solver options
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

.control
set noaskquit

* run on one thread, since ngspice ignores OMP_NUM_THREADS
set num_threads=1
set numdgt=10

* define supplies, temperatures and each state's PWL times and 0/1 levels
@VECTORS@
save @SAVES@

* loop over (V, T) points and states
foreach pi @POINT_INDEXES@
  let tc = temps[$pi]
  option temp = $&tc
  let vc = supplies[$pi]
  alter VVDD dc = $&vc

* print the point's temperature and supply as read
  let pt_k{$pi} = tc
  let pv_k{$pi} = vc
  print pt_k{$pi} pv_k{$pi}
  foreach si @STATE_INDEXES@
* set each input's PWL for the state at this supply
@ALTERS@
    tran @TSTEP@ @TSTOP@ 0 @TMAX@

* sum the static power delivered by all sources, W
    let p = -(@POWER@)
    meas tran m_half find p at=@THALF@

* print power at t_end and t_end/2, named by state and point index
    let p_s{$si}_k{$pi} = p[length(p) - 1]
    let ph_s{$si}_k{$pi} = m_half
    print p_s{$si}_k{$pi} ph_s{$si}_k{$pi}

* print the voltage of each output and asked-for net at t_end, V
@OUTPUTS@
    destroy all
  end
end
quit
.endc
.end
