retention_tspcff_1: aglet_tspcff_1 with CLK held high and low for a stall, twelve cases, at its own corner
* CLK and D slews are 0.1 ns (20% to 80%, so a linear ramp lasts slew / 0.6), and Q carries 2 fF.
* Every case prints "trial" lines that benches/retention.py judges again to give kept and safe_us.
.param vdd=1.8
.param ramp={0.1n/0.6}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* TIME POINTS
* VTICK puts a breakpoint every 10 ps from 9.5 to 11 ns, around the capturing edge R2, so that time
* steps there stay at 10 ps in every run while the stalls take long ones. Near the rising setup limit
* CLK to Q grows by about 1 ps per ps of setup lost (the setup trials at tt, 125 C), so an error that
* the step puts into CLK to Q moves that limit by about as much. 10 ps is a judgement, and no
* committed run compares it with another step.
VTICK tick 0 PULSE(0 1m 9.5n 10p 10p 10p 40p 38)
RTICK tick 0 1k

* CASES
* CLK is a fixed PWL and, in series with it, a PULSE whose delay td sets the stall. Edges R1 at 1 ns
* and F1 at 4 ns capture the other value, and R2 at 10 ns captures Q. Held high, CLK falls at td
* (the stall is td - 10 ns) and rises 10 ns later. Held low, F2 comes at 20 ns and CLK rises at td
* (the stall is td - 20 ns). D reaches the value captured by R2 at 6 ns, or at the setup limit, and
* in the changed cases goes back 0.5 ns after R2 (held high) or F2 (held low).
VCHA_high_q0_held cha_high_q0_held 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q0_held cha_high_q0_held clk_high_q0_held PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q0_held d_high_q0_held 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0)
Xhigh_q0_held clk_high_q0_held d_high_q0_held vgnd vgnd vpwr vpwr q_high_q0_held aglet_tspcff_1
CQ_high_q0_held q_high_q0_held vgnd 2f

VCHA_high_q0_changed cha_high_q0_changed 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q0_changed cha_high_q0_changed clk_high_q0_changed PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q0_changed d_high_q0_changed 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0 10.5n 0 {10.5n+ramp} {vdd})
Xhigh_q0_changed clk_high_q0_changed d_high_q0_changed vgnd vgnd vpwr vpwr q_high_q0_changed aglet_tspcff_1
CQ_high_q0_changed q_high_q0_changed vgnd 2f

VCHA_high_q0_setup cha_high_q0_setup 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q0_setup cha_high_q0_setup clk_high_q0_setup PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q0_setup d_high_q0_setup 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0)
Xhigh_q0_setup clk_high_q0_setup d_high_q0_setup vgnd vgnd vpwr vpwr q_high_q0_setup aglet_tspcff_1
CQ_high_q0_setup q_high_q0_setup vgnd 2f

VCHA_high_q1_held cha_high_q1_held 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q1_held cha_high_q1_held clk_high_q1_held PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q1_held d_high_q1_held 0 PWL(0 0 6n 0 {6n+ramp} {vdd})
Xhigh_q1_held clk_high_q1_held d_high_q1_held vgnd vgnd vpwr vpwr q_high_q1_held aglet_tspcff_1
CQ_high_q1_held q_high_q1_held vgnd 2f

VCHA_high_q1_changed cha_high_q1_changed 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q1_changed cha_high_q1_changed clk_high_q1_changed PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q1_changed d_high_q1_changed 0 PWL(0 0 6n 0 {6n+ramp} {vdd} 10.5n {vdd} {10.5n+ramp} 0)
Xhigh_q1_changed clk_high_q1_changed d_high_q1_changed vgnd vgnd vpwr vpwr q_high_q1_changed aglet_tspcff_1
CQ_high_q1_changed q_high_q1_changed vgnd 2f

