v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bare Metal3 pair, 50 um straight, rsil terminations and an aggressor returning on AGND} -330 -220 0 0 0.4 0.4 {}
N 160 -90 160 -30 {lab=RFP}
N 160 30 160 90 {lab=GND}
N 320 -90 320 -30 {lab=RFN}
N 320 30 320 90 {lab=GND}
N 480 -90 480 -30 {lab=AGG}
N 480 30 480 90 {lab=AGND}
C {devices/iopin.sym} -330 -120 0 0 {name=p1 lab=RFP}
C {devices/iopin.sym} -330 -90 0 0 {name=p2 lab=RFN}
C {devices/iopin.sym} -330 -60 0 0 {name=p3 lab=AGG}
C {devices/iopin.sym} -330 -30 0 0 {name=p4 lab=AGND}
C {devices/iopin.sym} -330 0 0 0 {name=p5 lab=GND}
C {sg13g2_pr/rsil.sym} 160 0 0 0 {name=RTP
w=1e-6
l=6e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 320 0 0 0 {name=RTN
w=1e-6
l=6e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 480 0 0 0 {name=RTA
w=1e-6
l=6e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 -90 1 0 {name=l1 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 320 -90 1 0 {name=l2 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 480 -90 1 0 {name=l3 sig_type=std_logic lab=AGG}
C {devices/lab_pin.sym} 160 90 3 0 {name=l4 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 320 90 3 0 {name=l5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 480 90 3 0 {name=l6 sig_type=std_logic lab=AGND}
