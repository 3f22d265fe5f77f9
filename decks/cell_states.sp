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
set numdgt=10

* define supplies, temperatures and each state's PWL times and 0/1 levels
@VECTORS@
save @SAVES@

* loop over temperatures, supplies and states
foreach ti @TEMP_INDEXES@
  let tc = temps[$ti]
  option temp = $&tc
  foreach vi @SUPPLY_INDEXES@
    let vc = supplies[$vi]
    alter VVDD dc = $&vc
    foreach si @STATE_INDEXES@
* set each input's PWL for the state at this supply
@ALTERS@
      tran @TSTEP@ @TSTOP@ 0 @TMAX@

* sum the static power delivered by all sources, W
      let p = -(@POWER@)
      meas tran m_half find p at=@THALF@

* print power at t_end and t_end/2, named by state, supply and temperature index
      let p_s{$si}_v{$vi}_t{$ti} = p[length(p) - 1]
      let ph_s{$si}_v{$vi}_t{$ti} = m_half
      print p_s{$si}_v{$vi}_t{$ti} ph_s{$si}_v{$vi}_t{$ti}

* print each output's voltage at t_end, V
@OUTPUTS@
      destroy all
    end
  end
end
quit
.endc
.end
