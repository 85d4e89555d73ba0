* joltune test: forward current into the body of a dummy tied to its rail, with its junctions as extracted and as drawn
.include "$header"

* figures of X0 in ota_input_n and ota_input_p as extracted, and of the same dummy as drawn
* (end side 0.102 um2, 1.28 um; half an inner source 0.057 um2, 0.68 um); area and edge add
* 10 um2 and 100 um to the drawn one for the cross-check
vn_extracted bn_extracted 0 {vdd/2}
vn_drawn bn_drawn 0 {vdd/2}
vn_area bn_area 0 {vdd/2}
vn_edge bn_edge 0 {vdd/2}
xn_extracted 0 0 0 bn_extracted sg13_lv_nmos w=0.3u l=2u ng=1 as=41.0848p ps=288u ad=57f pd=0.68u
xn_drawn 0 0 0 bn_drawn sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ps=1.28u ad=57f pd=0.68u
xn_area 0 0 0 bn_area sg13_lv_nmos w=0.3u l=2u ng=1 as=10.102p ps=1.28u ad=57f pd=0.68u
xn_edge 0 0 0 bn_edge sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ps=101.28u ad=57f pd=0.68u

vdd vdd 0 {vdd}
vp_extracted bp_extracted 0 {vdd/2}
vp_drawn bp_drawn 0 {vdd/2}
vp_area bp_area 0 {vdd/2}
vp_edge bp_edge 0 {vdd/2}
xp_extracted vdd vdd vdd bp_extracted sg13_lv_pmos w=0.3u l=2u ng=1 as=8.5408p ps=71.04u ad=57f pd=0.68u
xp_drawn vdd vdd vdd bp_drawn sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ps=1.28u ad=57f pd=0.68u
xp_area vdd vdd vdd bp_area sg13_lv_pmos w=0.3u l=2u ng=1 as=10.102p ps=1.28u ad=57f pd=0.68u
xp_edge vdd vdd vdd bp_edge sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ps=101.28u ad=57f pd=0.68u

.option gmin=1e-15

.control
op
* the nmos draws its current out of the input, the pmos drives it into the input
let n_extracted_pa = -1e12*i(vn_extracted)
let n_drawn_pa = -1e12*i(vn_drawn)
let n_area_pa = -1e12*i(vn_area)
let n_edge_pa = -1e12*i(vn_edge)
let p_extracted_pa = 1e12*i(vp_extracted)
let p_drawn_pa = 1e12*i(vp_drawn)
let p_area_pa = 1e12*i(vp_area)
let p_edge_pa = 1e12*i(vp_edge)
let n_extra_pa = n_extracted_pa - n_drawn_pa
let p_extra_pa = p_extracted_pa - p_drawn_pa
print n_extracted_pa n_drawn_pa n_area_pa n_edge_pa n_extra_pa
print p_extracted_pa p_drawn_pa p_area_pa p_edge_pa p_extra_pa
.endc

.end
