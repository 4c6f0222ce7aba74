Dahrin current core start-up from a discharged supply

.include spice/current_core.spice

* supply ramp through a source resistance
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 10
csupply vdd 0 10p
renable vdd analog_en 1k

xcore vdd 0 analog_en vh_ref vl_ref vh_ptat vl_ptat current_core

.control
set num_threads=1
option method=gear reltol=1e-4

* operating point targets
op
let op_valid = v(xcore.top_ref) gt 0.2 and v(xcore.top_ptat) gt 0.2
if op_valid = 0
  echo "start-up: operating point is the zero-current state"
  quit 1
end
set ve_ref_op = $&v(xcore.ve_ref)
set ve_ptat_op = $&v(xcore.ve_ptat)
set top_ref_op = $&v(xcore.top_ref)
set top_ptat_op = $&v(xcore.top_ptat)
destroy all

* ramp from zero with every node discharged
* The ramp runs with rshunt at 1e13 instead of the project's 1e12. At slow and 0 °C
* it stopped with "timestep too small" at 6.3 us with 1e12 and 1e11, and ran to the
* end with 1e13 and without a shunt.
option rshunt=1e13
save v(xcore.ve_ref) v(xcore.ve_ptat) v(xcore.top_ref) v(xcore.top_ptat)
tran 10u 20m uic

* relative errors against the operating point
* The array voltages stand in for I_REF and I_PTAT, since each array is a fixed
* resistance at one temperature.
let err_ve_ref = abs(v(xcore.ve_ref) / $ve_ref_op - 1)
let err_ve_ptat = abs(v(xcore.ve_ptat) / $ve_ptat_op - 1)
let err_top_ref = abs(v(xcore.top_ref) / $top_ref_op - 1)
let err_top_ptat = abs(v(xcore.top_ptat) / $top_ptat_op - 1)
let err_elements = (err_ve_ref + err_ve_ptat + abs(err_ve_ref - err_ve_ptat)) / 2
let err_currents = (err_top_ref + err_top_ptat + abs(err_top_ref - err_top_ptat)) / 2
let last = length(time) - 1
let settled = err_elements[last] lt 0.01 and err_currents[last] lt 0.01
if settled = 0
  echo "start-up: not settled at the end of the run"
  quit 1
end

* interpolate each final exit from the 1% band
let index = vector(length(time))
foreach group elements currents
  let outside = err_$group ge 0.01
  let k = vecmax(outside * index)
  let fraction = (err_{$group}[k] - 0.01) / (err_{$group}[k] - err_{$group}[k + 1])
  let t_{$group} = time[k] + fraction * (time[k + 1] - time[k])
end

* print only when both settled well before the end
let margin_ok = t_elements lt 0.8 * time[last] and t_currents lt 0.8 * time[last]
if margin_ok = 0
  echo "start-up: settled too close to the end of the run"
  quit 1
end
let t_elements_ms = t_elements * 1e3
let t_currents_ms = t_currents * 1e3
echo "t_elements_ms = $&t_elements_ms"
echo "t_currents_ms = $&t_currents_ms"
quit 0
.endc

.end
