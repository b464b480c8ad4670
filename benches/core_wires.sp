* WIRE LOADS OF THE CHANNEL WIRED LEAF BY LEAF
* Between the leaves, from stim_core's extraction (signoff extract signoff/stim_core.toml):
* each net's capacitance to ground and to other nets summed, less what the leaves' own
* extractions already put on it.
Cwire_a a 0 6.7f
Cwire_b b 0 3.9f
Cwire_gate gate 0 2.6f
* m4g carries the jog down to the compliance monitor
Cwire_m4g m4g 0 7.5f
Cwire_sink sink 0 28.6f
Cwire_core_ib_mirror ib_mirror 0 1.2f
Cwire_core_ib_amp ib_amp 0 1.9f
* Between the core and the other leaves, from stim_channel's extraction (signoff extract
* signoff/stim_channel.toml), less what stim_core's and the leaves' extractions put on each net
Cwire_channel_a a 0 1.9f
Cwire_ib_dac ib_dac 0 34.9f
Cwire_ib_mirror ib_mirror 0 29.2f
Cwire_ib_amp ib_amp 0 5.0f
Cwire_ok ok 0 107.6f
Cwire_okb okb 0 96.3f
