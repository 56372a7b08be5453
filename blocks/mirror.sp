* PMOS 1:4 mirror from the DAC node to the ring supply
.subckt mirror VDD VSS STBY IIN VRING

* standby inverter
Nnsb STBYB STBY VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npsb STBYB STBY VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_STBYB STBYB VSS {wscale*0.15f}

* diode and four equal outputs
* Units are 512 fins at l=40n, so the diode stays under 0.4 V at 1.9 mA and leaves
* about 0.3 V on IIN for the DAC at the top code.
Npd IIN IIN VDD VDD pmos_lvt l=40n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=2.772e-05 pdej=2.772e-05
Npo1 VRING IIN VDD VDD pmos_lvt l=40n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=2.772e-05 pdej=2.772e-05
Npo2 VRING IIN VDD VDD pmos_lvt l=40n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=2.772e-05 pdej=2.772e-05
Npo3 VRING IIN VDD VDD pmos_lvt l=40n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=2.772e-05 pdej=2.772e-05
Npo4 VRING IIN VDD VDD pmos_lvt l=40n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=2.772e-05 pdej=2.772e-05

* standby pull-up
* The DAC keeps sinking its current through this device in standby, so its bias
* stays settled for a fast restart. 128 fins hold the gate within 0.1 V of VDD at 2 mA.
Npup IIN STBYB VDD VDD pmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06

* ring supply clamp
* At the top code the DAC's 2 mA through the pull-up leaves the outputs' gates 0.1 V (tt) or
* more (ss, 125 C) below VDD, and the 2048 output fins then leak up to about 0.4 mA, which held
* VRING near 0.2 V with the ring still running in standby. 128 fins keep VRING near 10 mV there.
Nclamp VRING STBY VSS VSS nmos_lvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.98e-06 pdej=6.98e-06

.ends
