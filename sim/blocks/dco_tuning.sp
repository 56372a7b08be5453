DCO tuning and fine gain, every block on transistors
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/bias.sp
.include ../../blocks/dac.sp
.include ../../blocks/gm.sp
.include ../../blocks/mirror.sp
.include ../../blocks/ring.sp

.param code=0 vctrl=0.325

* supplies and static controls
* The code lines are static DC levels because no edge of them is measured here.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven EN VSS {vdd}
Vfast FAST VSS 0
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
* VMID from the bias block sets VCTRL for the tuning curve
op
let vm = v(VMID)
let vk = v(VCAL)
set vmid = $&vm
set vcal = $&vk
echo vmid=$vmid vcal=$vcal

* tuning curve and fine span
* A vctrl of 0 or 1 stands for VMID or VCAL. Periods are taken over five
* cycles after 2.5 ns, when VRING has settled. Code 0 runs for 11 ns, because at
* -40 C and VCTRL = 0.2 V the ring runs near 0.9 GHz and makes too few cycles in 7 ns.
foreach c 0 256 448 512 768 1023
  set tstop = 7n
  if $c = 0
    set tstop = 11n
  end
  foreach v 0 0.2 1 0.45
    set vc = $v
    if $v = 0
      set vc = $vmid
    end
    if $v = 1
      set vc = $vcal
    end
    alterparam code=$c
    alterparam vctrl=$vc
    reset
    tran 1p $tstop 0 2p
    meas tran t1 when v(P0)=0.15 td=2.5n rise=1
    meas tran t2 when v(P0)=0.15 td=2.5n rise=6
    meas tran vr_avg avg v(VRING) from=t1 to=t2
    meas tran vi_avg avg v(IIN) from=t1 to=t2
    meas tran idd avg i(Vdd) from=t1 to=t2
    meas tran vrpp pp v(VRING) from=t1 to=t2
    meas tran iring avg i(Vpring) from=t1 to=t2
    meas tran idac avg i(Vpdac) from=t1 to=t2
    meas tran ifine avg i(Vpgm) from=t1 to=t2
    let ua = iring*1e3
    let ub = idac*1e3
    let uc = ifine*1e3
    let f = 5/(t2-t1)/1e9
    let ma = -idd*1e3
    echo code=$c vctrl=$vc f_ghz=$&f vring=$&vr_avg viin=$&vi_avg vrpp=$&vrpp idd_ma=$&ma iring_ma=$&ua idac_ma=$&ub ifine_ma=$&uc
  end
end
echo VIOCLK_RUN_COMPLETE
.endc
.end
