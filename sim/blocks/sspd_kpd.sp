sspd detector gain at 6.25 GHz
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* The first ring edge at 104 ps puts the 31 samples around the crossing with the pulser's
* timing at tt, so this deck sizes at tt only.
.param vring=0.5
.csparam vsup={vdd}
.include ../../blocks/pulser.sp
.include ../../blocks/sspd.sp
.options method=trap

* supply, enable and reference through 100 ohm
Vdd VDD 0 {vdd}
Ven EN 0 pwl(0 0 1n 0 1.02n {vdd})
Vstby STBY 0 0
Vref REFS 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref REFS REF 100

* ring phase 0, 25 ps edges, period 159.959 ps so each sample steps 0.040 rad
Vinp INPS 0 pulse(0 {vring} 104.0p 25p 25p 54.98p 159.959p)
Vinn INNS 0 pulse({vring} 0 104.0p 25p 25p 54.98p 159.959p)
Rinp INPS INP 200
Rinn INNS INN 200

* port wire loads and the pump's input gates
Cw_REF REF 0 {wscale*0.15f}
Cw_SMP SMP 0 {wscale*0.15f}
Cw_CPEN CPEN 0 {wscale*0.15f}
Cw_INP INP 0 {wscale*0.15f}
Cw_INN INN 0 {wscale*0.15f}
Cw_VSP VSP 0 {wscale*0.15f}
Cw_VSN VSN 0 {wscale*0.15f}
Cl_VSP VSP 0 0.3f
Cl_VSN VSN 0 0.3f

X1 VDD 0 EN STBY REF SMP CPEN pulser
X2 VDD 0 INP INN SMP VSP VSN sspd

.control
tran 1p 130n 0 2p
let vh = vsup/2
echo sample k tfall hp hn ep en ip in
let k = 0
while k < 31
  let ts = 4.5n + 4n*k
  let tm = ts + 0.25n
  let te = ts + 3.95n
  meas tran tfall when v(SMP)=$&vh fall=1 td=$&ts
  meas tran hp find v(VSP) at=$&tm
  meas tran hn find v(VSN) at=$&tm
  meas tran ep find v(VSP) at=$&te
  meas tran en find v(VSN) at=$&te
  meas tran ip find v(INPS) at=$&tfall
  meas tran in find v(INNS) at=$&tfall
  echo "sample $&k $&tfall $&hp $&hn $&ep $&en $&ip $&in"
  let k = k + 1
end
meas tran idd avg i(Vdd) from=8.5n to=128.5n
echo VIOCLK_RUN_COMPLETE
.endc
.end
