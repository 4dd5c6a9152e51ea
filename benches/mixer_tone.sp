* ff_mixer: two-tone test at two levels 3 dB apart, LO 2.3 GHz, RF 2.41 and 2.42 GHz

* the bench holds the only ideal elements: one supply for the block, both bias tees and IREF,
* 470 ohm loads with 10 uH chokes and 0.2 pF, 50 ohm RF and LO sources on each side
* atone is the open-circuit peak of each tone across the 100 ohm differential source at -37 dBm
* (12.63 mV), and the second run is 3 dB lower; alo gives 0.166 V peak per side at the bases
.param atone = 12.63m
.param scale = 1
.param tones = 1
.param alo = 0.1765
* reltol 1e-4 left a solver error 10 dB under the IM3 at the lower level, and a 5 ps step moved IM3
* by 10 dB at fast_cold (doc/studies/tone_window.rst, doc/studies/tone_long_form.rst); KLU reads the
* same IIP3 as the default solver in less time
.option reltol=1e-5 klu

X1 vcc 0 rfp rfn lop lon pinp pinn iref ff_mixer
Vpinp ifp pinp 0
Vpinn ifn pinn 0
Vdd vcc 0 {vdd}
Rlp vcc ifp 470
Llp vcc ifp 10u
Clp ifp 0 0.2p
Rln vcc ifn 470
Lln vcc ifn 10u
Cln ifn 0 0.2p
Iref vcc iref 0.21m

Vsp sp sp1 sin(0 {tones*scale*atone/2} 2.41g)
Vsp1 sp1 0 sin(0 {tones*scale*atone/2} 2.42g)
Vsn sn sn1 sin(0 {-tones*scale*atone/2} 2.41g)
Vsn1 sn1 0 sin(0 {-tones*scale*atone/2} 2.42g)
Rsp sp rfp 50
Rsn sn rfn 50

Vlp slp 0 sin(0 {alo} 2.3g)
Vln sln 0 sin(0 {-alo} 2.3g)
Rlop slp lop 50
Rlon sln lon 50

* the chokes start at the pins' mean current with the LO on: the difference from the operating point
* is fed in beside them until 0.5 ns, by when the LO has moved the pins' mean current over, so the
* step that a mismatch sample's IF split leaves decays from a fraction of its size
.param shiftp = 0
.param shiftn = 0
Ishiftp vcc ifp pwl(0 {shiftp} 0.5n {shiftp} 0.51n 0)
Ishiftn vcc ifn pwl(0 {shiftn} 0.5n {shiftn} 0.51n 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* the LO alone: each pin's current at the operating point and its mean over 46 LO periods
alterparam tones = 0
reset
tran 10p 60n 0 10p
meas tran pinp_off find i(vpinp) at=0
meas tran pinn_off find i(vpinn) at=0
meas tran pinp_on avg i(vpinp) from=40n to=60n
meas tran pinn_on avg i(vpinn) from=40n to=60n
let shift_p = pinp_off - pinp_on
let shift_n = pinn_off - pinn_on
alterparam shiftp = $&shift_p
alterparam shiftn = $&shift_n
alterparam tones = 1

* each level records its window of 100 ns from 130 ns and 10 ns past it, where benches/mixer_tone.py
* reads the chokes' remaining decay and takes it out of the window
* level high
alterparam scale = 1
reset
tran 2.5p 240n 130n 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata tone_high.txt vif vpin

* level low
alterparam scale = 0.70795
reset
tran 2.5p 240n 130n 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata tone_low.txt vif vpin
.endc
.end
