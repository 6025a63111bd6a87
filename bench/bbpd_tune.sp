bang-bang phase detector tuning bench
.include corner/tt.inc
.include ../build/kit/asap7sc7p5t_28_L.sp
.include ../spice/bbpd.sp
.options method=trap

.param period=2.5n start=0.3n previous=0 tdiv={period}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam period={period}
.csparam start={start}

* supplies
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vdd_twin vdd_twin 0 {vdd}
Vss vss 0 0

* reference
Vref_src ref_src 0 PWL(0 {vdd} {start} {vdd} {start+20p} 0 {start+period/2} 0 {start+period/2+20p} {vdd} {start+period} {vdd}) r={start}
Xref_driver vss vdd ref_src ref INVx2_ASAP7_75t_L
Cw_ref ref vss {wire_block_ff*1f}

* divided clock, first rising edge at start minus previous, then one every tdiv
Vdiv_src div_src 0 PULSE({vdd} 0 {start-previous} 20p 20p {tdiv/2-20p} {tdiv})
Vdivb_src divb_src 0 PULSE(0 {vdd} {start-previous} 20p 20p {tdiv/2-20p} {tdiv})
Xdiv_driver vss vdd div_src div INVx1_ASAP7_75t_L
Xdivb_driver vss vdd divb_src divb INVx1_ASAP7_75t_L
Cw_div div vss {wire_block_ff*1f}
Cw_divb divb vss {wire_block_ff*1f}

* detector and the logic input it drives
Xdut vdd_dut vss ref div divb early bbpd
Cw_early early vss {wire_block_ff*1f}
* the logic input is a gate, so its 2 fF is not scaled
Clogic early vss 2f

* unclocked twin on its own copy of div and divb, so the difference is the kick-back
Xdiv_twin_driver vss vdd div_src div_twin INVx1_ASAP7_75t_L
Xdivb_twin_driver vss vdd divb_src divb_twin INVx1_ASAP7_75t_L
Cw_div_twin div_twin vss {wire_block_ff*1f}
Cw_divb_twin divb_twin vss {wire_block_ff*1f}
Xtwin vdd_twin vss vss div_twin divb_twin early_twin bbpd
Cw_early_twin early_twin vss {wire_block_ff*1f}
Clogic_twin early_twin vss 2f

.control
set noaskquit
let lead_late = -50e-12
let lead_early = 10e-12
let steps = 11
let history = -100e-12
let flip_up = 0
let flip_down = 0
let port_shift = 0
let failures = 0

* flip point by bisection, after a late and after an early cycle
let pass = 1
while pass <= 2
  let lo = lead_late
  let hi = lead_early
  let n = 0
  while n lt steps + 2
    let p = (lo + hi) / 2
    if n = 0
      let p = lo
    end
    if n = 1
      let p = hi
    end
    let tdiv_run = period + history - p
    alterparam previous = $&history
    alterparam tdiv = $&tdiv_run
    reset
    save v(ref) v(div) v(early)
    tran 1p 4.4n 0 0.999p
    let tr2 = -1
    let td2 = -1
    let tf2 = -1
    let e2 = -1
    meas tran tr2 when v(ref)=$&vhalf rise=2
    meas tran td2 when v(div)=$&vhalf rise=2
    meas tran tf2 when v(ref)=$&vhalf fall=2
    let tread = tf2 + 0.3n
    meas tran e2 find v(early) at=$&tread
    let shift = tr2 - td2 - p
    set e_run = "$&e2"
    set shift_run = "$&shift"
    destroy all
    let e = $e_run
    let port_shift = $shift_run
    if e lt -0.5
      echo ERROR measure failed in bisection pass $&pass step $&n
      let failures = failures + 1
    end
    if n = 0
      if e gt vhalf
        echo ERROR early at the late bound
        let failures = failures + 1
      end
    end
    if n = 1
      if e lt vhalf
        echo ERROR not early at the early bound
        let failures = failures + 1
      end
    end
    if n gt 1
      if e gt vhalf
        let hi = p
      else
        let lo = p
      end
    end
    let n = n + 1
  end
  if pass = 1
    let flip_up = (lo + hi) / 2
  else
    let flip_down = (lo + hi) / 2
  end
  let history = 100e-12
  let pass = pass + 1
