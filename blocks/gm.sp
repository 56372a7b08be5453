* Fine-tuning transconductor into the mirror node
.subckt gm VDD VSS EN VCTRL VMID IB_GM IFINE

* reference from bias, 16 uA in and 20 uA out
Nnref IB_GM IB_GM VSS VSS nmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nnm X IB_GM VSS VSS nmos_lvt l=200n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=6.08e-07 pdej=6.08e-07
Nnsw PB EN X VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_X X VSS {wscale*0.15f}

* tail, 11 times 20 uA
* The tail gives about 190 uA with VCTRL at VMID and 165 uA at 0.45 V, where only
* 0.1 V is left across it. That swing is what the top code needs for 250 MHz.
Nppb PB PB VDD VDD pmos_lvt l=100n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nptl TAIL PB VDD VDD pmos_lvt l=100n nfin=176 asej=1.616e-13 adej=1.616e-13 psej=9.572e-06 pdej=9.572e-06
Npup PB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_PB PB VSS {wscale*0.15f}
Cw_TAIL TAIL VSS {wscale*0.15f}

* degenerated PMOS pair
* A PMOS pair is used because VCTRL goes down to 0.2 V. It is wide so it runs near
* 0.22 V of gate drive and leaves the tail its headroom. The degeneration is light
* because the pair must still steer 85 uA over 0.2 to 0.45 V at ss and 125 C.
Ra TAIL SA {200*rscale}
Rb TAIL SB {200*rscale}
Npa VSS VCTRL SA VDD pmos_lvt l=40n nfin=1024 asej=9.4e-13 adej=9.4e-13 psej=5.536e-05 pdej=5.536e-05
Npb FD VMID SB VDD pmos_lvt l=40n nfin=1024 asej=9.4e-13 adej=9.4e-13 psej=5.536e-05 pdej=5.536e-05
Cw_SA SA VSS {wscale*0.15f}
Cw_SB SB VSS {wscale*0.15f}

* output mirror
* The VMID side grows as VCTRL rises, so its copy is the fine sink.
Nnfd FD FD VSS VSS nmos_lvt l=200n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Nnout IFINE FD VSS VSS nmos_lvt l=200n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06
Cw_FD FD VSS {wscale*0.15f}

.ends
