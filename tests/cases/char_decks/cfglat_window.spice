CFGLAT write window and enable pulse width at tt, enable slew 0.25 ns, data slew 0.1 ns
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.include CFGLAT.spice

vvdd vdd 0 3.3
vvss vss 0 0

* enable falls through 50 % at 3 ns; D rises through 50 % 0.15 ns and 0.30 ns before that
vwe we 0 pwl(0 3.3 2.791667n 3.3 3.208333n 0)
vdlate dlate 0 pwl(0 0 2.766667n 0 2.933333n 3.3)
vdearly dearly 0 pwl(0 0 2.616667n 0 2.783333n 3.3)
xlate dlate we qlate vdd vss CFGLAT
xearly dearly we qearly vdd vss CFGLAT
clate qlate 0 1f
cearly qearly 0 1f

* enable closes at 0.2 ns, D moves to the new bit at 0.6 ns, and the enable pulses from 2 ns for 0.12 ns
* or 0.35 ns (50 % to 50 %); both pulses are narrower than their 0.4167 ns ramp, so they turn back
* at the ramp's rate before the rail
vwenarrow wenarrow 0 pwl(0 3.3 0.2n 3.3 0.366667n 0 1.791667n 0 2.06n 2.1252 2.328333n 0)
vwewide wewide 0 pwl(0 3.3 0.2n 3.3 0.366667n 0 1.791667n 0 2.175n 3.036 2.558333n 0)
vdup dup 0 pwl(0 0 0.6n 0 0.766667n 3.3)
vddown ddown 0 pwl(0 3.3 0.6n 3.3 0.766667n 0)
xnarrowup dup wenarrow qnarrowup vdd vss CFGLAT
xnarrowdown ddown wenarrow qnarrowdown vdd vss CFGLAT
xwideup dup wewide qwideup vdd vss CFGLAT
xwidedown ddown wewide qwidedown vdd vss CFGLAT
cnarrowup qnarrowup 0 1f
cnarrowdown qnarrowdown 0 1f
cwideup qwideup 0 1f
cwidedown qwidedown 0 1f

.tran 5p 10n
.meas tran late_peak max v(qlate) from=2.6n to=10n
.meas tran late_end find v(qlate) at=9.5n
.meas tran early_end find v(qearly) at=9.5n
.meas tran narrow_up_end find v(qnarrowup) at=9.5n
.meas tran narrow_down_end find v(qnarrowdown) at=9.5n
.meas tran wide_up_end find v(qwideup) at=9.5n
.meas tran wide_down_end find v(qwidedown) at=9.5n
.end
