* joltune OTA input offset, unity-gain buffer at VDD/2 with 1 pF
.include "$header"
.include "$netlist"

* supplies, input and reference sink
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 {vdd/2}
iref iref vss $iref

* trim pins tied to the rails of the corner's code
xdut inp out out iref $trim vdd vss ota
cload out 0 1p

* the kit's junction currents are fA; ngspice's default gmin of 1 pS across each well diode would outweigh them
.option gmin=1e-15

* starting points of the operating point
$nodesets

.control
op
let vout_mv = 1e3*v(out)
let vos_mv = 1e3*(v(out) - v(inp))
print vout_mv
print vos_mv
.endc

.end
