* joltune test: common-mode rejection at DC, the buffer of the cm bench with both inputs 5 mV below and above
.include "$header"
.include "$netlist"

vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2}
* one source moves both inputs, so that a dc sweep carries the first operating point on to the second
vmove move 0 dc 0
ecm inn out move 0 1
eshift inp_common inp move 0 1
iref iref vss $iref
xdut inp inn out iref $trim vdd vss ota
cload out 0 1p

* out moves by microvolts, so the tolerances are below ngspice's defaults; with reltol 1e-8 the operating
* point lands in a second state with out near 76 mV
.option gmin=1e-15 reltol=1e-6 vntol=1e-10
$nodesets

.control
dc vmove -5m 5m 10m
let cmrr_db = -20*log10(abs(v(out)[1] - v(out)[0])/0.01)
print cmrr_db
.endc

.end
