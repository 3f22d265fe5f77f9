Culm: static power of every state of @CELL@ at mos_@PROCESS@, one session
*
* Deck template; culm/reference.py fills the fields in at-signs. Python writes the vectors (supplies,
* temperatures, and per state and input pin the PWL times and 0/1 levels of the write
* sequence); this deck holds the loop. Results, per point (state s, supply v, temperature t):
*   p_s<s>_v<v>_t<t>  = static power delivered by all sources at t_end, W
*   ph_s<s>_v<v>_t<t> = the same at t_end/2, W (settle check)
*   vo_<pin>_s<s>_v<v>_t<t> = each output's voltage at t_end, V (state check)

*** models
.lib cornerMOSlv.lib mos_@PROCESS@
.include sg13g2_stdcell.spice

*** sources: the rail and one PWL source per input pin (levels altered per supply and state)
VVDD VDD 0 dc 0
VVSS VSS 0 dc 0
@SOURCES@

*** cell
XDUT @PORTS@ @CELL@

*** options
.option method=gear gmin=@GMIN@ abstol=@ABSTOL@

*** control: temperatures (option temp), supplies (alter), states (alter @V<pin>[pwl])
.control
set noaskquit
set numdgt=10
@VECTORS@
save @SAVES@
foreach ti @TEMP_INDEXES@
  let tc = temps[$ti]
  option temp = $&tc
  foreach vi @SUPPLY_INDEXES@
    let vc = supplies[$vi]
    alter VVDD dc = $&vc
    foreach si @STATE_INDEXES@
@ALTERS@
      tran @TSTEP@ @TSTOP@ 0 @TMAX@
      let p = -(@POWER@)
      meas tran m_half find p at=@THALF@
      let p_s{$si}_v{$vi}_t{$ti} = p[length(p) - 1]
      let ph_s{$si}_v{$vi}_t{$ti} = m_half
      print p_s{$si}_v{$vi}_t{$ti} ph_s{$si}_v{$vi}_t{$ti}
@OUTPUTS@
      destroy all
    end
  end
end
quit
.endc
.end
