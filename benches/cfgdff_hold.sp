* hold of a falling D into CFGDFF after a long clock low time

* a first clock pulse (0.5 to 1.5 ns) stores 1, and the clock then stays low for low_time and rises for good
* D falls delay after the clock's rising 50 % point, and both edges have 0.05 ns slews (20 to 80 %)
.param delay=0.5n
.param low_time=2n
.param slew_ramp={0.05n / 0.6}
.param clock_mid={1.5n + low_time}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 0 {0.5n - slew_ramp / 2} 0 {0.5n + slew_ramp / 2} {vdd} {1.5n - slew_ramp / 2} {vdd}
+ {1.5n + slew_ramp / 2} 0 {clock_mid - slew_ramp / 2} 0 {clock_mid + slew_ramp / 2} {vdd})
vd d 0 pwl(0 {vdd} {clock_mid + delay - slew_ramp / 2} {vdd} {clock_mid + delay + slew_ramp / 2} 0)
x1 d clk q vdd vss CFGDFF
* the characteriser's load
cq q 0 1f

.control
let half = 0
let keeps = 0
let trial = 0
let early = -0.5e-9
let late = 0.5e-9
let step = 0

* slave holds the complement of Q, so the old bit is kept while it ends low and Q never drops past half
while step lt 13
  if step eq 0
    let trial = late
  end
  if step eq 1
    let trial = early
  end
  if step gt 1
    let trial = (early + late) / 2
  end
  alterparam delay = $&trial
  reset
  tran 2p 8n
  let half = v(vdd)[0] / 2
  meas tran slave_end find v(x1.slave) at=7.9n
  meas tran q_least min v(q) from=1.5n to=7.9n
  let keeps = (slave_end lt half) and (q_least gt half)
  if step eq 0
    if keeps eq 0
      echo "Error: D falling 0.5 ns after the clock edge is stored"
    end
  end
  if step eq 1
    if keeps
      echo "Error: D falling 0.5 ns before the clock edge is not stored"
    end
  end
  if step gt 1
    if keeps
      let late = trial
    else
      let early = trial
    end
  end
  let step = step + 1
end

let d_hold_ps = late * 1e12
let d_hold_span_ps = (late - early) * 1e12
print d_hold_ps d_hold_span_ps
.endc
.end
