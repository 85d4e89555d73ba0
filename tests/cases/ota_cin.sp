* joltune test: capacitance of the OTA's inn, open loop with the DC loop closed through 1e12 H
.include "$header"
.include "$netlist"

vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2}
iref iref vss $iref
xdut inp inn out iref $trim vdd vss ota
cload out 0 1p

* vprobe drives inn from an AC ground, so its current is inn's admittance
eloop loop 0 out 0 1
lloop loop held 1e12
cloop held 0 1
vprobe inn held dc 0 ac 1

.option gmin=1e-15
$nodesets

.control
op
ac lin 1 10k 10k
let admittance = i(vprobe)
let cin_ff = -1e15*imag(admittance)/(2*pi*10e3)
print cin_ff
.endc

.end
