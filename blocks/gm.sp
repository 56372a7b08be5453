* Fine-tuning transconductor into the mirror node
.subckt gm VDD VSS EN VCTRL VMID IB_GM IFINE

* reference from bias, 16 uA in and 20 uA out
* Every device of the gm is drawn as parallel units of a few fins, because each instance
* carries its own threshold offset and the units average it. The current at VMID adds to f(0).
Nnref0 IB_GM IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnref1 IB_GM IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnref2 IB_GM IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnref3 IB_GM IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnm0 X IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnm1 X IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnm2 X IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnm3 X IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnm4 X IB_GM VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnsw PB EN X VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_X X VSS {wscale*0.15f}

* tail, 11 times 20 uA
* The tail gives about 190 uA with VCTRL at VMID and 165 uA at 0.45 V, where only
* 0.1 V is left across it. That swing is what the top code needs for 250 MHz.
Nppb0 PB PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nppb1 PB PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nppb2 PB PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nppb3 PB PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl0 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl1 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl2 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl3 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl4 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl5 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl6 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl7 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl8 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl9 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl10 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl11 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl12 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl13 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl14 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl15 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl16 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl17 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl18 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl19 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl20 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl21 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl22 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl23 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl24 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl25 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl26 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl27 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl28 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl29 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl30 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl31 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl32 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl33 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl34 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl35 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl36 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl37 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl38 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl39 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl40 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl41 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl42 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nptl43 TAIL PB VDD VDD pmos_lvt l=100n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npup PB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_PB PB VSS {wscale*0.15f}
Cw_TAIL TAIL VSS {wscale*0.15f}

* degenerated PMOS pair, 32 units of 32 fins a side
* A PMOS pair is used because VCTRL goes down to 0.2 V. It is wide so it runs near
* 0.22 V of gate drive and leaves the tail its headroom. The degeneration is light
* because the pair must still steer 85 uA over 0.2 to 0.45 V at ss and 125 C.
Ra TAIL SA {200*rscale}
Rb TAIL SB {200*rscale}
Npa0 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa1 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa2 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa3 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa4 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa5 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa6 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa7 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa8 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa9 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa10 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa11 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa12 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa13 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa14 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa15 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa16 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa17 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa18 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa19 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa20 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa21 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa22 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa23 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa24 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa25 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa26 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa27 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa28 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa29 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa30 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npa31 VSS VCTRL SA VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb0 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb1 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb2 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb3 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb4 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb5 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb6 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb7 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb8 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb9 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb10 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb11 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb12 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb13 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb14 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb15 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb16 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb17 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb18 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb19 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb20 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb21 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb22 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb23 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb24 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb25 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb26 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb27 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb28 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb29 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb30 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Npb31 FD VMID SB VDD pmos_lvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Cw_SA SA VSS {wscale*0.15f}
Cw_SB SB VSS {wscale*0.15f}

* output mirror
* The VMID side grows as VCTRL rises, so its copy is the fine sink. Both sides are 16
* instances of 2 fins, so the copy's offset averages to 3.5 mV.
Nnfd0 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd1 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd2 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd3 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd4 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd5 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd6 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd7 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd8 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd9 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd10 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd11 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd12 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd13 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd14 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd15 FD FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_0 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_1 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_2 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_3 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_4 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_5 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_6 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_7 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_8 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_9 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_10 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_11 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_12 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_13 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_14 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnout_15 IFINE FD VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_FD FD VSS {wscale*0.15f}

.ends
