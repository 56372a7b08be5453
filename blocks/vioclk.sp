* vioclk: the analog IP, every block joined
* Included by the benches, never listed as a cell.

.subckt vioclk VDD VSS EN FAST STBY REF HOLD PRESET CAL BOOST TRIM0 TRIM1 TRIM2 TRIM3
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 B2 B3 B4
+ DTP0 DTP1 DTP2 DTP3 DTP4 DTPB0 DTPB1 DTPB2 DTPB3 DTPB4
+ DTN0 DTN1 DTN2 DTN3 DTN4 DTNB0 DTNB1 DTNB2 DTNB3 DTNB4
+ DCLK SWAP SWAPB
+ DIV16 OUTP OUTN DEC

* reference path
Xbias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL bias
Xpulser VDD VSS EN STBY REF SMP CPEN pulser
Xsspd VDD VSS P0 N0 SMP VSP VSN sspd
Xsscp VDD VSS EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP PUMP sscp
Xlpf VDD VSS PUMP HOLD PRESET CAL VMID VCAL VCTRL lpf

* DCO
Xdac VDD VSS EN FAST
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ B0 B1 B2 B3 B4 IB_DAC IIN dac
Xgm VDD VSS EN VCTRL VMID IB_GM IIN gm
Xmirror VDD VSS STBY IIN VRING mirror
Xring VDD VSS VRING P0 N0 P1 N1 P2 N2 ring

* ring loads
Xdiv VDD VSS EN P2 DIV16 div16
Xbuf VDD VSS EN P1 N1 OUTP OUTN
+ DTP0 DTP1 DTP2 DTP3 DTP4 DTPB0 DTPB1 DTPB2 DTPB3 DTPB4
+ DTN0 DTN1 DTN2 DTN3 DTN4 DTNB0 DTNB1 DTNB2 DTNB3 DTNB4
+ outbuf

* duty detector on the outputs
Xdet VDD VSS DCLK SWAP SWAPB OUTP OUTN DEC dutydet

