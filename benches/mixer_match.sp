* ff_mixer: differential input return loss against 100 ohm at 2.4 and 5.8 GHz, LO pins at their bias

X1 vcc 0 rfp rfn lop lon ifp ifn iref ff_mixer
Vdd vcc 0 {vdd}
Rlp vcc ifp 470
Llp vcc ifp 10u
Clp ifp 0 0.2p
Rln vcc ifn 470
Lln vcc ifn 10u
Cln ifn 0 0.2p
Iref vcc iref 0.21m

Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp rfp 50
Rsn sn rfn 50

Vlp slp 0 0
Vln sln 0 0
Rlop slp lop 50
Rlon sln lon 50

.control
ac lin 1 2.4g 2.4g
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let rl = -db((zin - 100) / (zin + 100))
let zin_re = real(zin)
let zin_im = imag(zin)
echo rl_2g4_db = $&rl
echo zin_2g4_re = $&zin_re
echo zin_2g4_im = $&zin_im
ac lin 1 5.8g 5.8g
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let rl = -db((zin - 100) / (zin + 100))
echo rl_5g8_db = $&rl
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
