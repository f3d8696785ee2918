INV_X1 leakage at tt with A low and a gmin of 1e-15 S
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
va a 0 0

* the default abstol of 1 pA is above the leakage current
.option abstol=1e-18 gmin=1e-15
.dc va 0 0.01 0.01
.print dc i(vvdd) v(y)
.end