VCHA_high_q1_setup cha_high_q1_setup 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VCHB_high_q1_setup cha_high_q1_setup clk_high_q1_setup PULSE(0 {vdd} 1.01u {ramp} {ramp} 10n 1)
VD_high_q1_setup d_high_q1_setup 0 PWL(0 0 6n 0 {6n+ramp} {vdd})
Xhigh_q1_setup clk_high_q1_setup d_high_q1_setup vgnd vgnd vpwr vpwr q_high_q1_setup aglet_tspcff_1
CQ_high_q1_setup q_high_q1_setup vgnd 2f

VCHA_low_q0_held cha_low_q0_held 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q0_held clk_low_q0_held cha_low_q0_held PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q0_held d_low_q0_held 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0)
Xlow_q0_held clk_low_q0_held d_low_q0_held vgnd vgnd vpwr vpwr q_low_q0_held aglet_tspcff_1
CQ_low_q0_held q_low_q0_held vgnd 2f

VCHA_low_q0_changed cha_low_q0_changed 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q0_changed clk_low_q0_changed cha_low_q0_changed PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q0_changed d_low_q0_changed 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0 20.5n 0 {20.5n+ramp} {vdd})
Xlow_q0_changed clk_low_q0_changed d_low_q0_changed vgnd vgnd vpwr vpwr q_low_q0_changed aglet_tspcff_1
CQ_low_q0_changed q_low_q0_changed vgnd 2f

VCHA_low_q0_setup cha_low_q0_setup 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q0_setup clk_low_q0_setup cha_low_q0_setup PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q0_setup d_low_q0_setup 0 PWL(0 {vdd} 6n {vdd} {6n+ramp} 0)
Xlow_q0_setup clk_low_q0_setup d_low_q0_setup vgnd vgnd vpwr vpwr q_low_q0_setup aglet_tspcff_1
CQ_low_q0_setup q_low_q0_setup vgnd 2f

VCHA_low_q1_held cha_low_q1_held 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q1_held clk_low_q1_held cha_low_q1_held PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q1_held d_low_q1_held 0 PWL(0 0 6n 0 {6n+ramp} {vdd})
Xlow_q1_held clk_low_q1_held d_low_q1_held vgnd vgnd vpwr vpwr q_low_q1_held aglet_tspcff_1
CQ_low_q1_held q_low_q1_held vgnd 2f

VCHA_low_q1_changed cha_low_q1_changed 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q1_changed clk_low_q1_changed cha_low_q1_changed PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q1_changed d_low_q1_changed 0 PWL(0 0 6n 0 {6n+ramp} {vdd} 20.5n {vdd} {20.5n+ramp} 0)
Xlow_q1_changed clk_low_q1_changed d_low_q1_changed vgnd vgnd vpwr vpwr q_low_q1_changed aglet_tspcff_1
CQ_low_q1_changed q_low_q1_changed vgnd 2f

VCHA_low_q1_setup cha_low_q1_setup 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd} 20n {vdd} {20n+ramp} 0)
VCHB_low_q1_setup clk_low_q1_setup cha_low_q1_setup PULSE(0 {vdd} 1.02u {ramp} {ramp} 1 2)
VD_low_q1_setup d_low_q1_setup 0 PWL(0 0 6n 0 {6n+ramp} {vdd})
Xlow_q1_setup clk_low_q1_setup d_low_q1_setup vgnd vgnd vpwr vpwr q_low_q1_setup aglet_tspcff_1
CQ_low_q1_setup q_low_q1_setup vgnd 2f

.control
set cases = ( high_q0_held high_q0_changed high_q0_setup high_q1_held high_q1_changed high_q1_setup low_q0_held low_q0_changed low_q0_setup low_q1_held low_q1_changed low_q1_setup )

* CASE TABLE
* CLK held high (1) or low (0), Q, D (0 held, 1 changed after the last edge, 2 at the setup limit),
* then the level of x, y and qn during the stall where the node floats, and 2 where it is driven.
compose high_q0_held    values 1 0 0 1 2 2
compose high_q0_changed values 1 0 1 2 0 2
compose high_q0_setup   values 1 0 2 1 2 2
compose high_q1_held    values 1 1 0 2 1 2
compose high_q1_changed values 1 1 1 0 1 2
compose high_q1_setup   values 1 1 2 2 1 2
compose low_q0_held     values 0 0 0 2 2 1
compose low_q0_changed  values 0 0 1 2 2 1
compose low_q0_setup    values 0 0 2 2 2 1
compose low_q1_held     values 0 1 0 2 2 0
compose low_q1_changed  values 0 1 1 2 2 0
compose low_q1_setup    values 0 1 2 2 2 0

