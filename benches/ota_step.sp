* joltune OTA step response, unity-gain buffer at VDD/2 with 1 pF and a step of $step V
.include "$header"
.include "$netlist"

* supplies, input step and reference sink
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 pulse({vdd/2 - $step/2} {vdd/2 + $step/2} $delay 100n 100n 1 2)
iref iref vss $iref

* trim pins tied to the rails of the corner's code
xdut inp out out iref $trim vdd vss ota
cload out 0 1p

* the kit's junction currents are fA; ngspice's default gmin of 1 pS across each well diode would outweigh them;
* gear integration as in the start bench
.option gmin=1e-15 method=gear

* starting points of the operating point
$nodesets

.control
tran 1u $stop 0 $tmax
set wr_singlescale
set wr_vecnames
let vin = v(inp)
let vout = v(out)
wrdata ota_step_wave.txt vin vout
.endc

.end
