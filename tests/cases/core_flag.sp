Core sweep with a knee at 0.2303 V of headroom and a flag crossing at 0.3 V
Vdda vdda 0 3.3
Vddl vddl 0 1.2
Vload elec 0 dc 2.3
Bsink elec 0 I = 252u * (1 - exp(-(3.3 - v(elec)) / 0.05))
Bflag comp_hit 0 V = v(vddl) / (1 + exp((3.3 - v(elec) - 0.3) / 0.004))
.control
set filetype=binary
dc vload 1.7 3.3 0.005
let headroom = v(vdda) - v(elec)
write core.raw headroom i(vload) v(comp_hit) v(vddl)
.endc
.end
