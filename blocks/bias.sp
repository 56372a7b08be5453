* Constant-gm bias with start-up, reference currents and fine-input levels
.subckt bias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL

* enable inverter
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_ENB ENB VSS {wscale*0.15f}

* constant-gm core, 8 uA a branch
* The 1:8 NMOS pair and RS set gm = 2(1-1/sqrt(8))/RS in strong inversion and
* ln(8)/(n RS) in weak inversion, so every current here goes as 1/R.
Nn1 NG NG VSS VSS nmos_lvt l=200n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nn2 PG NG RS VSS nmos_lvt l=200n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Rs RS VSS {14k*rscale}
Np1 NG PG VDD VDD pmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Np2 PG PG VDD VDD pmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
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
* with the DAC diode at 0.52 V.
Npdac IB_DAC PG VDD VDD pmos_lvt l=200n nfin=68 asej=6.242e-14 adej=6.242e-14 psej=3.74e-06 pdej=3.74e-06
Npgm IB_GM PG VDD VDD pmos_lvt l=200n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Npcp IB_CP PG VDD VDD pmos_lvt l=200n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.38e-07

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
