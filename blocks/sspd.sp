* sspd: differential track-and-hold of ring phase 0
.subckt sspd VDD VSS INP INN SMP VSP VSN

* aperture complement for the PMOS switches, 4 fins for the doubled switch gates
Nsn_p SMPN SMP VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsn_n SMPN SMP VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* positive switch, 4 fins each for about 2 kohm across the ring swing
Nswp_n INP SMP VSP VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nswp_p INP SMPN VSP VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* negative switch
Nswn_n INN SMP VSN VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nswn_p INN SMPN VSN VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* dummies, half size, take back the channel charge of the switches
Ndmp_n VSP SMPN VSP VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmp_p VSP SMP VSP VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn_n VSN SMPN VSN VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn_p VSN SMP VSN VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* hold capacitors
* 0.7 fF, with about as much again from the switches and the pump's gates, lets the held value
* follow the ring's edge inside the aperture at ss, where 2 fF kept 0.87 of the ring's slope.
* kT/C is 2.4 mV a side.
Chp VSP VSS {0.7f*cscale}
Chn VSN VSS {0.7f*cscale}

* wire loads
Cw_SMPN SMPN VSS {wscale*0.15f}
.ends sspd