* LIMITS
let vsup = @vpwr[dc]
let vhalf = vsup/2
let ramp = 0.1n/0.6
let t_edge = 10n + ramp/2
let q_limit = 0.2
let push_limit = 1.1
let tsu_fail = -0.5n
let tsu_pass = 1.5n
let setup_steps = 10
let cap = 1000u
let stall_least = 50n
let retention_trials = 10

* STATE
* Every vector that must outlive a run is made here. One first made while a transient plot is
* current is lost when that plot is destroyed.
let step = 0
let trial = 0
let def = 0
let up = 0
let tsu = 0
let t0 = 0
let t1 = 0
let v0 = 0
let v1 = 0
let su_t = 0
let found = 0
let lost = 0
let t_end = 0
let t_check = 0
let delay_ps = 0
let tsu_ps = 0
let before = 0
let after = 0
let ref = 0
let ok = 0
let node = 0
let e = 0
let lo = 0
let hi = 0
let stall = 0
let stall_us = 0
let act = 0
let active = 0
let td = 0
let td_last = 0
let tstop = 0
let tmax = 0
let ta_to = 0
let tn_from = 0
let tn_to = 0
let tb_from = 0
let tb_to = 0
let qv = 0
let fv = 0
let xq = 0
let xn = 0
let margin = 0
let setup_rise_ps = 0
let setup_fall_ps = 0
foreach c $cases
  let tsu_{$c} = 4n
  let pass_{$c} = 0
  let fail_{$c} = 0
  let ref_{$c} = 0
  let stall_{$c} = 1u
  let lo_{$c} = 0
  let hi_{$c} = 0
  let act_{$c} = 1
end
save vpwr
foreach c $cases
  save q_{$c} x{$c}.x x{$c}.y x{$c}.qn
end

