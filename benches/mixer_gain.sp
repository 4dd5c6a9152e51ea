* ff_mixer: conversion gain at 2.4 GHz (LO 2.3 GHz) and at 5.8 GHz (LO 5.7 GHz)

* one tone of 12.6 mV open-circuit peak per side (-31 dBm available), a 20 ns window after 40 ns,
* which holds 2 IF periods and a whole number of RF and LO periods at both frequencies
.param atone = 25.21m
.param frf = 2.4g
.param flo = 2.3g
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

Vsp sp 0 sin(0 {atone/2} {frf})
Vsn sn 0 sin(0 {-atone/2} {frf})
Rsp sp rfp 50
Rsn sn rfn 50

Vlp slp 0 sin(0 {alo} {flo})
Vln sln 0 sin(0 {-alo} {flo})
Rlop slp lop 50
Rlon sln lon 50

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

tran 5p 60n 40n 5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata gain_2g4.txt vif vpin

alterparam frf = 5.8g
alterparam flo = 5.7g
reset
tran 2.5p 60n 40n 2.5p
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata gain_5g8.txt vif vpin
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end
