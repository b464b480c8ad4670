Gorvane compliance run: whole channel and sequencer, 10 nF double layer, code 63, 100/10/100 us programmed, run to the end of the cathodic phase
.include $ROOT/benches/channel_fixture.sp
Vddl vddl 0 {vddl}

* CLOCK AND STIMULI
Vclk clk 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
Vrst rst_src 0 PWL(0 0 1.2u 0 1.21u {vddl})
Ven en_src 0 PWL(0 0 2.2u 0 2.21u {vddl})
Vtrig trig_src 0 PWL(0 0 4.2u 0 4.21u {vddl} 5.2u {vddl} 5.21u 0)
Rrst rst_src rst_n 1k
Ren en_src chan_en 1k
Rtrig trig_src trigger 1k
Crst rst_n 0 20f
Cen chan_en 0 20f
Ctrig trigger 0 20f

* SEQUENCER
* single threshold, so no input edge passes through x (Icarus counts 0-x-1 as two rising edges)
.model to_logic adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)
.model tie_high d_pullup
.model tie_low d_pulldown
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stim_sequencer"]
Ain [clk rst_n chan_en trigger comp_hit] [dclk drst dchan dtrig dcomp] to_logic
Ahigh one tie_high
Alow zero tie_low
* code 63, widths 100, 10, 100 and 20 cycles, most significant bit first, then the symmetric
* pulse's modes and the channel's comp_hit
Aseq [dclk drst dchan dtrig
+     one one one one one one
+     zero zero zero one one zero zero one zero zero
+     zero zero zero zero zero zero one zero one zero
+     zero zero zero one one zero zero one zero zero
+     zero zero zero zero zero one zero one zero zero
+     zero
+     one one one one one one
+     zero zero
+     zero zero zero zero zero zero zero zero
+     zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+     dcomp]
+    [dbias dmirror dbridge dtop_w dtop_r dbot_w dbot_r dshort_w dshort_r dbusy
+     dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 derror1 derror0 dflag] sequencer
Aout [dbias dmirror dbridge dtop_w dtop_r dbot_w dbot_r dshort_w dshort_r
+     dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dflag]
+    [bias_en_src mirror_en_src bridge_en_src top_w_src top_r_src bot_w_src bot_r_src
+     short_w_src short_r_src code5_src code4_src code3_src code2_src code1_src code0_src
+     compliance_flag] to_analog
Cflag compliance_flag 0 20f

* ELECTRODE LOAD
* A tenth of the specification's double layer reaches 2.5 V in the cathodic phase, so the phase
* runs into compliance at every corner.
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 10n
.ic v(elec_w)=0 v(load_w)=0 v(double_layer)=0 v(elec_r)=0

* KLU runs this deck faster than Sparse, with the same figures
.options klu

* The run ends with the cathodic phase at 141.5 us, because the anodic phase would start with the
* far electrode well above vdda.
.control
save i(vload) v(bot_w) v(comp_hit) v(compliance_flag) v(vddl) v(elec_w) v(elec_r)
tran 20n 143u 0 50n
write compliance_run.raw i(vload) v(bot_w) v(comp_hit) v(compliance_flag) v(vddl) v(elec_w) v(elec_r)
.endc
.end
