* vioclk output buffer from ring phase 1 into the converter clock tree
.subckt outbuf VDD VSS EN INP INN OUTP OUTN
+ DTP0 DTP1 DTP2 DTP3 DTP4 DTPB0 DTPB1 DTPB2 DTPB3 DTPB4
+ DTN0 DTN1 DTN2 DTN3 DTN4 DTNB0 DTNB1 DTNB2 DTNB3 DTNB4

* enable complement
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_ENB ENB VSS {wscale*0.15f}

* input stage from INP
* The ring swings only to VRING, so each side is AC coupled into a gated inverter that the
* feedback resistor biases at its own trip point. This also puts the switching point at the
* mean of the ring output, which is what holds the duty cycle near 50 %.
Ccp INP XP {5f*cscale}
Rbp XP P1 {1meg*rscale}
* 2 + 2 fins: the whole load on the ring output
Npip P1 XP HP VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnip P1 XP LP VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: the gating devices cost little speed
Npgp HP ENB VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nngp LP EN VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* EN low parks P1 high, beside an idle twin of the INN side park device
Npfp P1 EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnfp P1 VSS VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_XP XP VSS {wscale*0.15f}
Cw_HP HP VSS {wscale*0.15f}
Cw_LP LP VSS {wscale*0.15f}
Cw_P1 P1 VSS {wscale*0.15f}

* input stage from INN
Ccn INN XN {5f*cscale}
Rbn XN N1 {1meg*rscale}
Npin N1 XN HN VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnin N1 XN LN VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npgn HN ENB VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nngn LN EN VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* EN low parks N1 low, so every cross-coupled pair below rests in a state it agrees with
Npfn N1 VDD VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnfn N1 ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_XN XN VSS {wscale*0.15f}
Cw_HN HN VSS {wscale*0.15f}
Cw_LN LN VSS {wscale*0.15f}
Cw_N1 N1 VSS {wscale*0.15f}

* stage 2
* 5 + 5 fins, to keep the edges at P2 and N2 near 15 ps under the trim banks' 62 fins of gate
Np2p P2 P1 VDD VDD pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nn2p P2 P1 VSS VSS nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Np2n N2 N1 VDD VDD pmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Nn2n N2 N1 VSS VSS nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
* 3 + 3 fins cross-coupled
Np2x P2 N2 VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nn2x P2 N2 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Np2y N2 P2 VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nn2y N2 P2 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_P2 P2 VSS {wscale*0.15f}
Cw_N2 N2 VSS {wscale*0.15f}

* stage 3
* 15 + 12 fins, wide against the trim units, so that the trim compresses less toward 31
Np3p P3 P2 VDD VDD pmos_lvt l=20n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.78e-07 pdej=8.78e-07
Nn3p P3 P2 VSS VSS nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Np3n N3 N2 VDD VDD pmos_lvt l=20n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.78e-07 pdej=8.78e-07
Nn3n N3 N2 VSS VSS nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
* 6 + 5 fins cross-coupled, about 40 % of the stage
Np3x P3 N3 VDD VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Nn3x P3 N3 VSS VSS nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Np3y N3 P3 VDD VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Nn3y N3 P3 VSS VSS nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07
Cw_P3 P3 VSS {wscale*0.15f}
Cw_N3 N3 VSS {wscale*0.15f}

