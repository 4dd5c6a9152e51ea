* the ff_mixer devices and connections that xschem/ff_mixer.sch must netlist to (any order, any instance names)
.subckt ff_mixer VCC GND RFP RFN LOP LON IFP IFN IREF
* RF coupling: quad A 20 pF per side as four 5 pF units, quad B 1.5 pF per side
XCA1 RFP XAP cap_cmim w=57.74e-6 l=57.74e-6
XCA2 RFP XAP cap_cmim w=57.74e-6 l=57.74e-6
XCA3 RFP XAP cap_cmim w=57.74e-6 l=57.74e-6
XCA4 RFP XAP cap_cmim w=57.74e-6 l=57.74e-6
XCA5 RFN XAN cap_cmim w=57.74e-6 l=57.74e-6
XCA6 RFN XAN cap_cmim w=57.74e-6 l=57.74e-6
XCA7 RFN XAN cap_cmim w=57.74e-6 l=57.74e-6
XCA8 RFN XAN cap_cmim w=57.74e-6 l=57.74e-6
XCB1 RFP XBP cap_cmim w=31.62e-6 l=31.62e-6
XCB2 RFN XBN cap_cmim w=31.62e-6 l=31.62e-6
* R_E array: rppd units w=2u l=1u (164.6 ohm); R_EA = four in parallel, R_EB = two in series; one dummy at each row end
XRA1 XAP EAP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA2 XAP EAP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA3 XAP EAP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA4 XAP EAP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA5 XAN EAN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA6 XAN EAN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA7 XAN EAN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRA8 XAN EAN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRB1 XBP MBP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRB2 MBP EBP GND rppd w=2e-6 l=1e-6 m=1 b=0
XRB3 XBN MBN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRB4 MBN EBN GND rppd w=2e-6 l=1e-6 m=1 b=0
XRD1 GND GND GND rppd w=2e-6 l=1e-6 m=1 b=0
XRD2 GND GND GND rppd w=2e-6 l=1e-6 m=1 b=0
* quad A (Nx = 4), collectors as drawn in ts_hbt_quad_nx4
XQA1 IFP BP EAP GND npn13G2 Nx=4
XQA2 IFN BN EAP GND npn13G2 Nx=4
XQA3 IFP BN EAN GND npn13G2 Nx=4
XQA4 IFN BP EAN GND npn13G2 Nx=4
* quad B (Nx = 1), collectors crossed at the IF
XQB1 IFN BP EBP GND npn13G2 Nx=1
XQB2 IFP BN EBP GND npn13G2 Nx=1
XQB3 IFN BN EBN GND npn13G2 Nx=1
XQB4 IFP BP EBN GND npn13G2 Nx=1
* tail mirror: one Nx = 1 reference on IREF, thirteen Nx = 1 units per node of quad A, one per node of quad B
XQR IREF IREF GND GND npn13G2 Nx=1
XTA1 EAP IREF GND GND npn13G2 Nx=1
XTA2 EAP IREF GND GND npn13G2 Nx=1
XTA3 EAP IREF GND GND npn13G2 Nx=1
XTA4 EAP IREF GND GND npn13G2 Nx=1
XTA5 EAP IREF GND GND npn13G2 Nx=1
XTA6 EAP IREF GND GND npn13G2 Nx=1
XTA7 EAP IREF GND GND npn13G2 Nx=1
XTA8 EAP IREF GND GND npn13G2 Nx=1
XTA9 EAP IREF GND GND npn13G2 Nx=1
XTA10 EAP IREF GND GND npn13G2 Nx=1
XTA11 EAP IREF GND GND npn13G2 Nx=1
XTA12 EAP IREF GND GND npn13G2 Nx=1
XTA13 EAP IREF GND GND npn13G2 Nx=1
XTA14 EAN IREF GND GND npn13G2 Nx=1
XTA15 EAN IREF GND GND npn13G2 Nx=1
XTA16 EAN IREF GND GND npn13G2 Nx=1
XTA17 EAN IREF GND GND npn13G2 Nx=1
XTA18 EAN IREF GND GND npn13G2 Nx=1
XTA19 EAN IREF GND GND npn13G2 Nx=1
XTA20 EAN IREF GND GND npn13G2 Nx=1
XTA21 EAN IREF GND GND npn13G2 Nx=1
XTA22 EAN IREF GND GND npn13G2 Nx=1
XTA23 EAN IREF GND GND npn13G2 Nx=1
XTA24 EAN IREF GND GND npn13G2 Nx=1
XTA25 EAN IREF GND GND npn13G2 Nx=1
XTA26 EAN IREF GND GND npn13G2 Nx=1
XTB1 EBP IREF GND GND npn13G2 Nx=1
XTB2 EBN IREF GND GND npn13G2 Nx=1
* base hold: 20 pF from the mirror base to GND as four 5 pF units
XCH1 IREF GND cap_cmim w=57.74e-6 l=57.74e-6
XCH2 IREF GND cap_cmim w=57.74e-6 l=57.74e-6
XCH3 IREF GND cap_cmim w=57.74e-6 l=57.74e-6
XCH4 IREF GND cap_cmim w=57.74e-6 l=57.74e-6
* V_B replica: npn13G2 Nx = 1 diode over an rppd to GND with a dummy at each end, fed from VCC through rppd; VB decoupled
XQV VB VB EV GND npn13G2 Nx=1
XRD3 GND GND GND rppd w=2e-6 l=12.85e-6 m=1 b=0
XRV EV GND GND rppd w=2e-6 l=12.85e-6 m=1 b=0
XRD4 GND GND GND rppd w=2e-6 l=12.85e-6 m=1 b=0
XRF VCC VB GND rppd w=2e-6 l=2.43e-6 m=1 b=0
XCV1 VB GND cap_cmim w=57.74e-6 l=57.74e-6
* LO coupling and switch-base bias, the bias pair with a dummy at each end
XCL1 LOP BP cap_cmim w=36.51e-6 l=36.51e-6
XCL2 LON BN cap_cmim w=36.51e-6 l=36.51e-6
XRD5 GND GND GND rppd w=2e-6 l=15.16e-6 m=1 b=0
XRD6 GND GND GND rppd w=2e-6 l=15.16e-6 m=1 b=0
XRL1 VB BP GND rppd w=2e-6 l=15.16e-6 m=1 b=0
XRL2 VB BN GND rppd w=2e-6 l=15.16e-6 m=1 b=0
* IF capacitors
XCI1 IFP GND cap_cmim w=18.26e-6 l=18.26e-6
XCI2 IFN GND cap_cmim w=18.26e-6 l=18.26e-6
.ends
