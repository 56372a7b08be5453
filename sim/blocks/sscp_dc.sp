sscp transfer, trim and leakage
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* vcm is the detector's common mode and vmid the bias block's VMID, both at tt
.param vcm=0.25 vmid=0.325
.csparam vsup={vdd} vmid={vmid}

* At -40 C the nodes behind the off tail and segment switches leave no operating point, so
* every node gets 1 GOhm. The output at zero input and the leakage are each taken at 1 and
* 0.5 GOhm and carried on to no shunt, since the current goes linearly with 1/rshunt.
.options rshunt=1e9
.include ../../blocks/sscp.sp

* supply, controls at TRIM 0, and the ideal 5 uA bias
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vcp CPEN 0 {vdd}
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vbst BOOST 0 0
Ibias VDD IB_CP 5u

* differential input around the detector common mode
Vd VD 0 0
Vcm CM 0 {vcm}
Ep VSP CM VD 0 0.5
En VSN CM VD 0 -0.5
Vout OUT 0 {vmid}

X1 VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp

.control
* TRIM 0
dc Vd -0.5 0.5 0.05
let i0 = i(Vout)
print i0
let g0 = deriv(i0)
print g0[10]
op
print -i(Vdd)
let a = i(Vout)
set ia = "$&a"
option rshunt=5e8
op
let izero = 2*$ia - i(Vout)
print izero
option rshunt=1e9
* TRIM 7, top of the degeneration segment
alter Vt0 dc=$&vsup
alter Vt1 dc=$&vsup
alter Vt2 dc=$&vsup
dc Vd -0.5 0.5 0.05
let i7 = i(Vout)
print i7
let g7 = deriv(i7)
print g7[10]
* TRIM 8, bottom of the output segment
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=0
alter Vt3 dc=$&vsup
dc Vd -0.05 0.05 0.05
let g8 = (i(Vout)[2]-i(Vout)[0])/0.1
print g8
* TRIM 15
alter Vt0 dc=$&vsup
alter Vt1 dc=$&vsup
alter Vt2 dc=$&vsup
dc Vd -0.5 0.5 0.05
let i15 = i(Vout)
print i15
let g15 = deriv(i15)
print g15[10]
* TRIM 0 and TRIM 8 with BOOST
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=0
alter Vt3 dc=0
alter Vbst dc=$&vsup
dc Vd -0.05 0.05 0.05
let gb0 = (i(Vout)[2]-i(Vout)[0])/0.1
print gb0
alter Vt3 dc=$&vsup
dc Vd -0.5 0.5 0.05
let ib8 = i(Vout)
print ib8
let gb8 = deriv(ib8)
print gb8[10]
op
print -i(Vdd)
* leakage with the window closed, TRIM 0 and no BOOST
alter Vt3 dc=0
alter Vbst dc=0
alter Vcp dc=0
foreach vo 0.2 0.25 0.3 0.35 0.4 0.45
  alter Vout dc=$vo
  op
  let a = i(Vout)
  set ia = "$&a"
  option rshunt=5e8
  op
  let ileak = 2*$ia - i(Vout)
  echo "closed_leak $vo $&ileak"
  option rshunt=1e9
end
alter Vout dc=$&vmid
op
print -i(Vdd)
* off
alter Ven dc=0
op
print -i(Vdd) i(Vout)
echo VIOCLK_RUN_COMPLETE
.endc
.end
