* Supplies, bench reference, control buffers and the whole channel, shared by the channel benches.
* Each control X is driven at node X_src, and vddl is the bench's own source.
.include $ROOT/circuits/stim_core.sp
.include $ROOT/circuits/stim_channel.sp

* SUPPLIES
Vdda vdda 0 {vdd}

.include $ROOT/benches/bench_reference.sp

* The buffers and the channel come after the supplies. With them ahead, the supply bench stopped
* at tt with "timestep too small" just after its phase edge.
.include $ROOT/benches/channel_drive.sp