* duty trim at stage 3
* Each unit is a 1-fin leg with its gate on the stage input and a 1-fin switch at the rail,
* and bit i is 2^i units on one switch node. Banks A and B (DTN) raise the duty of OUTN
* against OUTP's, banks C and D (DTP) that of OUTP. With the trim at 0 all four banks are off
* and load P2, P3, N2 and N3 alike.
* Each switch node carries 0.15 fF a unit, the wire load of a local net scaled with its units,
* so that every unit sees the same node and merging the units of one level stays exact.
* bank A, pull-up on P3, on for DTN
Nla0u0 P3 P2 SA0 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa0u0 SA0 DTNB0 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla1u0 P3 P2 SA1 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa1u0 SA1 DTNB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla1u1 P3 P2 SA1 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa1u1 SA1 DTNB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla2u0 P3 P2 SA2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa2u0 SA2 DTNB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla2u1 P3 P2 SA2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa2u1 SA2 DTNB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla2u2 P3 P2 SA2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa2u2 SA2 DTNB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla2u3 P3 P2 SA2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa2u3 SA2 DTNB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u0 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u0 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u1 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u1 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u2 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u2 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u3 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u3 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u4 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u4 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u5 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u5 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u6 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u6 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla3u7 P3 P2 SA3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa3u7 SA3 DTNB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u0 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u0 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u1 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u1 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u2 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u2 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u3 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u3 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u4 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u4 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u5 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u5 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u6 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u6 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u7 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u7 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u8 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u8 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u9 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u9 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u10 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u10 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u11 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u11 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u12 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u12 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u13 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u13 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u14 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u14 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nla4u15 P3 P2 SA4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsa4u15 SA4 DTNB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_SA0 SA0 VSS {wscale*0.15f}
Cw_SA1 SA1 VSS {wscale*0.30f}
Cw_SA2 SA2 VSS {wscale*0.60f}
Cw_SA3 SA3 VSS {wscale*1.2f}
Cw_SA4 SA4 VSS {wscale*2.4f}

* bank B, pull-down on N3, on for DTN
Nlb0u0 N3 N2 SB0 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb0u0 SB0 DTN0 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb1u0 N3 N2 SB1 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb1u0 SB1 DTN1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb1u1 N3 N2 SB1 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb1u1 SB1 DTN1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb2u0 N3 N2 SB2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb2u0 SB2 DTN2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb2u1 N3 N2 SB2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb2u1 SB2 DTN2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb2u2 N3 N2 SB2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb2u2 SB2 DTN2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb2u3 N3 N2 SB2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb2u3 SB2 DTN2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u0 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u0 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u1 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u1 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u2 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u2 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u3 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u3 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u4 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u4 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u5 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u5 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u6 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u6 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb3u7 N3 N2 SB3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb3u7 SB3 DTN3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u0 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u0 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u1 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u1 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u2 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u2 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u3 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u3 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u4 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u4 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u5 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u5 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u6 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u6 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u7 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u7 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u8 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u8 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u9 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u9 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u10 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u10 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u11 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u11 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u12 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u12 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u13 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u13 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u14 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u14 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlb4u15 N3 N2 SB4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsb4u15 SB4 DTN4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_SB0 SB0 VSS {wscale*0.15f}
Cw_SB1 SB1 VSS {wscale*0.30f}
Cw_SB2 SB2 VSS {wscale*0.60f}
Cw_SB3 SB3 VSS {wscale*1.2f}
Cw_SB4 SB4 VSS {wscale*2.4f}

* bank C, pull-down on P3, on for DTP
Nlc0u0 P3 P2 SC0 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc0u0 SC0 DTP0 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc1u0 P3 P2 SC1 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc1u0 SC1 DTP1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc1u1 P3 P2 SC1 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc1u1 SC1 DTP1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc2u0 P3 P2 SC2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc2u0 SC2 DTP2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc2u1 P3 P2 SC2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc2u1 SC2 DTP2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc2u2 P3 P2 SC2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc2u2 SC2 DTP2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc2u3 P3 P2 SC2 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc2u3 SC2 DTP2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u0 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u0 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u1 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u1 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u2 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u2 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u3 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u3 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u4 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u4 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u5 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u5 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u6 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u6 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc3u7 P3 P2 SC3 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3u7 SC3 DTP3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u0 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u0 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u1 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u1 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u2 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u2 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u3 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u3 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u4 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u4 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u5 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u5 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u6 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u6 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u7 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u7 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u8 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u8 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u9 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u9 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u10 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u10 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u11 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u11 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u12 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u12 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u13 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u13 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u14 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u14 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nlc4u15 P3 P2 SC4 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4u15 SC4 DTP4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_SC0 SC0 VSS {wscale*0.15f}
Cw_SC1 SC1 VSS {wscale*0.30f}
Cw_SC2 SC2 VSS {wscale*0.60f}
Cw_SC3 SC3 VSS {wscale*1.2f}
Cw_SC4 SC4 VSS {wscale*2.4f}