* SETUP LIMITS
* tsu runs from D at 50% to CLK at 50%, and the reference is the held case (tsu = 4 ns). Run 0 checks
* both ends of the bracket, high_qN_setup at tsu_fail and low_qN_setup at tsu_pass. Each later run
* halves the bracket on high_q1_setup (D rising) and high_q0_setup (D falling).
let step = 0
while step le setup_steps
  if step eq 0
    set trials = ( high_q1_held high_q0_held high_q1_setup high_q0_setup low_q1_setup low_q0_setup )
    let tsu_high_q1_setup = tsu_fail
    let tsu_high_q0_setup = tsu_fail
    let tsu_low_q1_setup = tsu_pass
    let tsu_low_q0_setup = tsu_pass
  else
    set trials = ( high_q1_setup high_q0_setup )
    foreach c high_q1_setup high_q0_setup
      let tsu_{$c} = floor((fail_{$c} + pass_{$c})/2*1e14 + 0.5)/1e14
    end
  end
  foreach c high_q1_setup high_q0_setup low_q1_setup low_q0_setup
    let def = {$c}
    let up = def[1]
    let t0 = 10n - tsu_{$c}
    let t1 = t0 + ramp
    let v0 = vsup*(1 - up)
    let v1 = vsup*up
    alter @vd_{$c}[pwl] = [ 0 $&v0 $&t0 $&v0 $&t1 $&v1 ]
  end
  tran 10p 14n 0 100p
  let t_end = -1
  meas tran t_end find v(vpwr) at=13.99n
  if t_end lt 0
    echo "Error: setup run $&step ended early"
    quit 1
  end

  foreach c $trials
    let def = {$c}
    let up = def[1]
    let su_t = -1
    if up eq 1
      set dir = rise
      meas tran su_t when v(q_{$c})=$&vhalf rise=1 td=$&t_edge
    else
      set dir = fall
      meas tran su_t when v(q_{$c})=$&vhalf fall=1 td=$&t_edge
    end
    let found = 1e9
    meas tran found find v(q_{$c}) at=9.9n
    let before = floor(abs(found - vsup*(1 - up))/vsup*1e5 + 0.5)/1e5
    let found = 1e9
    meas tran found find v(q_{$c}) at=13.9n
    let after = floor(abs(vsup*up - found)/vsup*1e5 + 0.5)/1e5
    let delay_ps = -1
    if su_t gt 0
      let delay_ps = floor((su_t - t_edge)*1e14 + 0.5)/100
    end
    let tsu = tsu_{$c}
    let tsu_ps = floor(tsu*1e14 + 0.5)/100
    if before gt q_limit
      echo "Error: Q of $c was not at the other value before R2 in setup run $&step"
      quit 1
    end

    if def[2] eq 0
      let ok = (delay_ps gt 0) & (after le q_limit)
      echo "trial reference $dir tsu_ps=$&tsu_ps delay_ps=$&delay_ps before=$&before after=$&after ok=$&ok"
      if ok eq 0
        echo "Error: the reference capture of $c failed"
        quit 1
      end
      if up eq 1
        let ref_high_q1_setup = delay_ps
      else
        let ref_high_q0_setup = delay_ps
      end
    else
      if up eq 1
        let ref = ref_high_q1_setup
      else
        let ref = ref_high_q0_setup
      end
      let ok = (delay_ps gt 0) & (delay_ps le push_limit*ref) & (after le q_limit)
      echo "trial setup $&step $dir tsu_ps=$&tsu_ps delay_ps=$&delay_ps before=$&before after=$&after ok=$&ok"
    end

    if def[0] eq 0
      if ok eq 0
        echo "Error: the setup search is not bracketed, D $&tsu_ps ps before CLK fails ($dir)"
        quit 1
      end
      if up eq 1
        let pass_high_q1_setup = tsu
      else
        let pass_high_q0_setup = tsu
      end
    end
    if def[0] eq 1
      if def[2] eq 2
        if ok eq 1
          if step eq 0
            echo "Error: the setup search is not bracketed, D $&tsu_ps ps before CLK passes ($dir)"
            quit 1
          end
          let pass_{$c} = tsu
        else
          let fail_{$c} = tsu
        end
      end
    end
  end
  destroy $curplot
  let step = step + 1
end
let setup_rise_ps = floor(pass_high_q1_setup*1e14 + 0.5)/100
let setup_fall_ps = floor(pass_high_q0_setup*1e14 + 0.5)/100
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"

* D AT THE SETUP LIMIT
foreach c high_q1_setup high_q0_setup low_q1_setup low_q0_setup
  let def = {$c}
  let up = def[1]
  if up eq 1
    let t0 = 10n - pass_high_q1_setup
  else
    let t0 = 10n - pass_high_q0_setup
  end
  let t1 = t0 + ramp
  let v0 = vsup*(1 - up)
  let v1 = vsup*up
  alter @vd_{$c}[pwl] = [ 0 $&v0 $&t0 $&v0 $&t1 $&v1 ]
end

