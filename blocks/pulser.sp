* pulser: sampling aperture and pump window from the reference edge
.subckt pulser VDD VSS EN STBY REF SMP CPEN

* input buffer, 2 fins so the 100 ohm source sees little load
Nrb_p RB REF VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nrb_n RB REF VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na_p A RB VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Na_n A RB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* run enable, EN high and STBY low, static so 1 fin
Nenb_p ENB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nenb_n ENB EN VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Non_pa ON1 ENB VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Non_pb ON STBY ON1 VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Non_na ON ENB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Non_nb ON STBY VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* aperture delay, three 1-fin inverters at l=60n set about 40 ps
Nd1_p D1 A VDD VDD pmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd1_n D1 A VSS VSS nmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd2_p D2 D1 VDD VDD pmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd2_n D2 D1 VSS VSS nmos_lvt l=60n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 2 fins, because it drives the wider aperture gate
Nd3_p D3 D2 VDD VDD pmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nd3_n D3 D2 VSS VSS nmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* guard delay so the pump window opens after the hold, l=40n for about 15 ps
Nd4_p D4 D3 VDD VDD pmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nd4_n D4 D3 VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* aperture gate, 4 fins up so the 8-fin driver's input rises fast at the hold
Nsa_p SMPB ON VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsb_p SMPB A VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsc_p SMPB D3 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsa_n SMPB ON SS1 VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsb_n SS1 A SS2 VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsc_n SS2 D3 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* aperture driver, 8 fins into about 4 fF of switch gates
Nsmp_p SMP SMPB VDD VDD pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.00e-07 pdej=5.00e-07
Nsmp_n SMP SMPB VSS VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.00e-07 pdej=5.00e-07

* window gate, CPEN = ON and (D4 or RB)
* RB falls at the next REF edge, a gate ahead of the aperture, and D4 rises a gate after the hold.
Nca_p CPENB ON VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncb_p CP1 D4 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncc_p CPENB RB CP1 VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nca_n CPENB ON CS1 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncb_n CS1 D4 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncc_n CS1 RB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* window driver, 2 fins into the pump's steering gates
Ncp_p CPEN CPENB VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncp_n CPEN CPENB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
Cw_RB RB VSS {wscale*0.15f}
Cw_A A VSS {wscale*0.15f}
Cw_ENB ENB VSS {wscale*0.15f}
Cw_ON1 ON1 VSS {wscale*0.15f}
Cw_ON ON VSS {wscale*0.15f}
Cw_D1 D1 VSS {wscale*0.15f}
Cw_D2 D2 VSS {wscale*0.15f}
Cw_D3 D3 VSS {wscale*0.15f}
Cw_D4 D4 VSS {wscale*0.15f}
Cw_SMPB SMPB VSS {wscale*0.15f}
Cw_SS1 SS1 VSS {wscale*0.15f}
Cw_SS2 SS2 VSS {wscale*0.15f}
Cw_CPENB CPENB VSS {wscale*0.15f}
Cw_CP1 CP1 VSS {wscale*0.15f}
Cw_CS1 CS1 VSS {wscale*0.15f}
.ends pulser
