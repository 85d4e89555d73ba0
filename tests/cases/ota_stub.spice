* ota, booster form stub: written for tests/test_bench.py, not by the sizer
* A five-transistor body-driven amplifier with the ports of cells/ota.spice, and
* no booster. The pmos pair Mp1, Mp2 (gates on vss, bodies on inp and inn) takes
* its tail from Mp5, which mirrors the diode Mp6 at iref. Each trim pin, when
* low, switches in a further diode leg (1, 2 and 4 um wide), so code 7 gives the
* largest tail current. The nmos mirror Mn3, Mn4 loads the pair. a is the mirror
* gate, x the tail node and y the midpoint of the output-side mirror device,
* which is two instances in series. Every stacked instance lies on the fitted grid.
.subckt ota inp inn out iref trim0 trim1 trim2 vdd vss
* reference and trim legs
xmp6 iref iref vdd vdd sg13_lv_pmos w=1u l=5u
xmp6t0 iref iref s0 vdd sg13_lv_pmos w=1u l=5u
xmps0 s0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.5u
xmp6t1 iref iref s1 vdd sg13_lv_pmos w=2u l=5u
xmps1 s1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.5u
xmp6t2 iref iref s2 vdd sg13_lv_pmos w=4u l=5u
xmps2 s2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.5u

* tail
xmp5_0 x iref t5 vdd sg13_lv_pmos w=1u l=1u
xmp5_1 t5 iref vdd vdd sg13_lv_pmos w=1u l=1u

* body-driven pair
xmp1 a vss x inp sg13_lv_pmos w=0.15u l=10u
xmp2 out vss x inn sg13_lv_pmos w=0.15u l=10u

* mirror load
xmn3_0 a a m3 vss sg13_lv_nmos w=1u l=5u
xmn3_1 m3 a vss vss sg13_lv_nmos w=1u l=5u
xmn4_0 out a y vss sg13_lv_nmos w=1u l=5u
xmn4_1 y a vss vss sg13_lv_nmos w=1u l=5u
.ends ota
