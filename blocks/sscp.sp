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

* bias, 5 uA diode to a 1 uA PMOS diode
Nbd IB_CP IB_CP VSS VSS nmos_lvt l=100n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nbm PB IB_CP BS VSS nmos_lvt l=100n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nben BS EN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
* 26 fins at l=500n, so each 1-fin tail unit carries about 39 nA
Npd PB PB VDD VDD pmos_lvt l=500n nfin=26 asej=2.3868e-14 adej=2.3868e-14 psej=1.472e-06 pdej=1.472e-06
* pulls the tail gates up while EN is low
Npu PB EN VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* tails, 6 units a side and 1, 2 and 4 more with TRIM0 to TRIM2
* The tail follows the degeneration, so the largest signal current stays about 0.85 of the
* tail at every trim. A smaller tail is a smaller offset from the mirrors' mismatch.
* Separate 1-fin units at l=500n average the tails' threshold mismatch.
Ntp1 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp2 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp3 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp4 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp5 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp6 SP PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts0p TS0P TRIMB0 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp7 SP PB TS0P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts1p TS1P TRIMB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp8 SP PB TS1P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp9 SP PB TS1P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts2p TS2P TRIMB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp10 SP PB TS2P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp11 SP PB TS2P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp12 SP PB TS2P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntp13 SP PB TS2P VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn1 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn2 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn3 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn4 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn5 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn6 SN PB VDD VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts0n TS0N TRIMB0 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn7 SN PB TS0N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts1n TS1N TRIMB1 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn8 SN PB TS1N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn9 SN PB TS1N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nts2n TS2N TRIMB2 VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn10 SN PB TS2N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn11 SN PB TS2N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn12 SN PB TS2N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ntn13 SN PB TS2N VDD pmos_lvt l=500n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* input followers, 6 fins keep the source low at the top of the swing
Ninp DP VSP SP VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07
Ninn DN VSN SN VDD pmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07

* degeneration, 0.49 uS at TRIM 0 and 0.171 of it for each step of TRIM[2:0]
* The fixed part is split to give the cascode gate the followers' common mode (SC).
Rdf1 SP SC {1.026meg*rscale}
Rdf2 SC SN {1.026meg*rscale}
Rd0 SP RT0 {10.91meg*rscale}
Rd1 SP RT1 {5.456meg*rscale}
Rd2 SP RT2 {2.733meg*rscale}
* 1-fin switches stay below 1 % of their resistor
Nst0 RT0 TRIMB0 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nst1 RT1 TRIMB1 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nst2 RT2 TRIMB2 SN VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* input loads, 12 separate 1-fin units a side, so the mirrors average their mismatch
* The NMOS mirror devices are l=40n. At l=20n the copies, whose drains sit 0.2 to 0.4 V above
* their diodes, gave 90 mV of input offset.
Ndp1 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp2 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp3 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp4 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp5 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp6 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp7 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp8 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp9 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp10 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp11 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndp12 DP DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn1 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn2 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn3 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn4 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn5 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn6 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn7 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn8 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn9 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn10 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn11 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ndn12 DN DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* sink side, 1:6 from DP, 3 more units with TRIM3 (x2.5) and six times the sum with BOOST
* Six, not four, so the boosted loop pulls in a handover error of 15 MHz at 3 MHz of crossover.
Nsk1 PLD DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsk2 PLD DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsk3 PLT DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsk4 PLT DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsk5 PLT DP VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nskt_en PLD TRIM3 PLT VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nskb PLB DP VSS VSS nmos_lvt l=40n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nskb_en PLD BOOST PLB VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* the BOOST share of the TRIM3 units takes both enables
Nskc PLC DP VSS VSS nmos_lvt l=40n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.78e-07 pdej=8.78e-07
Nskc_t PLE TRIM3 PLC VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nskc_b PLD BOOST PLE VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* Disabled segments are pulled up, so their off switches see a negative Vgs. Left to the
* mirrors they sat at VSS with Vgs = 0 and leaked 13 nA into PLD at ss and 125 C.
Nskt_d VDD TRIMB3 PLT VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nskb_d VDD BOOSTB PLB VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nskc_d VDD TRIMB3 PLC VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nske_d VDD BOOSTB PLE VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* source side, 1:1 copy of DN into a 12-unit PMOS diode, then the same ratios as the sink side
* The copy of DN is cascoded, so its drain sits near DN and not near PD. Without the cascode
* it carried 19 % more than DN at ss and 125 C, which the sink side has no match for.
Nsc1 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc2 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc3 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc4 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc5 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc6 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc7 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc8 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc9 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc10 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc11 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsc12 PC DN VSS VSS nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
* 12 fins, one per copy, so its drop from SC about equals DN and PC sits near DN
Ncas PD SC PC VSS nmos_lvt l=40n nfin=12 asej=1.1016e-14 adej=1.1016e-14 psej=7.16e-07 pdej=7.16e-07
* PMOS mirror devices at l=160n. At l=40n the diode sat only 90 mV below VDD at ss and 125 C,
* and its copies ran 19 % above it.
Nsd1 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd2 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd3 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd4 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd5 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd6 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd7 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd8 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd9 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd10 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd11 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsd12 PD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nso1 PSD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nso2 PSD PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nso3 PST PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nso4 PST PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nso5 PST PD VDD VDD pmos_lvt l=160n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsot_en PSD TRIMB3 PST VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nsob PSB PD VDD VDD pmos_lvt l=160n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nsob_en PSD BOOSTB PSB VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsoc PSC PD VDD VDD pmos_lvt l=160n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.78e-07 pdej=8.78e-07
Nsoc_t PSE TRIMB3 PSC VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nsoc_b PSD BOOSTB PSE VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
* disabled segments pulled to VSS, as on the sink side
Nsot_d VSS TRIM3 PST VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsob_d VSS BOOST PSB VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsoc_d VSS TRIM3 PSC VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nsoe_d VSS BOOST PSE VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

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
Cw_TS0P TS0P VSS {wscale*0.15f}
Cw_TS1P TS1P VSS {wscale*0.15f}
Cw_TS2P TS2P VSS {wscale*0.15f}
Cw_TS0N TS0N VSS {wscale*0.15f}
Cw_TS1N TS1N VSS {wscale*0.15f}
Cw_TS2N TS2N VSS {wscale*0.15f}
Cw_RT0 RT0 VSS {wscale*0.15f}
Cw_RT1 RT1 VSS {wscale*0.15f}
Cw_RT2 RT2 VSS {wscale*0.15f}
Cw_DP DP VSS {wscale*0.15f}
Cw_DN DN VSS {wscale*0.15f}
Cw_PLD PLD VSS {wscale*0.15f}
Cw_PLT PLT VSS {wscale*0.15f}
Cw_PLB PLB VSS {wscale*0.15f}
Cw_PLC PLC VSS {wscale*0.15f}
Cw_PLE PLE VSS {wscale*0.15f}
Cw_PD PD VSS {wscale*0.15f}
Cw_PC PC VSS {wscale*0.15f}
Cw_SC SC VSS {wscale*0.15f}
Cw_PSD PSD VSS {wscale*0.15f}
Cw_PST PST VSS {wscale*0.15f}
Cw_PSB PSB VSS {wscale*0.15f}
Cw_PSC PSC VSS {wscale*0.15f}
Cw_PSE PSE VSS {wscale*0.15f}
.ends sscp
