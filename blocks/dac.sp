* 10-bit current-steering sink with a minimum source
.subckt dac VDD VSS EN FAST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 B0 B1 B2 B3 B4 IB_DAC IDAC

* enable inverter
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_ENB ENB VSS {wscale*0.15f}

* reference diode, 8 units of 8 uA
Nnref IB_DAC IB_DAC VSS VSS nmos_lvt l=600n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06

* disable
* The pull-down sits on the diode side, so its off leakage never flows through Rflt.
Nnoff IB_DAC ENB VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* FAST inverters
* The dummy's gate comes from the second inverter, so it only turns on after the
* switch has opened and takes back the charge that the switch left on GATE.
Nnfb FASTB FAST VSS VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Npfb FASTB FAST VDD VDD pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnfd FASTD FASTB VSS VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npfd FASTD FASTB VDD VDD pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_FASTB FASTB VSS {wscale*0.15f}
Cw_FASTD FASTD VSS {wscale*0.15f}

* gate line filter
* With the 2.1 pF of unit gates the corner is 36 kHz at tt and 55 kHz at ff passives, far
* below the loop's bandwidth, so the bias generator's noise is cut before the loop stops
* removing it. Above the corner the resistor's own noise goes as kT/C, so C is large and R
* moderate. A larger R would also widen the drop that gate leakage makes across it.
Rflt IB_DAC GATE {200k*rscale}
Cflt GATE VSS {20p*cscale}
Cw_GATE GATE VSS {wscale*0.15f}

* bypass while the code may move
* IB_DAC sits near 0.52 V, where an NMOS would see under 0.2 V of drive, so the switch is a
* PMOS. The half-size dummy takes back the switch's channel charge when FAST falls, because
* the loop is acquiring from then on.
Npbyp IB_DAC FASTB GATE VDD pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Npdum GATE FASTD GATE VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07

* minimum source, always on
* One wide device instead of 16 units, because its mismatch only moves f(0).
Nnmin IDAC GATE VSS VSS nmos_lvt l=600n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06

* unary units, 32 LSB each
* Units are l=600n and 4 fins at 8 uA (0.52 V on the gate line), for about 6.6 % sigma a
* device and 2.3 % a unit at tt. A plain switch replaces the steering pair, so the off units
* draw nothing and each unit costs one switch. The code is static while the loop runs.
Nns0 IDAC T0 U0 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu0_0 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_1 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_2 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_3 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_4 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_5 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_6 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu0_7 U0 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U0 U0 VSS {wscale*0.15f}

Nns1 IDAC T1 U1 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu1_0 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_1 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_2 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_3 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_4 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_5 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_6 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu1_7 U1 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U1 U1 VSS {wscale*0.15f}

Nns2 IDAC T2 U2 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu2_0 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_1 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_2 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_3 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_4 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_5 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_6 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu2_7 U2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U2 U2 VSS {wscale*0.15f}

Nns3 IDAC T3 U3 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu3_0 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_1 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_2 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_3 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_4 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_5 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_6 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu3_7 U3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U3 U3 VSS {wscale*0.15f}

Nns4 IDAC T4 U4 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu4_0 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_1 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_2 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_3 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_4 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_5 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_6 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu4_7 U4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U4 U4 VSS {wscale*0.15f}

Nns5 IDAC T5 U5 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu5_0 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_1 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_2 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_3 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_4 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_5 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_6 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu5_7 U5 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U5 U5 VSS {wscale*0.15f}

Nns6 IDAC T6 U6 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu6_0 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_1 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_2 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_3 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_4 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_5 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_6 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu6_7 U6 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U6 U6 VSS {wscale*0.15f}

Nns7 IDAC T7 U7 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu7_0 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_1 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_2 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_3 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_4 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_5 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_6 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu7_7 U7 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U7 U7 VSS {wscale*0.15f}

Nns8 IDAC T8 U8 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu8_0 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_1 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_2 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_3 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_4 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_5 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_6 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu8_7 U8 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U8 U8 VSS {wscale*0.15f}

Nns9 IDAC T9 U9 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu9_0 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_1 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_2 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_3 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_4 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_5 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_6 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu9_7 U9 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U9 U9 VSS {wscale*0.15f}

Nns10 IDAC T10 U10 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu10_0 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_1 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_2 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_3 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_4 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_5 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_6 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu10_7 U10 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U10 U10 VSS {wscale*0.15f}

Nns11 IDAC T11 U11 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu11_0 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_1 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_2 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_3 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_4 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_5 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_6 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu11_7 U11 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U11 U11 VSS {wscale*0.15f}