* RETENTION SEARCH
* A case runs at 1 us, then at the cap if it held, and then halves its bracket, geometrically once
* it has held at some stall. Stalls are whole multiples of 10 ns, because $& prints six significant
* digits and every window then falls on a time that it prints exactly. A case bracketed to one
* step of that grid, or held at the cap, has its stall moved past the end of the run and is no longer
* judged.
let trial = 1
while trial le retention_trials
  let td_last = 0
  let active = 0
  foreach c $cases
    let def = {$c}
    let lo = lo_{$c}
    let hi = hi_{$c}
    if hi eq 0
      let stall = 1u
      if lo gt 0
        let stall = cap
      end
    else
      let stall = hi/2
      if lo gt 0
        let stall = sqrt(lo*hi)
      end
    end
    let stall = floor(stall*1e8 + 0.5)/1e8
    let act = (stall gt lo) & ((hi eq 0) | (stall lt hi)) & (stall ge stall_least) & (lo lt cap)
    if act eq 0
      let stall = 10m
    end
    let act_{$c} = act
    let stall_{$c} = stall
    let active = active + act
    if def[0] eq 1
      let td = 10n + stall
      alter @vchb_{$c}[pulse] = [ 0 $&vsup $&td $&ramp $&ramp 10n 1 ]
    else
      let td = 20n + stall
      alter @vchb_{$c}[pulse] = [ 0 $&vsup $&td $&ramp $&ramp 1 2 ]
    end
    if act eq 1
      if td gt td_last
        let td_last = td
      end
    end
  end
  if active eq 0
    break
  end
  * The step is held to tstop/200, so that the slow leak through a long stall is followed in at least
  * 200 steps. That is a judgement, and no committed run compares it with another step.
  let tstop = td_last + 40n
  let tmax = tstop/200
  tran $&tmax $&tstop 0 $&tmax
  let t_end = -1
  let t_check = tstop - 1n
  meas tran t_end find v(vpwr) at=$&t_check
  if t_end lt 0
    echo "Error: retention run $&trial ended early"
    quit 1
  end

  foreach c $cases
    let act = act_{$c}
    if act eq 1
      let def = {$c}
      let stall = stall_{$c}
      let lost = 0
      let qv = def[1]
      let fv = qv
      if def[2] eq 1
        let fv = 1 - qv
      end
      if def[0] eq 1
        let td = 10n + stall
        let ta_to = td + 10n
        let tn_from = 12n
        let tb_from = td + 20n
      else
        let td = 20n + stall
        let ta_to = td
        let tn_from = 22n
        let tb_from = td + 10n
      end
      let tn_to = td - 10n
      let tb_to = tb_from + 10n

      * Q from 2 ns after R2 up to the next rising edge, then after it
      let found = 1e9
      if qv eq 1
        meas tran found min v(q_{$c}) from=12n to=$&ta_to
        let xq = (vsup - found)/vsup
      else
        meas tran found max v(q_{$c}) from=12n to=$&ta_to
        let xq = found/vsup
      end
      let lost = lost + (found gt 1e8)
      let found = 1e9
      if fv eq 1
        meas tran found min v(q_{$c}) from=$&tb_from to=$&tb_to
        let xn = (vsup - found)/vsup
      else
        meas tran found max v(q_{$c}) from=$&tb_from to=$&tb_to
        let xn = found/vsup
      end
      let lost = lost + (found gt 1e8)
      let xq = floor(xq*1e5 + 0.5)/1e5
      let xn = floor(xn*1e5 + 0.5)/1e5
      let ok = (xq le q_limit) & (xn le q_limit)

      * floating nodes, margin from VDD/2 on their own side
      let node = 3
      foreach n x y qn
        let e = def[node]
        set level_{$n} = "-"
        let found = 1e9
        if e eq 1
          meas tran found min v(x{$c}.{$n}) from=$&tn_from to=$&tn_to
          let margin = floor((found - vhalf)/vsup*1e5 + 0.5)/1e5
        end
        if e eq 0
          meas tran found max v(x{$c}.{$n}) from=$&tn_from to=$&tn_to
          let margin = floor((vhalf - found)/vsup*1e5 + 0.5)/1e5
        end
        if e lt 2
          let lost = lost + (found gt 1e8)
          set level_{$n} = "$&margin"
          let ok = ok & (margin gt 0)
        end
        let node = node + 1
      end

      if lost gt 0
        echo "Error: a window measure of $c found nothing in retention run $&trial"
        quit 1
      end
      let stall_us = stall*1e6
      echo "trial retention $&trial $c stall_us=$&stall_us q=$&xq next=$&xn x=$level_x y=$level_y qn=$level_qn ok=$&ok"
      if ok eq 1
        let lo_{$c} = stall
      else
        let hi_{$c} = stall
      end
    end
  end
  destroy $curplot
  let trial = trial + 1
end
echo "retention search done"
quit 0
.endc
.end
