Cathodic phase written as the compliance_run bench writes it, 252 uA for 100 us, falling to 200 uA over its last 40 us, with the flag rising at 120 us
Vddl vddl 0 1.08
Vbot_w bot_w 0 PWL(0 0 36.5u 0 36.51u 1.08)
Vflag compliance_flag 0 PWL(0 0 120u 0 120.01u 1.08)
Vdrive drive 0 PWL(0 0 41.495u 0 41.505u -0.252 101.5u -0.252 141.5u -0.2)
Vload drive load_w 0
Rload load_w 0 1k
.control
set filetype=binary
tran 50n 141.5u
write compliance_run.raw i(vload) v(bot_w) v(compliance_flag) v(vddl)
.endc
.end
