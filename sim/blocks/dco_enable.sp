DCO bias start-up and DAC settling after enable
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/bias.sp
.include ../../blocks/dac.sp
.include ../../blocks/gm.sp
.include ../../blocks/mirror.sp

* EN rises at 50 ns through a kit-like 20 ps edge, code 448, with FAST high as
* in the BIAS state
.param code=448
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN VSS pwl(0 0 50n 0 50.02n {vdd})
Vfast FAST VSS {vdd}
Vsb STBY VSS 0
Vt0 T0 VSS {floor(code/32) > 0.5 ? vdd : 0}
Vt1 T1 VSS {floor(code/32) > 1.5 ? vdd : 0}
Vt2 T2 VSS {floor(code/32) > 2.5 ? vdd : 0}
Vt3 T3 VSS {floor(code/32) > 3.5 ? vdd : 0}
Vt4 T4 VSS {floor(code/32) > 4.5 ? vdd : 0}
Vt5 T5 VSS {floor(code/32) > 5.5 ? vdd : 0}
Vt6 T6 VSS {floor(code/32) > 6.5 ? vdd : 0}
Vt7 T7 VSS {floor(code/32) > 7.5 ? vdd : 0}
Vt8 T8 VSS {floor(code/32) > 8.5 ? vdd : 0}
Vt9 T9 VSS {floor(code/32) > 9.5 ? vdd : 0}
Vt10 T10 VSS {floor(code/32) > 10.5 ? vdd : 0}
Vt11 T11 VSS {floor(code/32) > 11.5 ? vdd : 0}
Vt12 T12 VSS {floor(code/32) > 12.5 ? vdd : 0}
Vt13 T13 VSS {floor(code/32) > 13.5 ? vdd : 0}
Vt14 T14 VSS {floor(code/32) > 14.5 ? vdd : 0}
Vt15 T15 VSS {floor(code/32) > 15.5 ? vdd : 0}
Vt16 T16 VSS {floor(code/32) > 16.5 ? vdd : 0}
Vt17 T17 VSS {floor(code/32) > 17.5 ? vdd : 0}
Vt18 T18 VSS {floor(code/32) > 18.5 ? vdd : 0}
Vt19 T19 VSS {floor(code/32) > 19.5 ? vdd : 0}
Vt20 T20 VSS {floor(code/32) > 20.5 ? vdd : 0}
Vt21 T21 VSS {floor(code/32) > 21.5 ? vdd : 0}
Vt22 T22 VSS {floor(code/32) > 22.5 ? vdd : 0}
Vt23 T23 VSS {floor(code/32) > 23.5 ? vdd : 0}
Vt24 T24 VSS {floor(code/32) > 24.5 ? vdd : 0}
Vt25 T25 VSS {floor(code/32) > 25.5 ? vdd : 0}
Vt26 T26 VSS {floor(code/32) > 26.5 ? vdd : 0}
Vt27 T27 VSS {floor(code/32) > 27.5 ? vdd : 0}
Vt28 T28 VSS {floor(code/32) > 28.5 ? vdd : 0}
Vt29 T29 VSS {floor(code/32) > 29.5 ? vdd : 0}
Vt30 T30 VSS {floor(code/32) > 30.5 ? vdd : 0}
Vb0 B0 VSS {floor(code/1) - 2*floor(code/2) > 0.5 ? vdd : 0}
Vb1 B1 VSS {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
Vb2 B2 VSS {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
Vb3 B3 VSS {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
Vb4 B4 VSS {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd : 0}

* DCO without the ring
* A 60 ohm resistor stands in for the ring, close to its 0.38 V at 6 mA at tt.
Xbias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL bias
Xdac VDD VSS EN FAST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 B0 B1 B2 B3 B4 IB_DAC IIN dac
Xgm VDD VSS EN VMID VMID IB_GM IIN gm
Xmirror VDD VSS STBY IIN VRING mirror
Rring VRING RGND 60
Vpring RGND VSS 0
Ncp IB_CP IB_CP VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* wire loads
Cw_VRING VRING VSS {wscale*0.15f}
Cw_IIN IIN VSS {wscale*0.15f}
Cw_IB_DAC IB_DAC VSS {wscale*0.15f}
Cw_IB_GM IB_GM VSS {wscale*0.15f}
Cw_IB_CP IB_CP VSS {wscale*0.15f}
Cw_VMID VMID VSS {wscale*0.15f}
Cw_VCAL VCAL VSS {wscale*0.15f}

* With EN low most nodes hang on off devices only, and at -40 C the operating
* point is singular without a shunt. 1 Gohm adds under 1 nA a node.
.options method=trap rshunt=1e9
.control
tran 0.2n 4u 0 0.2n
meas tran idd_off avg i(Vdd) from=10n to=45n
meas tran iring_end find i(Vpring) at=4u
meas tran vibdac find v(IB_DAC) at=4u
let vdac90 = 0.9*vibdac
meas tran t_dac when v(IB_DAC)=$&vdac90 rise=1
let ifinal = iring_end
meas tran t_1pct when i(Vpring)={0.99*ifinal} rise=1
meas tran t_01pct when i(Vpring)={0.999*ifinal} rise=1
meas tran vmid find v(VMID) at=4u
meas tran vcal find v(VCAL) at=4u
meas tran idd_on avg i(Vdd) from=3.9u to=4u
let ioff_ua = -idd_off*1e6
let iring_ma = iring_end*1e3
echo idd_off_ua=$&ioff_ua iring_ma=$&iring_ma t_ibdac_10pct=$&t_dac t_1pct=$&t_1pct t_01pct=$&t_01pct vmid=$&vmid vcal=$&vcal
echo VIOCLK_RUN_COMPLETE
.endc
.end
