* lpf: loop filter with hold, preset and calibration switches
.subckt lpf VDD VSS IN HOLD PRESET CAL VMID VCAL VCTRL

* control complements
Nhb_p HOLDB HOLD VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nhb_n HOLDB HOLD VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb_p PRESETB PRESET VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npb_n PRESETB PRESET VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncb_p CALB CAL VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ncb_n CALB CAL VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* pump node to control node
Rwire IN VCTRL 100
C2 VCTRL VSS {1.5p*cscale}

* zero branch
* R is cut by the on resistance of the two T-switch gates, about 0.9 kohm in all
Rz VCTRL X {4.1k*rscale}
C1 C1T VSS {80p*cscale}

* T-switch, 16 fins a gate keep each half near 450 ohm
Ns1_n X HOLDB M VSS nmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
Ns1_p X HOLD M VDD pmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
Ns2_n M HOLDB C1T VSS nmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07
Ns2_p M HOLD C1T VDD pmos_lvt l=20n nfin=16 asej=1.4688e-14 adej=1.4688e-14 psej=9.32e-07 pdej=9.32e-07

* middle node driver
* The buffer follows C1 and only runs in hold, so it can't pull on C1 through closed switches.
Ns3 BO HOLD M VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* buffer bias, about 0.4 uA from a 1 Mohm resistor
Nbb BP BP VDD VDD pmos_lvt l=100n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Rbb BP BQ {1meg*rscale}
Nbe BQ HOLD VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* unity buffer, PMOS pair for the 0.2 to 0.45 V range, long l for a small offset
Nbt BT BP VDD VDD pmos_lvt l=100n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nbi1 BD C1T BT VDD pmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbi2 BO BO BT VDD pmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbl1 BD BD VSS VSS nmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nbl2 BO BD VSS VSS nmos_lvt l=60n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* preset and calibration gates on VCTRL, 2 fins as C2 alone is left to them
Npr_n VCTRL PRESET VMID VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npr_p VCTRL PRESETB VMID VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncl_n VCTRL CAL VCAL VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ncl_p VCTRL CALB VCAL VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* preset gate on C1, 32 fins a gate stay under 400 ohm at ss
* VMID comes from the bias divider, near 9 kohm, so C1 drags VMID along and settles far
* slower than this gate alone would allow.
Nc1_preset_n C1T PRESET VMID VSS nmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06
Nc1_preset_p C1T PRESETB VMID VDD pmos_lvt l=20n nfin=32 asej=2.9376e-14 adej=2.9376e-14 psej=1.796e-06 pdej=1.796e-06

* wire loads
Cw_HOLDB HOLDB VSS {wscale*0.15f}
Cw_PRESETB PRESETB VSS {wscale*0.15f}
Cw_CALB CALB VSS {wscale*0.15f}
Cw_X X VSS {wscale*0.15f}
Cw_M M VSS {wscale*0.15f}
Cw_C1T C1T VSS {wscale*0.15f}
Cw_BO BO VSS {wscale*0.15f}
Cw_BP BP VSS {wscale*0.15f}
Cw_BQ BQ VSS {wscale*0.15f}
Cw_BT BT VSS {wscale*0.15f}
Cw_BD BD VSS {wscale*0.15f}
.ends lpf
