* joltune OTA open-loop gain from each input, 1 pF, DC loop closed through 1e12 H
.include "$header"
.include "$netlist"

* supplies, input and reference sink
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2} ac 1
iref iref vss $iref

* trim pins tied to the rails of the corner's code
xdut inp inn out iref $trim vdd vss ota
cload out 0 1p

* lloop closes the loop at DC only, so out keeps its operating point and is open at 1 mHz; vdrive drives inn
eloop loop 0 out 0 1
lloop loop held 1e12
cloop held 0 1
vdrive inn held dc 0 ac 0


* the kit's junction currents are fA; ngspice's default gmin of 1 pS across each well diode would outweigh them
.option gmin=1e-15

* starting points of the operating point
$nodesets

.control
op
set wr_singlescale
set wr_vecnames

* from inp, then from inn, inverted
ac dec 50 1m 1g
let magnitude_db = vdb(out)
let phase_deg = 180/pi*cph(v(out))
wrdata ota_ac_curve.txt magnitude_db phase_deg
alter vin acmag=0
alter vdrive acmag=1
ac dec 50 1m 1g
let magnitude_db = vdb(out)
let phase_deg = 180/pi*cph(-v(out))
wrdata ota_ac_inverting.txt magnitude_db phase_deg
.endc

.end
