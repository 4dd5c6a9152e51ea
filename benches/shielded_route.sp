* shielded_route: aggressor coupling into the pair, shielded and bare, and the pair's capacitance to the shield

* coupling: AGG driven from 50 ohm, each signal's near end loaded by 50 ohm, far ends by their rsil units
Xs pS nS aS 0 ts_shielded_route_m3_l50
Xb pB nB aB 0 ts_bare_route_m3_l50
Vs vs 0 dc 0 ac 1
Vb vb 0 dc 0 ac 1
Rgs vs aS 50
Rgb vb aB 50
RpS pS 0 50
RnS nS 0 50
RpB pB 0 50
RnB nB 0 50

* capacitance: both signals and the aggressor at one potential, so only the shield net draws current
X50 p50 n50 a50 0 ts_shielded_route_m3_l50
X200 p200 n200 a200 0 ts_shielded_route_m3_l200_bend
Vp50 p50 0 dc 0 ac 1
Vn50 n50 0 dc 0 ac 1
Va50 a50 0 dc 0 ac 1
Vp200 p200 0 dc 0 ac 1
Vn200 n200 0 dc 0 ac 1
Va200 a200 0 dc 0 ac 1

.control
ac lin 1 2.4e9 2.4e9
let shielded_dm_2g4_db = -db((v(pS) - v(nS))/v(aS))
let shielded_cm_2g4_db = -db((v(pS) + v(nS))/(2*v(aS)))
let bare_dm_2g4_db = -db((v(pB) - v(nB))/v(aB))
let bare_cm_2g4_db = -db((v(pB) + v(nB))/(2*v(aB)))
print shielded_dm_2g4_db shielded_cm_2g4_db bare_dm_2g4_db bare_cm_2g4_db

ac lin 1 5.8e9 5.8e9
let shielded_dm_5g8_db = -db((v(pS) - v(nS))/v(aS))
let shielded_cm_5g8_db = -db((v(pS) + v(nS))/(2*v(aS)))
let bare_dm_5g8_db = -db((v(pB) - v(nB))/v(aB))
let bare_cm_5g8_db = -db((v(pB) + v(nB))/(2*v(aB)))
print shielded_dm_5g8_db shielded_cm_5g8_db bare_dm_5g8_db bare_cm_5g8_db

* per um of centreline: the 150 um that the long route adds, so ends and terminations cancel
ac lin 1 1e9 1e9
let c50_ff = -imag(i(Vp50) + i(Vn50))/(2*2*pi*1e9)*1e15
let c200_ff = -imag(i(Vp200) + i(Vn200))/(2*2*pi*1e9)*1e15
let shield_cap_ff_per_um = (c200_ff - c50_ff)/150
print c50_ff c200_ff shield_cap_ff_per_um
.endc
.end
