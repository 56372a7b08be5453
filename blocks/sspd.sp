* sspd: differential track-and-hold of ring phase 0
.subckt sspd VDD VSS INP INN SMP VSP VSN

* aperture complement for the PMOS switches, 2 fins
Nsn_p SMPN SMP VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsn_n SMPN SMP VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* positive switch, 2 fins each for about 4 kohm across the ring swing
Nswp_n INP SMP VSP VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nswp_p INP SMPN VSP VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* negative switch
Nswn_n INN SMP VSN VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nswn_p INN SMPN VSN VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* dummies, half size, take back the channel charge of the switches
Ndmp_n VSP SMPN VSP VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndmp_p VSP SMP VSP VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndmn_n VSN SMPN VSN VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndmn_p VSN SMP VSN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* hold capacitors
* 4 fF gives 1 mV of kT/C and a 16 ps track constant inside the 40 ps aperture
Chp VSP VSS {4f*cscale}
Chn VSN VSS {4f*cscale}

* wire loads
Cw_SMPN SMPN VSS {wscale*0.15f}
.ends sspd