end
let offset_after_late_ps = (flip_up + port_shift) * 1e12
let offset_after_early_ps = (flip_down + port_shift) * 1e12
let hysteresis_ps = (flip_down - flip_up) * 1e12
print offset_after_late_ps offset_after_early_ps hysteresis_ps

* resolution time and kick-back near the flip point
let flip = (flip_up + flip_down) / 2
let margins = vector(6)
let margins[0] = -5e-12
let margins[1] = -0.5e-12
let margins[2] = -0.05e-12
let margins[3] = 0.05e-12
let margins[4] = 0.5e-12
let margins[5] = 5e-12
let resolve = vector(6)
let m = 0
while m lt 6
  let p = flip + margins[m]
  let tdiv_run = period - 100e-12 - p
  alterparam previous = -100e-12
  alterparam tdiv = $&tdiv_run
  reset
  save v(ref) v(div) v(divb) v(div_twin) v(divb_twin) v(xdut.clk) v(xdut.out_div) v(xdut.out_divb)
  tran 1p 3.3n 0 0.999p
  let tr2 = -1
  let tc2 = -1
  let tres = -1
  meas tran tr2 when v(ref)=$&vhalf rise=2
  meas tran tc2 when v(xdut.clk)=$&vhalf rise=2
  let split = abs(v(xdut.out_div) - v(xdut.out_divb))
  meas tran tres when split=$&vhalf rise=1 from=$&tc2
  let res_ps = (tres - tc2) * 1e12
  if m = 2
    let kick_div = abs(v(div) - v(div_twin))
    let kick_divb = abs(v(divb) - v(divb_twin))
    let kick_from = tr2 - 10e-12
    let kick_to = tr2 + 60e-12
    meas tran kick_div_max max kick_div from=$&kick_from to=$&kick_to
    meas tran kick_divb_max max kick_divb from=$&kick_from to=$&kick_to
    let td_a = -1
    let td_b = -1
    meas tran td_a when v(div)=$&vhalf rise=2
    meas tran td_b when v(div_twin)=$&vhalf rise=2
    let kick_lock_mv = 1000 * max(kick_div_max, kick_divb_max)
    let kick_shift_ps = (td_a - td_b) * 1e12
    set kick_run = "$&kick_lock_mv"
    set kick_shift_run = "$&kick_shift_ps"
  end
  set res_run = "$&res_ps"
  if tres lt 0
    set res_run = "-1"
  end
  destroy all
  let resolve[$&m] = $res_run
  let m = m + 1
end
let kick_lock_mv = $kick_run
let kick_shift_ps = $kick_shift_run
let resolve_0p1_ps = max(resolve[2], resolve[3])
let resolve_1p_ps = max(resolve[1], resolve[4])
let resolve_10p_ps = max(resolve[0], resolve[5])
let tau_ps = (resolve_0p1_ps - resolve_1p_ps) / ln(10)
print resolve_10p_ps resolve_1p_ps resolve_0p1_ps tau_ps kick_lock_mv kick_shift_ps

