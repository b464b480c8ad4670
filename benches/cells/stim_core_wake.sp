stim_core wake: mirror and a DAC stand-in woken at code 63 onto the cathodic path, bias up
.include $ROOT/benches/cells/stim_core_fixture.sp

* CONTROLS
* Shorting ends at 4 us, one microsecond ahead of the wake, so that the short and the top
* switch never conduct together.
.param on = {vddl}
.param wake = 5u
Vbridge bridge_en_src 0 {vddl}
Vshort_w short_w_src 0 PWL(0 {on} 4u {on} 4.01u 0)
Vshort_r short_r_src 0 PWL(0 {on} 4u {on} 4.01u 0)
Vtop_w top_w_src 0 0
Vbot_r bot_r_src 0 0

* WAKE
* mirror, DAC stand-in and the cathodic path (top_r and bot_w) on one edge
Vmirror mirror_en_src 0 PWL(0 0 {wake} 0 {wake + 10n} {on})
Vtop_r top_r_src 0 PWL(0 0 {wake} 0 {wake + 10n} {on})
Vbot_w bot_w_src 0 PWL(0 0 {wake} 0 {wake + 10n} {on})
Idac vdda a PWL(0 0 {wake} 0 {wake + 10n} 31.5u)

* ELECTRODE LOAD
* the ammeter sits outside stim_core, in series with the load
Vload elec_w load_w 0
Rload load_w double_layer 5k
Cload double_layer elec_r 100n
.csparam half_l = {vddl / 2}

.control
save i(vload) v(mirror_en)
* With the compliance monitor's shifter on ok, 20 ns steps stopped the tt run at the wake edge
* with "timestep too small" on ok; 10 ns steps get through at every corner.
tran 10n 30u 0 10n

* SETTLING TO 1%
* Each figure starts at -1, because a measure that finds no point leaves the old value.
let wake_at = -1
let final = -1
let settle_at = -1
meas tran wake_at when v(mirror_en)=$&half_l rise=1
let load_current = abs(i(vload))
meas tran final avg load_current from=28u to=30u
let band_error = abs(load_current - final) - 0.01 * final
meas tran settle_at when band_error=0 cross=last
let last_error = band_error[length(band_error) - 1]
if wake_at < 0 | final <= 0 | settle_at < wake_at | settle_at > 28e-6 | last_error >= 0
  echo "wake settling not found: wake $&wake_at s, final $&final A, last band crossing $&settle_at s"
else
  let settle = (settle_at - wake_at) * 1e6
  let woken = final * 1e6
  echo "settle_us = $&settle"
  echo "woken_ua = $&woken"
end
.endc
.end
