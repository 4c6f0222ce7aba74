Ring oscillator period against channel current and supply

* supply through 10 ohm, set by the runs below
vsupply supply 0 1.08
rsupply supply vdd 10

* enable edge through a standard cell
ven enable_source 0 pulse(0 1.08 0.2u 1n 1n 1 2)
renable enable_source enable_in 1k
xenable_buffer enable enable_in vdd 0 sg13g2_buf_1

* channel master and V_L diode, carrying exactly the sink current
* The mirror comes from its schematic, since the macro's cells hold it only
* inside the drawn core.
.include build/xschem/converter_mirror.spice
ichannel source 0 0.51u
xmirror vdd 0 vdd source vh vl vdd vdd 0 converter_mirror
cwire_vh vh 0 15f
cwire_vl vl 0 15f

* ring and counter input
xring vdd 0 enable vh vl out ring_oscillator
cwire_out out 0 10f
xload load out vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* tighten reltol to 5e-5
* At 1e-4 the kit's models stopped the first run at slow and 0 C with "timestep
* too small".
option reltol=5e-5

* run three channel currents at each supply end
* Each record holds at least 120 periods after the first microsecond of the ring,
* because the simulated period wanders by about 200 ppm from one cycle to the next.
foreach supply 1.08 1.32
  alter vsupply dc=$supply
  alter @ven[pulse] = [ 0 $supply 0.2u 1n 1n 1 2 ]
  foreach scale 1.00 1.03 1.94
    destroy all
    let current = 0.51e-6 * $scale
    alter @ichannel[dc] = current
    set record = 6.6e-6
    if $scale > 1.5
      set record = 4.8e-6
    end
    tran 2n $record 0 2n

    * stop on a run that ended early
    let last = time[length(time) - 1]
    if last < 0.999 * $record
      echo "ring_linearity: run at $supply V and $scale I0 stopped at $&last s"
      quit 1
    end
    wrdata ring_linearity_{$supply}_{$scale}.txt v(out)
  end
end

* report own CPU time
shell sh $ROOT/benches/cpu_time.sh
quit 0
.endc
.end