* phase sweeps in 0.5 ps steps, up then down
let cycles = 41
let sweep = 1
let flips_up = 0
let flips_down = 0
let flip_sweep_up = 0
let flip_sweep_down = 0
let not_full_swing = 0
while sweep <= 2
  if sweep = 1
    let first = flip - 10e-12
    let tdiv_run = period - 0.5e-12
  else
    let first = flip + 10e-12
    let tdiv_run = period + 0.5e-12
  end
  alterparam previous = $&first
  alterparam tdiv = $&tdiv_run
  reset
  save v(ref) v(div) v(early) vdd_dut#branch
  let tstop = start + cycles * period + 0.15n
  tran 1p $&tstop 0 0.999p
  let k = 1
  let changes = 0
  let where = 0
  let previous_decision = -1
  let previous_phase = 0
  let bad = 0
  while k <= cycles
    let k_next = k + 1
    let trk = -1
    let tdk = -1
    let trn = -1
    let ek = -1
    meas tran trk when v(ref)=$&vhalf rise=$&k
    meas tran tdk when v(div)=$&vhalf rise=$&k
    meas tran trn when v(ref)=$&vhalf rise=$&k_next
    meas tran ek find v(early) at=$&trn
    let phase_ps = (trk - tdk) * 1e12
    let decision = ek gt vhalf
    if ek lt vhigh
      if ek gt vlow
        let bad = bad + 1
      end
    end
    if trk lt 0
      let bad = bad + 1
    end
    if previous_decision ge 0
      if decision ne previous_decision
        let changes = changes + 1
        let where = (phase_ps + previous_phase) / 2
      end
    end
    echo sweep $&sweep cycle $&k phase_ps $&phase_ps early $&ek
    let previous_decision = decision
    let previous_phase = phase_ps
    let k = k + 1
  end
  let t_from = start + period
  let t_to = start + cycles * period
  meas tran supply_avg avg vdd_dut#branch from=$&t_from to=$&t_to
  let supply_ua = -1e6 * supply_avg
  set changes_run = "$&changes"
  set where_run = "$&where"
  set bad_run = "$&bad"
  set supply_run = "$&supply_ua"
  destroy all
  let not_full_swing = not_full_swing + $bad_run
  if sweep = 1
    let flips_up = $changes_run
    let flip_sweep_up = $where_run
    let supply_sweep_ua = $supply_run
  else
    let flips_down = $changes_run
    let flip_sweep_down = $where_run
  end
  let sweep = sweep + 1
end
print flips_up flip_sweep_up flips_down flip_sweep_down not_full_swing supply_sweep_ua

* alternating decisions for output timing, supply and static kick-back
let tdiv_run = 2 * period
let half_period = period / 2
alterparam previous = $&half_period
alterparam tdiv = $&tdiv_run
reset
save v(ref) v(div) v(divb) v(div_twin) v(divb_twin) v(early) vdd_dut#branch
tran 1p 15.45n 0 0.999p
let kick_div = abs(v(div) - v(div_twin))
let kick_divb = abs(v(divb) - v(divb_twin))
let valid_worst = 0
let glitch_worst = 0
let kick_static = 0
let wrong = 0
let k = 2
while k <= 5
  let k_next = k + 1
  let tfk = -1
  let trn = -1
  let tvalid = -1
  meas tran tfk when v(ref)=$&vhalf fall=$&k
  meas tran trn when v(ref)=$&vhalf rise=$&k_next
  let tlate = tfk + 0.5n
  meas tran e_late find v(early) at=$&tlate
  if e_late gt vhalf
    meas tran tvalid when v(early)=$&vhigh rise=1 from=$&tfk
  else
    meas tran tvalid when v(early)=$&vlow fall=1 from=$&tfk
  end
  if tvalid - tfk gt valid_worst
    let valid_worst = tvalid - tfk
  end
  if tvalid lt 0
    let wrong = wrong + 1
  end
  let w_from = trn - 50e-12
  let w_to = trn + 100e-12
  meas tran e_min min v(early) from=$&w_from to=$&w_to
  meas tran e_max max v(early) from=$&w_from to=$&w_to
  if e_max - e_min gt glitch_worst
    let glitch_worst = e_max - e_min
  end
  let w_from = trn - 10e-12
  let w_to = trn + 60e-12
  meas tran kd max kick_div from=$&w_from to=$&w_to
  meas tran kdb max kick_divb from=$&w_from to=$&w_to
  if max(kd, kdb) gt kick_static
    let kick_static = max(kd, kdb)
  end
  let expected = k - 2 * floor(k / 2)
  let decided = e_late gt vhalf
  if abs(decided - expected) gt 0.5
    let wrong = wrong + 1
  end
  let k = k + 1
end
let t_from = start + 2 * period
let t_to = start + 6 * period
meas tran supply_toggle avg vdd_dut#branch from=$&t_from to=$&t_to
let supply_toggle_ua = -1e6 * supply_toggle
let early_valid_ps = valid_worst * 1e12
let early_glitch_mv = glitch_worst * 1000
let kick_static_mv = kick_static * 1000
let wrong_decisions = wrong
print early_valid_ps early_glitch_mv kick_static_mv supply_toggle_ua wrong_decisions
destroy all
print failures
rusage
.endc
.end
