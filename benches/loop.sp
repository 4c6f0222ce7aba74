Dahrin converter loops opened at the op-amp outputs

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 10
renable vdd analog_en 1k

* enables, op-amp bias and start-up
xbias vdd 0 analog_en enable enable_b bias_in opamp_bias bias_startup

* The core closes its loops inside, so each channel repeats its wiring here with
* injection sources between the op-amp output and the follower gate.

* reference channel
xref_element vdd 0 ve_ref sense_element
xref_opamp vdd 0 ve_ref top_ref out_ref opamp_bias enable enable_b opamp
vinj_ref gate_ref out_ref dc 0 ac 0
iinj_ref 0 gate_ref dc 0 ac 0
xref_mirror vdd 0 gate_ref top_ref vh_ref vl_ref bias_in enable enable_b converter_mirror
xref_array top_ref 0 0 rppd_array

* PTAT channel
xptat_element vdd 0 ve_ptat sense_element
xptat_opamp vdd 0 ve_ptat top_ptat out_ptat opamp_bias enable enable_b opamp
vinj_ptat gate_ptat out_ptat dc 0 ac 0
iinj_ptat 0 gate_ptat dc 0 ac 0
xptat_mirror vdd 0 gate_ptat top_ptat vh_ptat vl_ptat vdd enable enable_b converter_mirror
xptat_array top_ptat 0 0 rhigh_array

.control
set num_threads=1
option method=gear reltol=1e-4

* reject the zero-current state
op
let op_valid = v(top_ref) gt 0.2 and v(top_ptat) gt 0.2
if op_valid = 0
  echo "loop: operating point is the zero-current state"
  quit 1
end

* voltage and current injection, reference channel
alter vinj_ref acmag=1
ac dec 20 1 1g
let tv = -v(out_ref) / v(gate_ref)
alter vinj_ref acmag=0
alter iinj_ref acmag=1
ac dec 20 1 1g
let ti = i(vinj_ref) / (1 - i(vinj_ref))
let loop_ref = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alter iinj_ref acmag=0

* voltage and current injection, PTAT channel
alter vinj_ptat acmag=1
ac dec 20 1 1g
let tv = -v(out_ptat) / v(gate_ptat)
alter vinj_ptat acmag=0
alter iinj_ptat acmag=1
ac dec 20 1 1g
let ti = i(vinj_ptat) / (1 - i(vinj_ptat))
let loop_ptat = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_ref = ac2.loop_ref

* find the first 0 dB crossing of each loop gain
let missing = 0
foreach channel ref ptat
  let gain_db = db(loop_$channel)
  let phase_deg = 180 / pi * cph(loop_$channel)
  let k = 1
  let found = 0
  while k lt length(gain_db)
    if gain_db[k - 1] ge 0 and gain_db[k] lt 0
      let fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
      let margin = 180 + phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
      let found = 1
      break
    end
    let k = k + 1
  end
  if found = 1
    echo "phase_margin_{$channel}_deg = $&margin"
  else
    echo "loop: the $channel loop gain never crosses 0 dB"
    let missing = 1
  end
end
if missing = 1
  quit 1
end
quit 0
.endc

.end
