* ff_mixer: supply current with the LO on and no RF, and the voltages across the devices

* the window of 20 ns after 40 ns holds 46 whole LO periods
.param alo = 0.1765

X1 vcc 0 rfp rfn lop lon ifp ifn iref ff_mixer
Vdd vcc 0 {vdd}
Rlp vcc ifp 470
Llp vcc ifp 10u
Clp ifp 0 0.2p
Rln vcc ifn 470
Lln vcc ifn 10u
Cln ifn 0 0.2p
Iref vcc iref 0.21m

Rsp rfp 0 50
Rsn rfn 0 50

Vlp slp 0 sin(0 {alo} 2.3g)
Vln sln 0 sin(0 {-alo} 2.3g)
Rlop slp lop 50
Rlon sln lon 50

.control
tran 5p 60n 40n 5p
let idd = -i(vdd)
meas tran idd_a avg idd from=40n to=60n
let idd_ma = 1000*idd_a
echo idd_ma = $&idd_ma
meas tran iref_v avg v(iref) from=40n to=60n
echo iref_v = $&iref_v
meas tran vb_v avg v(x1.vb) from=40n to=60n
echo vb_v = $&vb_v

* ngspice's max() and min() reduce a vector to one number, so the sample-wise ones are written out
* tails: V_CE is the emitter node's voltage
let ta = (v(x1.eap) + v(x1.ean) - abs(v(x1.eap) - v(x1.ean)))/2
let tb = (v(x1.ebp) + v(x1.ebn) - abs(v(x1.ebp) - v(x1.ebn)))/2
let tail = (ta + tb - abs(ta - tb))/2
meas tran tail_vce_min_v min tail from=40n to=60n
echo tail_vce_min_v = $&tail_vce_min_v

* switches: the lower emitter node under the higher collector, and the higher base over the lower collector
let ctop = (v(ifp) + v(ifn) + abs(v(ifp) - v(ifn)))/2
let clow = (v(ifp) + v(ifn) - abs(v(ifp) - v(ifn)))/2
let vce = ctop - tail
meas tran vce_max_v max vce from=40n to=60n
echo vce_max_v = $&vce_max_v
let btop = (v(x1.bp) + v(x1.bn) + abs(v(x1.bp) - v(x1.bn)))/2
let vbc = btop - clow
meas tran vbc_max_v max vbc from=40n to=60n
echo vbc_max_v = $&vbc_max_v
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
