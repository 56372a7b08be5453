* vioclk output buffer from ring phase 1 into the converter clock tree
.subckt outbuf VDD VSS EN INP INN OUTP OUTN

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
* 3 + 3 fins, fanout of about 4 from the gated input stage
Np2p P2 P1 VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nn2p P2 P1 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Np2n N2 N1 VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Nn2n N2 N1 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
* 2 + 2 fins cross-coupled
Np2x P2 N2 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn2x P2 N2 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Np2y N2 P2 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn2y N2 P2 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_P2 P2 VSS {wscale*0.15f}
Cw_N2 N2 VSS {wscale*0.15f}

* stage 3
* 10 + 8 fins, fanout of 3
Np3p P3 P2 VDD VDD pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nn3p P3 P2 VSS VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Np3n N3 N2 VDD VDD pmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nn3n N3 N2 VSS VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
* 4 + 3 fins cross-coupled, about 40 % of the stage
Np3x P3 N3 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn3x P3 N3 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Np3y N3 P3 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn3y N3 P3 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Cw_P3 P3 VSS {wscale*0.15f}
Cw_N3 N3 VSS {wscale*0.15f}

* stage 4
* 32 + 26 fins, fanout of 3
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
* 112 + 90 fins: full swing into 120 fF at ss and 6.25 GHz, pmos wider for equal edges
Np5p OUTN P4 VDD VDD pmos_lvt l=20n nfin=112 asej=1.02816e-13 adej=1.02816e-13 psej=6.116e-06 pdej=6.116e-06
Nn5p OUTN P4 VSS VSS nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4.928e-06 pdej=4.928e-06
Np5n OUTP N4 VDD VDD pmos_lvt l=20n nfin=112 asej=1.02816e-13 adej=1.02816e-13 psej=6.116e-06 pdej=6.116e-06
Nn5n OUTP N4 VSS VSS nmos_lvt l=20n nfin=90 asej=8.262e-14 adej=8.262e-14 psej=4.928e-06 pdej=4.928e-06

.ends outbuf
