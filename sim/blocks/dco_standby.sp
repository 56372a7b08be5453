DCO standby and restart, code 448
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/bias.sp
.include ../../blocks/dac.sp
.include ../../blocks/gm.sp
.include ../../blocks/mirror.sp
.include ../../blocks/ring.sp

* STBY is high from tsb_on to tsb_off. The 12 ring cycles of f_before must end before
* tsb_on, and the deck stops with an error where a slow corner overruns it.
.param code=448 vctrl=0.325
.param tsb_on=3n tsb_off=8n
.csparam tsbon={tsb_on} tsboff={tsb_off} tstop={tsb_off+6n}

* supplies and static controls
* The code lines are static DC levels because no edge of them is measured here.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN VSS {vdd}
Vfast FAST VSS 0
Vsb STBY VSS pwl(0 0 {tsb_on} 0 {tsb_on+20p} {vdd} {tsb_off} {vdd} {tsb_off+20p} 0)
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

* fine input
Vctl VCTRL VSS {vctrl}

* DCO
Xbias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL bias
Xdac VDD VSS EN FAST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 B0 B1 B2 B3 B4 IB_DAC IDAC dac
Xgm VDD VSS EN VCTRL VMID IB_GM IFINE gm
Xmirror VDD VSS STBY IIN VMIR mirror
Xring VDD VSS VRING P0 N0 P1 N1 P2 N2 ring

* current probes
Vpdac IIN IDAC 0
Vpgm IIN IFINE 0
Vpring VMIR VRING 0

* pump reference diode
Ncp IB_CP IB_CP VSS VSS nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07

* ring loads, one 4-fin inverter and 1 fF on every output
Nld0 LD0 P0 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld0 LD0 P0 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld0 P0 VSS 1f
Nld1 LD1 N0 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld1 LD1 N0 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld1 N0 VSS 1f
Nld2 LD2 P1 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld2 LD2 P1 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld2 P1 VSS 1f
Nld3 LD3 N1 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld3 LD3 N1 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld3 N1 VSS 1f
Nld4 LD4 P2 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld4 LD4 P2 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld4 P2 VSS 1f
Nld5 LD5 N2 VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Npld5 LD5 N2 VDD VDD pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Cld5 N2 VSS 1f

* wire loads on the nets between blocks
Cw_VRING VRING VSS {wscale*0.15f}
Cw_IIN IIN VSS {wscale*0.15f}
Cw_IB_DAC IB_DAC VSS {wscale*0.15f}
Cw_IB_GM IB_GM VSS {wscale*0.15f}
Cw_IB_CP IB_CP VSS {wscale*0.15f}
Cw_VMID VMID VSS {wscale*0.15f}
Cw_VCAL VCAL VSS {wscale*0.15f}
Cw_VCTRL VCTRL VSS {wscale*0.15f}
Cw_P0 P0 VSS {wscale*0.15f}
Cw_N0 N0 VSS {wscale*0.15f}
Cw_P1 P1 VSS {wscale*0.15f}
Cw_N1 N1 VSS {wscale*0.15f}
Cw_P2 P2 VSS {wscale*0.15f}
Cw_N2 N2 VSS {wscale*0.15f}
Cw_LD0 LD0 VSS {wscale*0.15f}
Cw_LD1 LD1 VSS {wscale*0.15f}
Cw_LD2 LD2 VSS {wscale*0.15f}
Cw_LD3 LD3 VSS {wscale*0.15f}
Cw_LD4 LD4 VSS {wscale*0.15f}
Cw_LD5 LD5 VSS {wscale*0.15f}

.ic v(P0)=0 v(N0)={vdd/2}
.options method=trap

.control
* fine input at the bias block's VMID
op
let vm = v(VMID)
set vmid = $&vm
alterparam vctrl=$vmid
reset

tran 1p $&tstop 0 2p
meas tran t1 when v(P0)=0.15 rise=4
meas tran t2 when v(P0)=0.15 rise=12
if t2 > tsbon
  echo error: STBY rises before the 12th ring cycle, so tsb_on must come later
end
let f_before = 8/(t2-t1)/1e9

* standby state, the last 1 ns before STBY falls
let tsb_end = tsboff - 0.1n
let tsb_from = tsboff - 1n
let tsb_pp = tsboff - 2n
meas tran vring_sb find v(VRING) at=$&tsb_end
meas tran vgate_sb find v(IIN) at=$&tsb_end
meas tran idd_sb avg i(Vdd) from=$&tsb_from to=$&tsb_end
meas tran iring_sb avg i(Vpring) from=$&tsb_from to=$&tsb_end
meas tran p0_pp pp v(P0) from=$&tsb_pp to=$&tsb_end

* restart
let tsb_fall = tsboff + 20p
let tsb_late = tsboff + 3n
meas tran t_first when v(P0)=0.15 rise=1 td=$&tsb_fall
meas tran u1 when v(P0)=0.15 rise=1 td=$&tsb_late
meas tran u2 when v(P0)=0.15 rise=13 td=$&tsb_late
let f_after = 12/(u2-u1)/1e9
let t_restart = t_first - tsboff
let ma_sb = -idd_sb*1e3
let ua_ring = iring_sb*1e6
echo f_before=$&f_before f_after=$&f_after vring_sb=$&vring_sb viin_sb=$&vgate_sb p0_pp_sb=$&p0_pp idd_sb_ma=$&ma_sb iring_sb_ua=$&ua_ring t_first=$&t_first t_restart=$&t_restart
echo VIOCLK_RUN_COMPLETE
.endc
.end
