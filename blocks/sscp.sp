* sscp: degenerated transconductance pump gated by the pump window
.subckt sscp VDD VSS EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT

* control complements
Ncpb_p CPENB CPEN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncpb_n CPENB CPEN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbsb_p BOOSTB BOOST VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbsb_n BOOSTB BOOST VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt0b_p TRIMB0 TRIM0 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt0b_n TRIMB0 TRIM0 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt1b_p TRIMB1 TRIM1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt1b_n TRIMB1 TRIM1 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt2b_p TRIMB2 TRIM2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt2b_n TRIMB2 TRIM2 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt3b_p TRIMB3 TRIM3 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nt3b_n TRIMB3 TRIM3 VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* bias, 5 uA diode to a 1 uA PMOS diode, long l for matching
Nbd IB_CP IB_CP VSS VSS nmos_lvt l=100n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nbm PB IB_CP BS VSS nmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nben BS EN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npd PB PB VDD VDD pmos_lvt l=200n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* pulls the tail gates up while EN is low
Npu PB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* tails, 3 uA a side
* l=200n puts 2 ro near 6 Mohm, well above the degeneration
Ntp SP PB VDD VDD pmos_lvt l=200n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Ntn SN PB VDD VDD pmos_lvt l=200n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07

* input followers, 6 fins keep the source low at the top of the swing
Ninp DP VSP SP VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Ninn DN VSN SN VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* degeneration, binary trim units of 3.33 Mohm
* The fixed part is smaller than 5 units because the tails' output conductance adds about 0.5 uS.
Rdf SP SN {2.02meg*rscale}
Rd0 SP RT0 {3.33meg*rscale}
Rd1 SP RT1 {1.667meg*rscale}
Rd2 SP RT2 {833k*rscale}
Rd3 SP RT3 {417k*rscale}
* 1-fin switches stay below 2 % of their resistor
Nst0 RT0 TRIMB0 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nst1 RT1 TRIMB1 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nst2 RT2 TRIMB2 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nst3 RT3 TRIMB3 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* input loads
* 6 fins hold the drains near 0.2 V so the followers still work with a gate at 0 V
Ndp DP DP VSS VSS nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Ndn DN DN VSS VSS nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* sink side, 1:2 and three times more under BOOST
Nsk PLD DP VSS VSS nmos_lvt l=20n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
Nskb PLB DP VSS VSS nmos_lvt l=20n nfin=36 asej=3.3048e-14 adej=3.3048e-14 psej=2.012e-06 pdej=2.012e-06
Nskb_en PLD BOOST PLB VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.00e-07 pdej=5.00e-07

* source side, unity copy into a PMOS diode, then 1:2 and three times more under BOOST
Nsc PD DN VSS VSS nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Nsd PD PD VDD VDD pmos_lvt l=40n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.30e-07 pdej=2.30e-07
Nso PSD PD VDD VDD pmos_lvt l=40n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Nsob PSB PD VDD VDD pmos_lvt l=40n nfin=18 asej=1.6524e-14 adej=1.6524e-14 psej=1.040e-06 pdej=1.040e-06
Nsob_en PSD BOOSTB PSB VDD pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.00e-07 pdej=5.00e-07

* steering, l=40n cuts the off leakage at OUT
Nout_n OUT CPEN PLD VSS nmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nout_p OUT CPENB PSD VDD pmos_lvt l=40n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* outside the window the currents are dumped to the rails
Ndump_n VDD CPENB PLD VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Ndump_p VSS CPEN PSD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* wire loads
Cw_CPENB CPENB VSS {wscale*0.15f}
Cw_BOOSTB BOOSTB VSS {wscale*0.15f}
Cw_TRIMB0 TRIMB0 VSS {wscale*0.15f}
Cw_TRIMB1 TRIMB1 VSS {wscale*0.15f}
Cw_TRIMB2 TRIMB2 VSS {wscale*0.15f}
Cw_TRIMB3 TRIMB3 VSS {wscale*0.15f}
Cw_PB PB VSS {wscale*0.15f}
Cw_BS BS VSS {wscale*0.15f}
Cw_SP SP VSS {wscale*0.15f}
Cw_SN SN VSS {wscale*0.15f}
Cw_RT0 RT0 VSS {wscale*0.15f}
Cw_RT1 RT1 VSS {wscale*0.15f}
Cw_RT2 RT2 VSS {wscale*0.15f}
Cw_RT3 RT3 VSS {wscale*0.15f}
Cw_DP DP VSS {wscale*0.15f}
Cw_DN DN VSS {wscale*0.15f}
Cw_PLD PLD VSS {wscale*0.15f}
Cw_PLB PLB VSS {wscale*0.15f}
Cw_PD PD VSS {wscale*0.15f}
Cw_PSD PSD VSS {wscale*0.15f}
Cw_PSB PSB VSS {wscale*0.15f}
.ends sscp
