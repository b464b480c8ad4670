Gorvane stability bench: boost loop and mirror input loop broken, codes 1 to 63, headroom 0.6 and 1.5 V
* The blocks are wired here as in stim_channel, with each loop broken by voltage and current injection.

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CONTROLS
Von on_src 0 {vddl}
Voff off_src 0 0
Vcode0 code0_src 0 0
Vcode1 code1_src 0 0
Vcode2 code2_src 0 0
Vcode3 code3_src 0 0
Vcode4 code4_src 0 0
Vcode5 code5_src 0 0
Xbuf_on on on_src vddl 0 sg13g2_buf_2
Xbuf_off off off_src vddl 0 sg13g2_buf_2
Xbuf_code0 code0 code0_src vddl 0 sg13g2_buf_2
Xbuf_code1 code1 code1_src vddl 0 sg13g2_buf_2
Xbuf_code2 code2 code2_src vddl 0 sg13g2_buf_2
Xbuf_code3 code3 code3_src vddl 0 sg13g2_buf_2
Xbuf_code4 code4 code4_src vddl 0 sg13g2_buf_2
Xbuf_code5 code5 code5_src vddl 0 sg13g2_buf_2

* CHANNEL BLOCKS
* cathodic path: top_r and bot_w closed
Xmonitor ok okb vddl vdda 0 vddl_monitor
Xbias iref ib_dac ib_mirror ib_amp on ok okb vdda vddl 0 bias_splitter
Xdac a code0 code1 code2 code3 code4 code5 ib_dac on ok okb vdda vddl 0 current_dac
Xmirror a b sink fb gate m4g ib_mirror on ok okb vdda vddl 0 output_mirror
Xamp a b amp_out ib_amp on ok okb vdda vddl 0 boost_amp
Xcompliance m4g on comp_hit ok okb vdda vddl 0 compliance_monitor
Xbridge elec_w elec_r sink off on on off off off on ok okb vdda vddl 0 h_bridge

* LOOP BREAKS
Vinj_input gate fb dc 0 ac 0
Iinj_input 0 fb dc 0 ac 0
Vinj_boost m4g amp_out dc 0 ac 0
Iinj_boost 0 amp_out dc 0 ac 0

* WIRE LOADS
.include $ROOT/benches/core_wires.sp

* ELECTRODE VOLTAGE
* headroom is vdda less this source
Vload elec_r elec_w {vdd - 1.0}
.csparam supply_a = {vdd}
.csparam supply_l = {vddl}

* KLU runs this deck faster than Sparse, with the same figures
.options klu

.control
* T = (Tv Ti - 1) / (Tv + Ti + 2) at each break
set failures = 0
foreach code 1 8 32 63
  let bit = 0
  while bit < 6
    let level = supply_l * (floor($code / 2^bit) % 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  foreach head 0.6 1.5
    let setting = supply_a - $head
    alter vload dc = $&setting
    foreach loop_name input boost
      strcmp other_loop $loop_name input
      if $other_loop = 0
        set driver = fb
        set load = gate
      else
        set driver = amp_out
        set load = m4g
      end
      alter @vinj_{$loop_name}[acmag] = 1
      ac dec 20 1k 1g
      set voltage_plot = $curplot
      alter @vinj_{$loop_name}[acmag] = 0
      alter @iinj_{$loop_name}[acmag] = 1
      ac dec 20 1k 1g
      alter @iinj_{$loop_name}[acmag] = 0
      let tv = -{$voltage_plot}.v($driver) / {$voltage_plot}.v($load)
      let i_load = -i(vinj_{$loop_name})
      let ti = (1 - i_load) / i_load
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_db = db(loop)
      let loop_phase = cph(loop) * 180 / pi
      let unity = -1
      let phase_unity = -1000
      meas ac unity when loop_db=0 fall=1
      meas ac phase_unity find loop_phase when loop_db=0 fall=1
      if unity < 0 | phase_unity < -999
        let f = $failures + 1
        set failures = "$&f"
      end
      let phase_start = loop_phase[0]
      let margin = 180 + phase_unity - 360 * floor((phase_start + 180) / 360)
      let unity_mhz = unity / 1e6
      echo "loop $loop_name code $code headroom $head: $&margin deg at $&unity_mhz MHz"
      echo "phase_margin_deg = $&margin"
      destroy all
    end
  end
end
echo "unfound_crossings = $failures"
.endc
.end
