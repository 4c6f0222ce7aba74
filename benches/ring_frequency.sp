Ring oscillator frequency, supply current, stop and restart

.param ibias=0.5u
.param t_on=0.1u t_stop_a=2.2u t_wake_a=12.2u t_stop_b=13.6u t_wake_b=23.6u t_end=25u

* supplies
V_SUPPLY vdd 0 {vdd}
V_RING vdd vdd_ring 0

* stand-in core: master PMOS diode and 1:1 NMOS diode with their wiring, pulled off in stop A
I_MASTER vh 0 pwl(0 {ibias} {t_stop_a} {ibias} {t_stop_a+1n} 0 {t_wake_a} 0 {t_wake_a+1n} {ibias})
I_COPY vdd vl pwl(0 {ibias} {t_stop_a} {ibias} {t_stop_a+1n} 0 {t_wake_a} 0 {t_wake_a+1n} {ibias})
X_MASTER vh vh vdd vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
X_DIODE vl vl 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
C_VH vh vdd 0.2p
C_VL vl 0 0.2p
V_BIAS_ON bias_on 0 pwl(0 {vdd} {t_stop_a} {vdd} {t_stop_a+1n} 0 {t_wake_a} 0 {t_wake_a+1n} {vdd})
V_BIAS_OFF bias_off 0 pwl(0 0 {t_stop_a} 0 {t_stop_a+1n} {vdd} {t_wake_a} {vdd} {t_wake_a+1n} 0)
X_PULL_H vh bias_on vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
X_PULL_L vl bias_off 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* enable from a standard cell, as the logic drives it
V_EN en_in 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd} {t_stop_a} {vdd} {t_stop_a+1n} 0 {t_wake_a} 0 {t_wake_a+1n} {vdd}
+ {t_stop_b} {vdd} {t_stop_b+1n} 0 {t_wake_b} 0 {t_wake_b+1n} {vdd})
X_EN_DRIVER enable en_in vdd 0 sg13g2_buf_1

* ring and its load
X_RING vdd_ring 0 enable vh vl out ring_oscillator
X_LOAD load out vdd 0 sg13g2_buf_1

.save v(vdd) v(out) i(V_RING) v(x_ring.node_0) v(x_ring.node_1) v(x_ring.node_2) v(x_ring.stage_0) v(x_ring.stage_1) v(x_ring.stage_2)

.control
set num_threads=1
tran 1n 25u
let t_first = -1
let t_edge_10 = -1
let t_edge_30 = -1
let ra2 = -1
let rb2 = -1
let rb1 = -1
meas tran supply avg v(vdd) from=1u to=2u > /dev/null

* measure frequency over twenty periods
meas tran t_first when v(out)=0.6 rise=1 from=0.1u > /dev/null
meas tran t_edge_10 when v(out)=0.6 rise=10 from=0.1u > /dev/null
meas tran t_edge_30 when v(out)=0.6 rise=30 from=0.1u > /dev/null
meas tran q_ring integ i(V_RING) from=t_edge_10 to=t_edge_30 > /dev/null
if t_first > 0 & t_edge_10 > 0 & t_edge_30 > 0
  let period = (t_edge_30 - t_edge_10) / 20
  let f_mhz = 1e-6 / period
  let i_ring_ua = 1e6 * q_ring / (t_edge_30 - t_edge_10)
  let t_start_ns = 1e9 * (t_first - 0.1u)
  echo "f_mhz = $&f_mhz"
  echo "i_ring_ua = $&i_ring_ua"
  echo "t_start_ns = $&t_start_ns"
else
  echo "ring did not run"
end

* compare the first period after each restart with the running period
meas tran ra1 when v(out)=0.6 rise=1 from=12.2u > /dev/null
meas tran ra2 when v(out)=0.6 rise=2 from=12.2u > /dev/null
meas tran rb1 when v(out)=0.6 rise=1 from=23.6u > /dev/null
meas tran rb2 when v(out)=0.6 rise=2 from=23.6u > /dev/null
if ra2 > 0 & rb2 > 0 & t_edge_30 > 0
  let first_period_a = (ra2 - ra1) / period
  let first_period_b = (rb2 - rb1) / period
  let restart_a_ns = 1e9 * (ra1 - 12.2u)
  let restart_b_ns = 1e9 * (rb1 - 23.6u)
  echo "first_period_a = $&first_period_a"
  echo "first_period_b = $&first_period_b"
  echo "restart_a_ns = $&restart_a_ns"
  echo "restart_b_ns = $&restart_b_ns"
else
  echo "ring did not restart"
end

* report the stopped ring only from a run that reached the second restart
if rb1 > 0
  * measure the stopped ring near the end of each idle time
  meas tran i_stop_a avg i(V_RING) from=11.2u to=12.1u > /dev/null
  meas tran i_stop_b avg i(V_RING) from=22.6u to=23.5u > /dev/null
  meas tran out_idle_a max v(out) from=2.3u to=12.1u > /dev/null
  meas tran out_idle_b max v(out) from=13.7u to=23.5u > /dev/null
  let i_stop_a_na = 1e9 * i_stop_a
  let i_stop_b_na = 1e9 * i_stop_b
  let out_idle_mv = 1e3 * max(out_idle_a, out_idle_b)
  echo "i_stop_a_na = $&i_stop_a_na"
  echo "i_stop_b_na = $&i_stop_b_na"
  echo "out_idle_mv = $&out_idle_mv"

  * check that every stage node rests at a rail
  let worst = 0
  foreach node node_0 node_1 node_2 stage_0 stage_1 stage_2
    meas tran low_a min v(x_ring.$node) from=11.2u to=12.1u > /dev/null
    meas tran high_a max v(x_ring.$node) from=11.2u to=12.1u > /dev/null
    meas tran low_b min v(x_ring.$node) from=22.6u to=23.5u > /dev/null
    meas tran high_b max v(x_ring.$node) from=22.6u to=23.5u > /dev/null
    let off_a = max(high_a - low_a, min(high_a, supply - low_a))
    let off_b = max(high_b - low_b, min(high_b, supply - low_b))
    let worst = max(worst, max(off_a, off_b))
  end
  let rail_offset_mv = 1e3 * worst
  echo "rail_offset_mv = $&rail_offset_mv"
else
  echo "run ended before the second restart"
end
.endc
.end
