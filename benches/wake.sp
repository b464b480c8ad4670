Gorvane wake bench: DAC and mirror woken on the bypass path with the bias up
* The blocks are wired here as in stim_channel, with an ammeter between the sink and the bridge.

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

.include $ROOT/benches/bench_reference.sp

* CONTROLS
* bias up from 1 us with the bits off, wake at 40 us at code 63 on the WAKE_C bypass (top_w and
* bot_w), then two code steps as WAKE_A makes them after a 5-cycle gap: to code 25 on the
* anodic bypass (top_r and bot_r) at 60 us, and back to code 63 on the cathodic bypass at 70 us
.param on = {vddl}
Vbias bias_src 0 PWL(0 0 1u 0 1.01u {on})
Vwake wake_src 0 PWL(0 0 40u 0 40.01u {on})
Vcathodic cathodic_src 0 PWL(0 0 40u 0 40.01u {on} 60u {on} 60.01u 0 70u 0 70.01u {on})
Vanodic anodic_src 0 PWL(0 0 60u 0 60.01u {on} 70u {on} 70.01u 0)
Vbridge bridge_src 0 {vddl}
Vopen open_src 0 0
Xbuf_bias bias_en bias_src vddl 0 sg13g2_buf_2
Xbuf_wake wake wake_src vddl 0 sg13g2_buf_2
Xbuf_cathodic cathodic cathodic_src vddl 0 sg13g2_buf_2
Xbuf_anodic anodic anodic_src vddl 0 sg13g2_buf_2
Xbuf_upper upper cathodic_src vddl 0 sg13g2_buf_2
Xbuf_bridge bridge_en bridge_src vddl 0 sg13g2_buf_2
Xbuf_open open open_src vddl 0 sg13g2_buf_2

* CHANNEL BLOCKS
Xmonitor ok okb vddl vdda 0 vddl_monitor
Xbias iref ib_dac ib_mirror ib_amp bias_en ok okb vdda vddl 0 bias_splitter
Xdac a wake upper upper wake wake upper ib_dac bias_en ok okb vdda vddl 0 current_dac
Xmirror a b sink gate gate m4g ib_mirror wake ok okb vdda vddl 0 output_mirror
Xamp a b m4g ib_amp wake ok okb vdda vddl 0 boost_amp
Xcompliance m4g wake comp_hit ok okb vdda vddl 0 compliance_monitor
Vsink sink bridge_sink 0
Xbridge elec_w elec_r bridge_sink cathodic anodic cathodic anodic open open bridge_en ok okb vdda vddl 0 h_bridge

* WIRE LOADS
.include $ROOT/benches/core_wires.sp

* ELECTRODE LOAD
Rload elec_w double_layer 5k
Cload double_layer elec_r 100n

* Gear integration stopped the run at the wake edge with "timestep too small", at tt with 10 ns
* steps and at sf, 0 C, vdda 3.6 V and vddl 1.08 V with 20 ns steps. Plain trapezoidal rang by
* 1.9 uA on the ammeter for good, and with xmu=0.3 it stopped at fast_hot; xmu=0.2 gets through.
* With the compliance monitor's wire on the M4 gate, tt stopped again on iref, at the wake edge
* with 20 ns steps and at the first code step with 10 ns; 10 ns steps with xmu=0.1 get through.
* With ties added to the splitter and mirror layouts and the DAC's shield narrowed, slow_cold
* stopped on iref at the wake edge; xmu=0.05 and 0.2, and 5 ns steps at xmu=0.1, got through.
.options method=trap xmu=0.05

.control
save i(vsink) v(wake) v(anodic) v(bias_en) v(vdda) v(xdac.gate)
tran 10n 80u 0 10n
write wake.raw i(vsink) v(wake) v(anodic) v(bias_en) v(vdda) v(xdac.gate)
.endc
.end
