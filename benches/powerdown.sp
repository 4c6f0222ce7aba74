Dahrin power-down current after an abort and a restart
.include spice/current_core.spice
.include spice/dahrin_analog.spice
.include spice/dahrin_logic.spice

* supplies through 10 ohm, analog and logic apart
vanalog supply_analog 0 {vdd}
ranalog supply_analog vdda 10
vlogic supply_logic 0 {vdd}
rlogic supply_logic vddd 10

* EN: aborted in its settle at 2 us, restarted at 4 us, aborted in its window at 12.25 us
* At fast and 100 C the window opens 6.45 us after the restart, so both rings run
* for about 1.8 us before EN falls. A run whose window opens later gives no figure.
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd}
+ 12.25u {vdd} 12.251u 0)
ren en_source en 1k

* circuit
xanalog vdda 0 analog_en window clk_ref clk_ptat dahrin_analog
xlogic vddd 0 en clk_ref clk_ptat analog_en window done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dahrin_logic

.control
set num_threads=1
save v(en) v(done) v(window) v(clk_ref) v(clk_ptat) i(vanalog)

* loosen reltol to 5e-4, as in the top bench
option reltol=5e-4
tran 2n 20u

* find the EN edges
meas tran en_high max v(en) from=1.5u to=2u
let half = en_high / 2
meas tran t_start when v(en)=$&half rise=1
meas tran t_abort when v(en)=$&half fall=1
meas tran t_restart when v(en)=$&half rise=2
meas tran t_off when v(en)=$&half fall=2

* find the ring and window edges
meas tran t_ref_first when v(clk_ref)=$&half rise=1 from=$&t_start
meas tran t_ref_128 when v(clk_ref)=$&half rise=128 from=$&t_restart
meas tran t_window when v(window)=$&half rise=1 from=$&t_restart
meas tran t_ptat_first when v(clk_ptat)=$&half rise=1 from=$&t_window
let t_gap_quiet = t_abort + 0.5e-6
let t_off_quiet = t_off + 0.5e-6
meas tran window_first max v(window) from=$&t_start to=$&t_abort
meas tran done_high max v(done) from=$&t_start to=20u
meas tran ref_gap pp v(clk_ref) from=$&t_gap_quiet to=$&t_restart
meas tran ref_off pp v(clk_ref) from=$&t_off_quiet to=20u
meas tran ptat_off pp v(clk_ptat) from=$&t_off_quiet to=20u

* report the restart
* The divider counts REF edges from zero only if EN low reset it, so the window
* must open just after the 128th REF edge from the restart, not before.
let window_after_edge_ns = (t_window - t_ref_128) * 1e9
let t_restart_window_us = (t_window - t_restart) * 1e6
let t_ring_before_abort_us = (t_abort - t_ref_first) * 1e6
let t_both_rings_us = (t_off - t_ptat_first) * 1e6
echo "t_ring_before_abort_us = $&t_ring_before_abort_us"
echo "t_restart_window_us = $&t_restart_window_us"
echo "window_after_edge_ns = $&window_after_edge_ns"
echo "t_both_rings_us = $&t_both_rings_us"

* average the analog current in the abort gap and with EN low
let t_gap_end = t_restart - 0.1e-6
let t_off_settled = t_off + 2.75e-6
meas tran i_gap avg i(vanalog) from=$&t_gap_quiet to=$&t_gap_end
meas tran i_off avg i(vanalog) from=$&t_off_settled to=20u
let i_abort_analog = -1e6 * i_gap
let i_analog = -1e6 * i_off

* check the sequence before giving the figure
* The figure is withheld, so that its row fails, if the REF ring had not started
* or the window had opened by the first abort, a clock ran with EN low, DONE rose,
* the PTAT ring never ran, or the divider did not start over.
let ring_before_abort = t_ref_first lt t_abort
let settle_only = window_first lt half
let no_done = done_high lt half
let window_on_edge = (window_after_edge_ns gt 0) and (t_window lt (t_ref_128 + 20e-9))
let rings_stopped = (ref_gap lt 0.1 * half) and (ref_off lt 0.1 * half) and (ptat_off lt 0.1 * half)
let both_rings = t_ptat_first lt t_off
echo "i_abort_ua = $&i_abort_analog"
if ring_before_abort and settle_only and no_done and window_on_edge and rings_stopped and both_rings
  echo "i_analog_ua = $&i_analog"
else
  echo "powerdown: the abort and restart sequence failed, so i_analog_ua is not given"
  echo "ring before abort $&ring_before_abort, settle only $&settle_only, no DONE $&no_done"
  echo "window on edge 128 $&window_on_edge, rings stopped $&rings_stopped, both rings $&both_rings"
end

* report own CPU time
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
