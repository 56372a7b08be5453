lpf branch resistance, leakage and supply current
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/lpf.sp

* VMID and VCAL are the bias block's levels at tt. The dco_tuning deck prints them at
* the other corners.
.param vmid=0.325 vcal=0.425
.csparam vsup={vdd} vmid={vmid}

* At -40 C the nodes held only by off devices leave no operating point, so every node gets
* 1 GOhm. Each leakage is taken at 1 and 0.5 GOhm and carried on to no shunt, since the
* current goes linearly with 1/rshunt.
.options rshunt=1e9

* supply, controls and the bias block's references
Vdd VDD 0 {vdd}
Vhold HOLD 0 0
Vpre PRESET 0 0
Vcal CAL 0 0
Vmid VMID 0 {vmid}
Vvcal VCAL 0 {vcal}

* pump side
Vin IN 0 dc {vmid} ac 1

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
  let a = -i(Vin) - i(Vc1)
  set ia = "$&a"
  option rshunt=5e8
  op
  let ileak = 2*$ia + i(Vin) + i(Vc1)
  option rshunt=1e9
  let idd = -i(Vdd)
  echo "track_leak $&vc $&ileak $&idd"
  let k = k + 1
end

* hold, C1 forced at VMID, control node swept
alter Vhold dc=$&vsup
alter Vc1 dc=$&vmid
let k = 0
while k < 6
  let vc = 0.2 + 0.05*k
  alter Vin dc=$&vc
  op
  let a = -i(Vc1)
  set ia = "$&a"
  option rshunt=5e8
  op
  let ic1 = 2*$ia + i(Vc1)
  option rshunt=1e9
  let idd = -i(Vdd)
  let offs = v(x1.m) - vmid
  echo "hold_leak $&vc $&ic1 $&idd $&offs"
  let k = k + 1
end
echo VIOCLK_RUN_COMPLETE
.endc

* probe on the held capacitor node
Vc1 x1.c1t 0 {vmid}
.end
