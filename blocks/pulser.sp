* pulser: sampling aperture and pump window from the reference edge
.subckt pulser VDD VSS EN REF SMP CPEN

* input buffer, 2 fins so the 100 ohm source sees little load
Nrb_p RB REF VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nrb_n RB REF VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na_p A RB VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na_n A RB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* aperture delay, three 1-fin inverters at l=60n set about 40 ps
Nd1_p D1 A VDD VDD pmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd1_n D1 A VSS VSS nmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd2_p D2 D1 VDD VDD pmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd2_n D2 D1 VSS VSS nmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd3_p D3 D2 VDD VDD pmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd3_n D3 D2 VSS VSS nmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* guard delay so the pump window opens after the hold, l=40n for about 15 ps
Nd4_p D4 D3 VDD VDD pmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd4_n D4 D3 VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* window delay, 9k with 20 fF and the two squaring inverters give 0.3 ns
Nrc_p RD D4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nrc_n RD D4 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Rwin RD RC {9k*rscale}
Cwin RC VSS {20f*cscale}
Nd5_p D5 RC VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd5_n D5 RC VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd6_p D6 D5 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd6_n D6 D5 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* aperture gate, 2 fins for a sharp falling edge
Nsa_p SMPB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsb_p SMPB A VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsc_p SMPB D3 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsa_n SMPB EN SS1 VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.30e-07 pdej=2.30e-07
Nsb_n SS1 A SS2 VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.30e-07 pdej=2.30e-07
Nsc_n SS2 D3 VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.30e-07 pdej=2.30e-07

* aperture driver, 4 fins into about 2 fF of switch gates
Nsmp_p SMP SMPB VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsmp_n SMP SMPB VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* window gate
Nca_p CPENB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncb_p CPENB D4 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncc_p CPENB D6 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nca_n CPENB EN CS1 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncb_n CS1 D4 CS2 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncc_n CS2 D6 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* window driver, 2 fins into the pump's steering gates
Ncp_p CPEN CPENB VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncp_n CPEN CPENB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
Cw_RB RB VSS {wscale*0.15f}
Cw_A A VSS {wscale*0.15f}
Cw_D1 D1 VSS {wscale*0.15f}
Cw_D2 D2 VSS {wscale*0.15f}
Cw_D3 D3 VSS {wscale*0.15f}
Cw_D4 D4 VSS {wscale*0.15f}
Cw_RD RD VSS {wscale*0.15f}
Cw_RC RC VSS {wscale*0.15f}
Cw_D5 D5 VSS {wscale*0.15f}
Cw_D6 D6 VSS {wscale*0.15f}
Cw_SMPB SMPB VSS {wscale*0.15f}
Cw_SS1 SS1 VSS {wscale*0.15f}
Cw_SS2 SS2 VSS {wscale*0.15f}
Cw_CPENB CPENB VSS {wscale*0.15f}
Cw_CS1 CS1 VSS {wscale*0.15f}
Cw_CS2 CS2 VSS {wscale*0.15f}
.ends pulser
