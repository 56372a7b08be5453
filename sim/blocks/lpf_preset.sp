lpf preset of C1 to VMID and C1 leakage in hold
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/lpf.sp
.include ../../blocks/bias.sp
.include ../../blocks/gm.sp

* VMID and VCAL are the bias block's levels at tt. The dco_tuning deck prints them at
* the other corners.
.param vmid=0.325 vcal=0.425
.csparam vsup={vdd} mid={vmid} c1={80p*cscale}

* The leakage is taken at 1 and 0.5 GOhm of rshunt and carried on to no shunt, as in the
* lpf_leak deck.
.options rshunt=1e9

* supply, controls and ideal references
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vhold HOLD 0 0
Vpre PRESET 0 {vdd}
Vcal CAL 0 0
Vmid VMID 0 {vmid}
Vvcal VCAL 0 {vcal}

* pump side
* The pump is off in preset, so Rin opens IN there and ties it to Vin in hold.
Vin PUMP 0 {vmid}
Rin PUMP IN 1e12

X1 VDD 0 IN HOLD PRESET CAL VMID VCAL VCTRL lpf

* released copies, PRESET rising at 1 ns
Vstep STEP 0 pwl(0 0 1n 0 1.02n {vdd})
X2 VDD 0 IN2 HOLD STEP CAL VMID VCAL VCTRL2 lpf
X3 VDD 0 IN3 HOLD STEP CAL VMID3 VCAL3 VCTRL3 lpf
.ic v(x2.c1t)={vmid+0.05} v(x3.c1t)={vmid+0.05}

* bias block and gm input behind the second copy
Xbias3 VDD 0 EN IB_DAC3 IB_GM3 IB_CP3 VMID3 VCAL3 bias
Ndac3 IB_DAC3 IB_DAC3 0 0 nmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncp3 IB_CP3 IB_CP3 0 0 nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Xgm3 VDD 0 EN VCTRL3 VMID3 IB_GM3 FINE3 gm
Vfine3 FINE3 0 0.4

* unloaded bias block for VMID's own level
Xbias4 VDD 0 EN IB_DAC4 IB_GM4 IB_CP4 VMID4 VCAL4 bias
Ndac4 IB_DAC4 IB_DAC4 0 0 nmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07
Ncp4 IB_CP4 IB_CP4 0 0 nmos_lvt l=200n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.76e-07 pdej=1.76e-07
Ngm4 IB_GM4 IB_GM4 0 0 nmos_lvt l=200n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5e-07 pdej=5e-07

.control
* preset, C1 20 mV either side of VMID
op
let i0 = i(Vc1)
set i_mid = "$&i0"
let level = mid + 0.02
alter Vc1 dc=$&level
op
let i1 = i(Vc1)
set i_high = "$&i1"
let level = mid - 0.02
alter Vc1 dc=$&level
op
let i2 = i(Vc1)
set i_low = "$&i2"
let r = 0.04/(($i_low) - ($i_high))
let r_up = 0.02/(($i_mid) - ($i_high))
let r_down = 0.02/(($i_low) - ($i_mid))
let tau = r*c1
echo "preset_r $&r $&r_up $&r_down"
echo "preset_tau $&tau"

* the C1 gate alone, with HOLD opening the R path
alter Vhold dc=$&vsup
alter Vc1 dc=$&mid
op
let i0 = i(Vc1)
set i_mid = "$&i0"
let level = mid + 0.02
alter Vc1 dc=$&level
op
let i1 = i(Vc1)
set i_high = "$&i1"
let level = mid - 0.02
alter Vc1 dc=$&level
op
let i2 = i(Vc1)
set i_low = "$&i2"
let r = 0.04/(($i_low) - ($i_high))
echo "gate_r $&r"

* released from VMID + 50 mV, residue after 64 reference cycles
* The time constant comes from the residue at 40 ns, which stays well above the solver's noise.
* The bias block's copy is judged against the unloaded VMID, which is what gm compares with
* once PRESET falls.
alter Vhold dc=0
alter Vc1 dc=$&mid
tran 0.2n 260n
meas tran ideal_0 find v(x2.c1t) at=1n
meas tran ideal_40 find v(x2.c1t) at=41n
meas tran ideal_end find v(x2.c1t) at=257n
meas tran bias_ref find v(VMID4) at=1n
meas tran bias_0 find v(x3.c1t) at=1n
meas tran bias_end find v(x3.c1t) at=257n
meas tran vmid_end find v(VMID3) at=257n
let ideal_tau = -40n/ln((ideal_40 - mid)/(ideal_0 - mid))
let ideal_rest = (ideal_end - mid)/(ideal_0 - mid)
let bias_rest = (bias_end - bias_ref)/(bias_0 - bias_ref)
let bias_tau = -256n/ln(bias_rest)
let vmid_lift = (vmid_end - bias_ref)/(bias_0 - bias_ref)
echo "settle_ideal $&ideal_tau $&ideal_rest"
echo "settle_bias $&bias_tau $&bias_rest $&vmid_lift"

* hold, PRESET low, C1 and VCTRL together at each level
alter Vpre dc=0
alter Vhold dc=$&vsup
alter Rin resistance=1
let level = mid - 0.02
set below = "$&level"
let level = mid + 0.02
set above = "$&level"
foreach vc 0.2 0.25 0.3 $below $&mid $above 0.35 0.4 0.45
  alter Vin dc=$vc
  alter Vc1 dc=$vc
  op
  let a = -i(Vc1)
  set ia = "$&a"
  option rshunt=5e8
  op
  let ic1 = 2*$ia + i(Vc1)
  option rshunt=1e9
  echo "hold_leak $vc $&ic1"
end
echo VIOCLK_RUN_COMPLETE
.endc

* probe on the C1 node
Vc1 x1.c1t 0 {vmid}
.end
