* shielded_route: aggressor coupling into the pair, shielded and bare

* coupling: AGG driven from 50 ohm and returned on AGND, each signal's near end loaded by 50 ohm, far ends
* by their rsil units to GND
Xs pS nS aS 0 0 ts_shielded_route_m3_l50
Xb pB nB aB 0 0 ts_bare_route_m3_l50
Vs vs 0 dc 0 ac 1
Vb vb 0 dc 0 ac 1
Rgs vs aS 50
Rgb vb aB 50
RpS pS 0 50
RnS nS 0 50
RpB pB 0 50
RnB nB 0 50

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

.endc
.end
