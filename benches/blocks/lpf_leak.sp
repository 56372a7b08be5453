lpf branch resistance, leakage and supply current at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.temp 25
.include ../../blocks/lpf.sp

* supply, controls and the bias block's references
Vdd VDD 0 {vdd}
Vhold HOLD 0 0
Vpre PRESET 0 0
Vcal CAL 0 0
Vmid VMID 0 0.325
Vvcal VCAL 0 0.425

* pump side
Vin IN 0 dc 0.325 ac 1

X1 VDD 0 IN HOLD PRESET CAL VMID VCAL VCTRL lpf

.control
* zero branch at 100 MHz, where C1 is 20 ohm
let k = 0
while k < 6
  let vc = 0.2 + 0.05*k
  alter Vin dc=$&vc
  alter Vc1 dc=$&vc
  ac lin 1 100meg 100meg
  let zb = v(VCTRL)/i(Vc1)
  let rb = real(zb)
  echo "branch $&vc $&rb"
  op
  let ileak = -i(Vin) - i(Vc1)
  let idd = -i(Vdd)
  echo "track_leak $&vc $&ileak $&idd"
  let k = k + 1
end

* hold, C1 forced at 0.325 V, control node swept
alter Vhold dc=0.7
alter Vc1 dc=0.325
let k = 0
while k < 6
  let vc = 0.2 + 0.05*k
  alter Vin dc=$&vc
  op
  let ic1 = -i(Vc1)
  let idd = -i(Vdd)
  let offs = v(x1.m) - 0.325
  echo "hold_leak $&vc $&ic1 $&idd $&offs"
  let k = k + 1
end
.endc

* probe on the held capacitor node
Vc1 x1.c1t 0 0.325
.end
