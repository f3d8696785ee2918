* setup of a falling S1 into RMUX4 while Y rises

* with S0 = 1 the stored select moves from 3 (A3 = 0) to 1 (A1 = 1), so Y rises as the new bit is taken
* WE and S1 fall with 1.5 ns slews (20 to 80 %), and S1 reaches 50 % lead before WE does
.param lead=3n
.param slew_ramp={1.5n / 0.6}
.param we_mid=5n

vdd vdd 0 {vdd}
vss vss 0 0
vwe we 0 pwl(0 {vdd} {we_mid - slew_ramp / 2} {vdd} {we_mid + slew_ramp / 2} 0)
vs1 s1 0 pwl(0 {vdd} {we_mid - lead - slew_ramp / 2} {vdd} {we_mid - lead + slew_ramp / 2} 0)
vs0 s0 0 {vdd}
va0 a0 0 {vdd}
va1 a1 0 {vdd}
va2 a2 0 0
va3 a3 0 0
x1 a0 a1 a2 a3 s0 s1 we y vdd vss RMUX4
cy y 0 15f

.control
let half = 0
let stores = 0
let trial = 0
let early = 3e-9
let late = -1e-9
let step = 0

* store1 holds the complement of S1, so the new bit is kept once it ends high
while step lt 14
  if step eq 0
    let trial = early
  end
  if step eq 1
    let trial = late
  end
  if step gt 1
    let trial = (early + late) / 2
  end
  alterparam lead = $&trial
  reset
  tran 10p 11n
  let half = v(vdd)[0] / 2
  meas tran store1_end find v(x1.store1) at=10.9n
  let stores = store1_end gt half
  if step eq 0
    if stores eq 0
      echo "Error: a lead of 3 ns does not store S1 = 0"
    end
  end
  if step eq 1
    if stores
      echo "Error: S1 falling 1 ns after WE is stored"
    end
  end
  if step gt 1
    if stores
      let early = trial
    else
      let late = trial
    end
  end
  let step = step + 1
end

let s1_setup_ps = early * 1e12
let s1_setup_span_ps = (early - late) * 1e12
print s1_setup_ps s1_setup_span_ps
.endc
.end
