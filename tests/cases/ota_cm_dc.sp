* joltune test: common-mode rejection at DC, the buffer of the cm bench with both inputs 5 mV below and above
.include "$header"
.include "$netlist"

vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2}
vcm inn out dc -5m
vshift inp_common inp dc -5m
iref iref vss $iref
xdut inp inn out iref $trim vdd vss ota
cload out 0 1p

* out moves by microvolts, so the tolerances are below ngspice's defaults; with reltol 1e-8 the operating
* point lands in a second state with out near 76 mV
.option gmin=1e-15 reltol=1e-6 vntol=1e-10
$nodesets

.control
op
let low = v(out)
alter vcm dc=5m
alter vshift dc=5m
op
let high = v(out)
let cmrr_db = -20*log10(abs(high - op1.low)/0.01)
print cmrr_db
.endc

.end
