* Constant-gm bias with start-up, reference currents and fine-input levels
.subckt bias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL

* enable inverter
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_ENB ENB VSS {wscale*0.15f}

* constant-gm core, 8 uA a branch
* The 1:8 NMOS pair and RS set gm = 2(1-1/sqrt(8))/RS in strong inversion and
* ln(8)/(n RS) in weak inversion, so every current here goes as 1/R. Each device is drawn as
* 1-fin instances: a threshold offset belongs to an instance whatever its size, so the pair's
* offset falls from 14 to 5 mV against the 0.11 V on RS, and the PMOS pair's likewise.
Nn1_0 NG NG VSS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn1_1 NG NG VSS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn1_2 NG NG VSS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn1_3 NG NG VSS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_0 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_1 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_2 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_3 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_4 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_5 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_6 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_7 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_8 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_9 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_10 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_11 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_12 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_13 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_14 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_15 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_16 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_17 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_18 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_19 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_20 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_21 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_22 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_23 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_24 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_25 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_26 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_27 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_28 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_29 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_30 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2_31 PG NG RS VSS nmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Rs RS VSS {14k*rscale}
Np1_0 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_1 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_2 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_3 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_4 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_5 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_6 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np1_7 NG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_0 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_1 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_2 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_3 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_4 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_5 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_6 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Np2_7 PG PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_NG NG VSS {wscale*0.15f}
Cw_PG PG VSS {wscale*0.15f}
Cw_RS RS VSS {wscale*0.15f}

* start-up
* RST holds XS at EN while the core is off, and Nst2 then pulls PG down into NG.
* Once NG rises Nst1 pulls XS low, and RST costs 0.7 uA from then on.
Rst EN XS {1meg*rscale}
Nst1 XS NG VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nst2 PG XS NG VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_XS XS VSS {wscale*0.15f}

* disable
Npoff PG EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnoff NG ENB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* current outputs, 64, 16 and 5 uA
* Long PMOS at 1 uA a fin keep the DAC reference quiet and leave it in saturation
* with the DAC diode at 0.52 V. Every fin is its own instance, so each output's offset
* averages over 68, 16 and 5 instances.
Npdac_0 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_1 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_2 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_3 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_4 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_5 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_6 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_7 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_8 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_9 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_10 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_11 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_12 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_13 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_14 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_15 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_16 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_17 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_18 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_19 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_20 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_21 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_22 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_23 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_24 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_25 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_26 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_27 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_28 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_29 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_30 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_31 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_32 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_33 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_34 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_35 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_36 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_37 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_38 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_39 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_40 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_41 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_42 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_43 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_44 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_45 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_46 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_47 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_48 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_49 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_50 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_51 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_52 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_53 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_54 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_55 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_56 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_57 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_58 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_59 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_60 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_61 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_62 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_63 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_64 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_65 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_66 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npdac_67 IB_DAC PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_0 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_1 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_2 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_3 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_4 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_5 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_6 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_7 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_8 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_9 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_10 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_11 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_12 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_13 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_14 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npgm_15 IB_GM PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npcp_0 IB_CP PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npcp_1 IB_CP PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npcp_2 IB_CP PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npcp_3 IB_CP PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npcp_4 IB_CP PG VDD VDD pmos_lvt l=200n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* VMID and VCAL divider, 20 uA
* A divider of VDD keeps VMID at the same distance from VDD as the PMOS pair in gm
* needs, and the capacitors filter its noise above 2 MHz.
Npdiv VTOP ENB VDD VDD pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
R3 VTOP VCAL {13.25k*rscale}
R2 VCAL VMID {5k*rscale}
R1 VMID VSS {16.5k*rscale}
Cmid VMID VSS {10p*cscale}
Ccal VCAL VSS {5p*cscale}
Cw_VTOP VTOP VSS {wscale*0.15f}

.ends
