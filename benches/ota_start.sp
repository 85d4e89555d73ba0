* joltune OTA start-up, unity-gain buffer at VDD/2 with 1 pF while VDD rises from 0 in $ramp s
.include "$header"
.include "$netlist"

* supplies and the input at VDD/2 throughout
vdd vdd 0 pwl(0 0 $ramp {vdd})
vss vss 0 0
ein inp 0 vdd 0 0.5

* the reference sink carries nothing below $on V of VDD and its full current from $full V, and never pulls
* iref below vss, as a reference that starts with the rail
biref iref vss i = $iref * min(max((v(vdd) - $on) / ($full - $on), 0), 1) * (1 - exp(-max(v(iref), 0) / $knee))

* trim pins tied to the rails of the corner's code
xdut inp out out iref $trim vdd vss ota
cload out 0 1p

* every node starts at 0 V with the rail, so no starting points are given; trapezoidal integration stops
* on timestep too small in an isolbox diode early in the 100 ms ramp
.option gmin=1e-15 method=gear

.control
tran 1u $stop 0 $tmax
set wr_singlescale
set wr_vecnames
let vsupply = v(vdd)
let vout = v(out)
wrdata ota_start_wave.txt vsupply vout
.endc

.end