* bank D, pull-up on N3, on for DTP
Nld0u0 N3 N2 SD0 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd0u0 SD0 DTPB0 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld1u0 N3 N2 SD1 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd1u0 SD1 DTPB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld1u1 N3 N2 SD1 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd1u1 SD1 DTPB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld2u0 N3 N2 SD2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd2u0 SD2 DTPB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld2u1 N3 N2 SD2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd2u1 SD2 DTPB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld2u2 N3 N2 SD2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd2u2 SD2 DTPB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld2u3 N3 N2 SD2 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd2u3 SD2 DTPB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u0 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u0 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u1 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u1 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u2 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u2 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u3 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u3 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u4 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u4 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u5 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u5 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u6 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u6 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld3u7 N3 N2 SD3 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3u7 SD3 DTPB3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u0 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u0 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u1 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u1 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u2 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u2 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u3 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u3 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u4 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u4 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u5 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u5 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u6 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u6 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u7 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u7 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u8 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u8 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u9 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u9 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u10 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u10 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u11 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u11 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u12 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u12 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u13 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u13 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u14 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u14 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nld4u15 N3 N2 SD4 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4u15 SD4 DTPB4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_SD0 SD0 VSS {wscale*0.15f}
Cw_SD1 SD1 VSS {wscale*0.30f}
Cw_SD2 SD2 VSS {wscale*0.60f}
Cw_SD3 SD3 VSS {wscale*1.2f}
Cw_SD4 SD4 VSS {wscale*2.4f}

* stage 4
* 32 + 26 fins, fanout of 2
Np4p P4 P3 VDD VDD pmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06
Nn4p P4 P3 VSS VSS nmos_lvt l=20n nfin=26 asej=2.3868e-14 adej=2.3868e-14 psej=1.472e-06 pdej=1.472e-06
Np4n N4 N3 VDD VDD pmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06
Nn4n N4 N3 VSS VSS nmos_lvt l=20n nfin=26 asej=2.3868e-14 adej=2.3868e-14 psej=1.472e-06 pdej=1.472e-06
* 10 + 8 fins cross-coupled, about 30 % of the stage
Np4x P4 N4 VDD VDD pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nn4x P4 N4 VSS VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Np4y N4 P4 VDD VDD pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nn4y N4 P4 VSS VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Cw_P4 P4 VSS {wscale*0.15f}
Cw_N4 N4 VSS {wscale*0.15f}

* output drivers
* Five inversions, so the INP chain drives OUTN and the INN chain drives OUTP.
* 107 + 90 fins: full swing into 120 fF at ss and 6.25 GHz. The trim leaves the mean duty of
* OUTP and OUTN alone, so the P/N ratio places it between its values at ss and at tt and ff
* (50.1 %, 50.4 % and 50.5 % on the nominal die, whole deck).
Np5p OUTN P4 VDD VDD pmos_lvt l=20n nfin=107 asej=9.8226e-14 adej=9.8226e-14 psej=5.846e-06 pdej=5.846e-06
Nn5p OUTN P4 VSS VSS nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4.928e-06 pdej=4.928e-06
Np5n OUTP N4 VDD VDD pmos_lvt l=20n nfin=107 asej=9.8226e-14 adej=9.8226e-14 psej=5.846e-06 pdej=5.846e-06
Nn5n OUTP N4 VSS VSS nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4.928e-06 pdej=4.928e-06

.ends outbuf
