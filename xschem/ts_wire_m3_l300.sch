v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Metal3 wire 300 um by 2 um, vias at both ends, into a rsil unit to GND} -330 -220 0 0 0.4 0.4 {}
N 160 -90 160 -30 {lab=IN}
N 160 30 160 90 {lab=GND}
C {devices/iopin.sym} -330 -120 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -330 -90 0 0 {name=p2 lab=GND}
C {sg13g2_pr/rsil.sym} 160 0 0 0 {name=RT
w=2e-6
l=12e-6
model=rsil
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 -90 1 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 160 90 3 0 {name=l2 sig_type=std_logic lab=GND}
