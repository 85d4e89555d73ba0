* joltune OTA common-mode rejection, unity-gain buffer at VDD/2 with 1 pF and vcm on both inputs
.include "$header"
.include "$netlist"

* supplies, reference sink, and vcm in series with both inputs
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2} ac 1
vcm inn out dc 0 ac 1
iref iref vss $iref

* trim pins tied to the rails of the corner's code
xdut inp inn out iref $trim vdd vss ota
cload out 0 1p

* the kit's junction currents are fA; ngspice's default gmin of 1 pS across each well diode would outweigh them
.option gmin=1e-15

* starting points of the operating point
$nodesets

.control
op
ac dec 10 1m 10
* with the loop closed out / vcm is the common-mode gain over 1 + the gain from inn, so its inverse at
* 1 mHz is the rejection
let common_db = vdb(out)
let cmrr_db = -common_db[0]
print cmrr_db
.endc

.end