Nns12 IDAC T12 U12 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu12_0 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_1 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_2 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_3 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_4 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_5 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_6 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu12_7 U12 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U12 U12 VSS {wscale*0.15f}

Nns13 IDAC T13 U13 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu13_0 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_1 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_2 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_3 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_4 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_5 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_6 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu13_7 U13 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U13 U13 VSS {wscale*0.15f}

Nns14 IDAC T14 U14 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu14_0 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_1 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_2 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_3 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_4 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_5 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_6 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu14_7 U14 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U14 U14 VSS {wscale*0.15f}

Nns15 IDAC T15 U15 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu15_0 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_1 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_2 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_3 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_4 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_5 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_6 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu15_7 U15 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U15 U15 VSS {wscale*0.15f}

Nns16 IDAC T16 U16 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu16_0 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_1 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_2 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_3 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_4 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_5 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_6 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu16_7 U16 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U16 U16 VSS {wscale*0.15f}

Nns17 IDAC T17 U17 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu17_0 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_1 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_2 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_3 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_4 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_5 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_6 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu17_7 U17 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U17 U17 VSS {wscale*0.15f}

Nns18 IDAC T18 U18 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu18_0 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_1 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_2 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_3 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_4 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_5 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_6 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu18_7 U18 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U18 U18 VSS {wscale*0.15f}

Nns19 IDAC T19 U19 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu19_0 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_1 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_2 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_3 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_4 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_5 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_6 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu19_7 U19 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U19 U19 VSS {wscale*0.15f}

Nns20 IDAC T20 U20 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu20_0 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_1 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_2 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_3 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_4 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_5 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_6 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu20_7 U20 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U20 U20 VSS {wscale*0.15f}

Nns21 IDAC T21 U21 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu21_0 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_1 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_2 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_3 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_4 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_5 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_6 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu21_7 U21 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U21 U21 VSS {wscale*0.15f}

Nns22 IDAC T22 U22 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu22_0 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_1 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_2 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_3 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_4 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_5 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_6 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu22_7 U22 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U22 U22 VSS {wscale*0.15f}

Nns23 IDAC T23 U23 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu23_0 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_1 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_2 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_3 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_4 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_5 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_6 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu23_7 U23 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U23 U23 VSS {wscale*0.15f}

Nns24 IDAC T24 U24 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu24_0 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_1 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_2 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_3 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_4 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_5 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_6 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu24_7 U24 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U24 U24 VSS {wscale*0.15f}

Nns25 IDAC T25 U25 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu25_0 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_1 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_2 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_3 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_4 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_5 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_6 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu25_7 U25 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U25 U25 VSS {wscale*0.15f}

Nns26 IDAC T26 U26 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu26_0 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_1 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_2 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_3 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_4 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_5 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_6 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu26_7 U26 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U26 U26 VSS {wscale*0.15f}

Nns27 IDAC T27 U27 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu27_0 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_1 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_2 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_3 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_4 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_5 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_6 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu27_7 U27 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U27 U27 VSS {wscale*0.15f}

Nns28 IDAC T28 U28 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu28_0 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_1 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_2 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_3 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_4 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_5 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_6 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu28_7 U28 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U28 U28 VSS {wscale*0.15f}

Nns29 IDAC T29 U29 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu29_0 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_1 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_2 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_3 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_4 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_5 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_6 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu29_7 U29 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U29 U29 VSS {wscale*0.15f}

Nns30 IDAC T30 U30 VSS nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.32e-07 pdej=9.32e-07
Nnu30_0 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_1 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_2 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_3 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_4 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_5 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_6 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnu30_7 U30 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_U30 U30 VSS {wscale*0.15f}

* binary weights, 16 to 1 LSB
* Switches keep the unary fins per microamp so every weight drops the same few mV.
Nnsb4 IDAC B4 V4 VSS nmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Nnb4_0 V4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnb4_1 V4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnb4_2 V4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnb4_3 V4 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_V4 V4 VSS {wscale*0.15f}
Nnsb3 IDAC B3 V3 VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnb3_0 V3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Nnb3_1 V3 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_V3 V3 VSS {wscale*0.15f}
Nnsb2 IDAC B2 V2 VSS nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Nnb2_0 V2 GATE VSS VSS nmos_lvt l=600n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cw_V2 V2 VSS {wscale*0.15f}
Nnsb1 IDAC B1 V1 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb1_0 V1 GATE VSS VSS nmos_lvt l=600n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Cw_V1 V1 VSS {wscale*0.15f}
Nnsb0 IDAC B0 V0 VSS nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nnb0_0 V0 GATE VSS VSS nmos_lvt l=600n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Cw_V0 V0 VSS {wscale*0.15f}

.ends
