* vioclk divide-by-16 from ring phase 2
.subckt div16 VDD VSS EN CK DIV16

* enable complement
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_ENB ENB VSS {wscale*0.15f}

* input buffer
* CK only swings to VRING, so it is AC coupled into a NAND that the feedback resistor biases
* at its own trip point. The coupling cap is about eight times the gate, and the resistor
* keeps the droop of CKAC small over a half period at 2 GHz. While EN is low CKAC rests at
* VDD, so the first 5 ns or so of DIV16 after enable are not a valid count.
Ccouple CK CKAC {5f*cscale}
Rbias CKAC CKB {1meg*rscale}
* 2 + 2 fins: the whole load on CK
Npin CKB CKAC VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnin CKB CKAC CKS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* EN low holds CKB high and cuts the bias current
Nnbe CKS EN VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npbe CKB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_CKAC CKAC VSS {wscale*0.15f}
Cw_CKS CKS VSS {wscale*0.15f}
Cw_CKB CKB VSS {wscale*0.15f}
* 3 + 3 fins: squares the edge for the four clocked gates of stage 1
Npck CK1 CKB VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nnck CK1 CKB VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_CK1 CK1 VSS {wscale*0.15f}

* stage 1 at the ring rate
* 2 fins in the evaluate and output stages, 1 fin in the input stage
Np11 M11 Q1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np12 A1 CK1 M11 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn11 A1 Q1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np13 B1 CK1 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn12 B1 A1 M12 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn13 M12 CK1 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Np14 Q1 B1 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn14 Q1 CK1 M13 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn15 M13 B1 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* EN low holds CK1 low, which leaves Q1 floating, so a 1-fin device clears it without a fight
Nr1 Q1 ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_M11 M11 VSS {wscale*0.15f}
Cw_A1 A1 VSS {wscale*0.15f}
Cw_M12 M12 VSS {wscale*0.15f}
Cw_B1 B1 VSS {wscale*0.15f}
Cw_M13 M13 VSS {wscale*0.15f}
Cw_Q1 Q1 VSS {wscale*0.15f}

* stage 2
* 1 fin each from here on
Np21 M21 Q2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np22 A2 Q1 M21 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn21 A2 Q2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np23 B2 Q1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn22 B2 A2 M22 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn23 M22 Q1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np24 Q2 B2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn24 Q2 Q1 M23 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn25 M23 B2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nr2 Q2 ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_M21 M21 VSS {wscale*0.15f}
Cw_A2 A2 VSS {wscale*0.15f}
Cw_M22 M22 VSS {wscale*0.15f}
Cw_B2 B2 VSS {wscale*0.15f}
Cw_M23 M23 VSS {wscale*0.15f}
Cw_Q2 Q2 VSS {wscale*0.15f}

* stage 3
Np31 M31 Q3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np32 A3 Q2 M31 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn31 A3 Q3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np33 B3 Q2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn32 B3 A3 M32 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn33 M32 Q2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np34 Q3 B3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn34 Q3 Q2 M33 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn35 M33 B3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nr3 Q3 ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_M31 M31 VSS {wscale*0.15f}
Cw_A3 A3 VSS {wscale*0.15f}
Cw_M32 M32 VSS {wscale*0.15f}
Cw_B3 B3 VSS {wscale*0.15f}
Cw_M33 M33 VSS {wscale*0.15f}
Cw_Q3 Q3 VSS {wscale*0.15f}

* stage 4
Np41 M41 Q4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np42 A4 Q3 M41 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn41 A4 Q4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np43 B4 Q3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn42 B4 A4 M42 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn43 M42 Q3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np44 Q4 B4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn44 Q4 Q3 M43 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn45 M43 B4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nr4 Q4 ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_M41 M41 VSS {wscale*0.15f}
Cw_A4 A4 VSS {wscale*0.15f}
Cw_M42 M42 VSS {wscale*0.15f}
Cw_B4 B4 VSS {wscale*0.15f}
Cw_M43 M43 VSS {wscale*0.15f}
Cw_Q4 Q4 VSS {wscale*0.15f}

* output driver
* 1 + 1 then 2 + 2 fins into a kit inverter and the route to the logic
Npo1 Q4B Q4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nno1 Q4B Q4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npo2 DIV16 Q4B VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nno2 DIV16 Q4B VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_Q4B Q4B VSS {wscale*0.15f}

.ends div16
