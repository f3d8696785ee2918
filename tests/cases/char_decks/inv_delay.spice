INV_X1 delay, transition and energy at tt, input slew 0.25 ns, load 0.015 pF
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 25
.include INV_X1.spice

xdut a y vdd vss INV_X1
vvdd vdd 0 3.3
vvss vss 0 0
cy y 0 15f

* a 20-80 slew of 0.25 ns is a rail-to-rail ramp of 0.25 / 0.6 ns
va a 0 pwl(0 0 1n 0 1.416667n 3.3 8n 3.3 8.416667n 0)

.tran 1p 15n
.meas tran fall_delay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.meas tran rise_delay trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
.meas tran fall_slew trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1
.meas tran rise_slew trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1

* supply charge from the start of each input ramp until 5.4 ns after its end
.meas tran fall_charge integ i(vvdd) from=1n to=6.816667n
.meas tran rise_charge integ i(vvdd) from=8n to=13.816667n
.end
