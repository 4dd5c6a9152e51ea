* ff_mixer: two-tone test at two levels 3 dB apart, LO 2.3 GHz, RF 2.41 and 2.42 GHz

* the bench holds the only ideal elements: one supply for the block, both bias tees and IREF,
* 470 ohm loads with 10 uH chokes and 0.2 pF, 50 ohm RF and LO sources on each side
* atone is the open-circuit peak of each tone across the 100 ohm differential source at -37 dBm
* (12.63 mV), and the second run is 3 dB lower; alo gives 0.166 V peak per side at the bases
.param atone = 12.63m
.param scale = 1
.param alo = 0.1765
* the default reltol moved IM3 by 2 dB against the long form, and a 5 ps step by 10 dB at fast_cold,
* where the null is deepest (doc/studies/tone_long_form.rst)
.option reltol=1e-4

X1 vcc 0 rfp rfn lop lon ifp ifn iref ff_mixer
Vdd vcc 0 {vdd}
Rlp vcc ifp 470
Llp vcc ifp 10u
Clp ifp 0 0.2p
Rln vcc ifn 470
Lln vcc ifn 10u
Cln ifn 0 0.2p
Iref vcc iref 0.21m

Vsp sp sp1 sin(0 {scale*atone/2} 2.41g)
Vsp1 sp1 0 sin(0 {scale*atone/2} 2.42g)
Vsn sn sn1 sin(0 {-scale*atone/2} 2.41g)
Vsn1 sn1 0 sin(0 {-scale*atone/2} 2.42g)
Rsp sp rfp 50
Rsn sn rfn 50

Vlp slp 0 sin(0 {alo} 2.3g)
Vln sln 0 sin(0 {-alo} 2.3g)
Rlop slp lop 50
Rlon sln lon 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* the window opens after twenty time constants of the chokes (21 ns): after ten, the decay of the IF
* step that the LO start leaves in a mismatch sample lay 20 dB over the IM3 at the lower level
tran 2.5p 640n 440n 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata tone_high.txt vif vpin
* reset clears ngspice's analysis time, so the first run's time is printed here
rusage time

alterparam scale = 0.70795
reset
tran 2.5p 640n 440n 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata tone_low.txt vif vpin
rusage all
.endc
.end
