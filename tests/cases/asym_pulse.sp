Asymmetric pulse written as the pulse_asym bench writes it, anodic first, 253 uA for 50 us then 101 uA for 126 us
Vddl vddl 0 1.2
Vshort short_w 0 PWL(0 1.2 4.5u 1.2 4.51u 0 228.5u 0 228.51u 1.2)
Vbot_r bot_r 0 PWL(0 0 36.5u 0 36.51u 1.2 91.5u 1.2 91.51u 0)
Vbot_w bot_w 0 PWL(0 0 96.5u 0 96.51u 1.2 227.5u 1.2 227.51u 0)
Vflag compliance_flag 0 0
Vdrive drive 0 PWL(0 0 41.495u 0 41.505u 0.253 91.495u 0.253 91.505u 0
+ 101.495u 0 101.505u -0.101 227.495u -0.101 227.505u 0)
Vload drive load_w 0
Rload load_w 0 1k
.control
set filetype=binary
tran 50n 240u
write pulse_asym.raw i(vload) v(bot_w) v(bot_r) v(short_w) v(compliance_flag) v(vddl)
.endc
.end