* dummies for the phases that carry no buffer or divider input
* 2+2 fins, the same gate load as the buffer's and divider's first stage
Ndmp0p DUMP0 P0 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmp0n DUMP0 P0 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn0p DUMN0 N0 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn0n DUMN0 N0 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn2p DUMN2 N2 VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ndmn2n DUMN2 N2 VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
Cw_VRING VRING VSS {wscale*0.15f}
Cw_P0 P0 VSS {wscale*0.15f}
Cw_N0 N0 VSS {wscale*0.15f}
Cw_P1 P1 VSS {wscale*0.15f}
Cw_N1 N1 VSS {wscale*0.15f}
Cw_P2 P2 VSS {wscale*0.15f}
Cw_N2 N2 VSS {wscale*0.15f}
Cw_IIN IIN VSS {wscale*0.15f}
Cw_IB_DAC IB_DAC VSS {wscale*0.15f}
Cw_IB_GM IB_GM VSS {wscale*0.15f}
Cw_IB_CP IB_CP VSS {wscale*0.15f}
Cw_VMID VMID VSS {wscale*0.15f}
Cw_VCAL VCAL VSS {wscale*0.15f}
Cw_VCTRL VCTRL VSS {wscale*0.15f}
Cw_PUMP PUMP VSS {wscale*0.15f}
Cw_SMP SMP VSS {wscale*0.15f}
Cw_CPEN CPEN VSS {wscale*0.15f}
Cw_VSP VSP VSS {wscale*0.15f}
Cw_VSN VSN VSS {wscale*0.15f}
Cw_DUMP0 DUMP0 VSS {wscale*0.15f}
Cw_DUMN0 DUMN0 VSS {wscale*0.15f}
Cw_DUMN2 DUMN2 VSS {wscale*0.15f}
Cw_EN EN VSS {wscale*0.15f}
Cw_FAST FAST VSS {wscale*0.15f}
Cw_STBY STBY VSS {wscale*0.15f}
Cw_REF REF VSS {wscale*0.15f}
Cw_HOLD HOLD VSS {wscale*0.15f}
Cw_PRESET PRESET VSS {wscale*0.15f}
Cw_CAL CAL VSS {wscale*0.15f}
Cw_BOOST BOOST VSS {wscale*0.15f}
Cw_TRIM0 TRIM0 VSS {wscale*0.15f}
Cw_TRIM1 TRIM1 VSS {wscale*0.15f}
Cw_TRIM2 TRIM2 VSS {wscale*0.15f}
Cw_TRIM3 TRIM3 VSS {wscale*0.15f}
Cw_T0 T0 VSS {wscale*0.15f}
Cw_T1 T1 VSS {wscale*0.15f}
Cw_T2 T2 VSS {wscale*0.15f}
Cw_T3 T3 VSS {wscale*0.15f}
Cw_T4 T4 VSS {wscale*0.15f}
Cw_T5 T5 VSS {wscale*0.15f}
Cw_T6 T6 VSS {wscale*0.15f}
Cw_T7 T7 VSS {wscale*0.15f}
Cw_T8 T8 VSS {wscale*0.15f}
Cw_T9 T9 VSS {wscale*0.15f}
Cw_T10 T10 VSS {wscale*0.15f}
Cw_T11 T11 VSS {wscale*0.15f}
Cw_T12 T12 VSS {wscale*0.15f}
Cw_T13 T13 VSS {wscale*0.15f}
Cw_T14 T14 VSS {wscale*0.15f}
Cw_T15 T15 VSS {wscale*0.15f}
Cw_T16 T16 VSS {wscale*0.15f}
Cw_T17 T17 VSS {wscale*0.15f}
Cw_T18 T18 VSS {wscale*0.15f}
Cw_T19 T19 VSS {wscale*0.15f}
Cw_T20 T20 VSS {wscale*0.15f}
Cw_T21 T21 VSS {wscale*0.15f}
Cw_T22 T22 VSS {wscale*0.15f}
Cw_T23 T23 VSS {wscale*0.15f}
Cw_T24 T24 VSS {wscale*0.15f}
Cw_T25 T25 VSS {wscale*0.15f}
Cw_T26 T26 VSS {wscale*0.15f}
Cw_T27 T27 VSS {wscale*0.15f}
Cw_T28 T28 VSS {wscale*0.15f}
Cw_T29 T29 VSS {wscale*0.15f}
Cw_T30 T30 VSS {wscale*0.15f}
Cw_B0 B0 VSS {wscale*0.15f}
Cw_B1 B1 VSS {wscale*0.15f}
Cw_B2 B2 VSS {wscale*0.15f}
Cw_B3 B3 VSS {wscale*0.15f}
Cw_B4 B4 VSS {wscale*0.15f}
Cw_DIV16 DIV16 VSS {wscale*0.15f}
Cw_OUTP OUTP VSS {wscale*0.15f}
Cw_OUTN OUTN VSS {wscale*0.15f}
Cw_DTP0 DTP0 VSS {wscale*0.15f}
Cw_DTP1 DTP1 VSS {wscale*0.15f}
Cw_DTP2 DTP2 VSS {wscale*0.15f}
Cw_DTP3 DTP3 VSS {wscale*0.15f}
Cw_DTP4 DTP4 VSS {wscale*0.15f}
Cw_DTPB0 DTPB0 VSS {wscale*0.15f}
Cw_DTPB1 DTPB1 VSS {wscale*0.15f}
Cw_DTPB2 DTPB2 VSS {wscale*0.15f}
Cw_DTPB3 DTPB3 VSS {wscale*0.15f}
Cw_DTPB4 DTPB4 VSS {wscale*0.15f}
Cw_DTN0 DTN0 VSS {wscale*0.15f}
Cw_DTN1 DTN1 VSS {wscale*0.15f}
Cw_DTN2 DTN2 VSS {wscale*0.15f}
Cw_DTN3 DTN3 VSS {wscale*0.15f}
Cw_DTN4 DTN4 VSS {wscale*0.15f}
Cw_DTNB0 DTNB0 VSS {wscale*0.15f}
Cw_DTNB1 DTNB1 VSS {wscale*0.15f}
Cw_DTNB2 DTNB2 VSS {wscale*0.15f}
Cw_DTNB3 DTNB3 VSS {wscale*0.15f}
Cw_DTNB4 DTNB4 VSS {wscale*0.15f}
Cw_DCLK DCLK VSS {wscale*0.15f}
Cw_SWAP SWAP VSS {wscale*0.15f}
Cw_SWAPB SWAPB VSS {wscale*0.15f}
Cw_DEC DEC VSS {wscale*0.15f}
.ends vioclk
