* vioclk output buffer from ring phase 1 into the converter clock tree
.subckt outbuf VDD VSS EN INP INN OUTP OUTN

* enable complement
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_ENB ENB VSS {wscale*0.15f}

* input stage, P side
* The ring swings only to VRING, so each side is AC coupled into a gated inverter that the
* feedback resistor biases at its own trip point. This also centres the crossing on the
* mean of the ring output, which sets the duty cycle.
Ccp INP XP {5f*cscale}
Rbp XP S1P {1meg*rscale}
* 2 + 2 fins: the whole load on the ring output
Npip S1P XP HP VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnip S1P XP LP VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 4 fins: keep the gating devices out of the way
Npgp HP ENB VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nngp LP EN VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* EN low parks S1P high, with an idle twin of the N side park device
Npfp S1P EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnfp S1P VSS VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_XP XP VSS {wscale*0.15f}
Cw_HP HP VSS {wscale*0.15f}
Cw_LP LP VSS {wscale*0.15f}
Cw_S1P S1P VSS {wscale*0.15f}

* input stage, N side
Ccn INN XN {5f*cscale}
Rbn XN S1N {1meg*rscale}
Npin S1N XN HN VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnin S1N XN LN VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npgn HN ENB VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nngn LN EN VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* EN low parks S1N low, so every cross-coupled pair below rests in a state it agrees with
Npfn S1N VDD VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnfn S1N ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_XN XN VSS {wscale*0.15f}
Cw_HN HN VSS {wscale*0.15f}
Cw_LN LN VSS {wscale*0.15f}
Cw_S1N S1N VSS {wscale*0.15f}

* stage 2
* 4 + 4 fins, fanout of about 3 from the input stage
Np2p S2P S1P VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn2p S2P S1P VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Np2n S2N S1N VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn2n S2N S1N VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* 2 + 2 fins cross-coupled, half of stage 2
Np2x S2P S2N VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn2x S2P S2N VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Np2y S2N S2P VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nn2y S2N S2P VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_S2P S2P VSS {wscale*0.15f}
Cw_S2N S2N VSS {wscale*0.15f}

* stage 3
* 12 + 12 fins, fanout of 3
Np3p S3P S2P VDD VDD pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Nn3p S3P S2P VSS VSS nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Np3n S3N S2N VDD VDD pmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Nn3n S3N S2N VSS VSS nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
* 4 + 4 fins cross-coupled, a third of stage 3
Np3x S3P S3N VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn3x S3P S3N VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Np3y S3N S3P VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn3y S3N S3P VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_S3P S3P VSS {wscale*0.15f}
Cw_S3N S3N VSS {wscale*0.15f}

* output drivers
* 40 + 40 fins: about 20 ps edges into 100 fF
Np4p OUTP S3P VDD VDD pmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06
Nn4p OUTP S3P VSS VSS nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06
Np4n OUTN S3N VDD VDD pmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06
Nn4n OUTN S3N VSS VSS nmos_lvt l=20n nfin=40 asej=3.672e-14 adej=3.672e-14 psej=2.228e-06 pdej=2.228e-06

.ends outbuf
