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

* hold capacitors
* No dummy switches: BSIM-CMG through OSDI fails to converge with drain and source on
* one node. The NMOS and PMOS halves inject charge of opposite sign, which cancels most of it.
* 4 fF gives 1 mV of kT/C and a 16 ps track constant inside the 40 ps aperture
Chp VSP VSS {4f*cscale}
Chn VSN VSS {4f*cscale}

* wire loads
Cw_SMPN SMPN VSS {wscale*0.15f}
.ends sspd
