sscp pump charge behind the pulser and detector
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* hold is the delay from the REF edge to the falling SMP that pulser_window measures, 77.8 ps
* at tt. The ring's crossing is swept in 4 ps steps around 9.2 ps after it, where the held
* difference is zero at tt, and the first held value is read 32 ps after it. The window closes
* about 40 ps after the REF edge at 12.5 ns.
.param vring=0.5 hold=77.8p vmid=0.325
.param delay={hold+9.2p}
.csparam centre={hold+9.2p} tread={8.5n+hold+32p}
.include ../../blocks/pulser.sp
.include ../../blocks/sspd.sp
.include ../../blocks/sscp.sp
* At -40 C the pump's nodes behind off switches leave no operating point without rshunt.
* Its current at OUT is the same in every case, so it leaves the slopes against the delay.
.options method=trap rshunt=1e9

* supplies, one a block
Vdd1 VDD1 0 {vdd}
Vdd2 VDD2 0 {vdd}
Vdd3 VDD3 0 {vdd}

* controls at TRIM 0, and the ideal 5 uA bias
Ven EN 0 pwl(0 0 1n 0 1.02n {vdd})
Vstby STBY 0 0
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vbst BOOST 0 0
Ibias VDD3 IB_CP 5u

* reference through 100 ohm
Vref REFS 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref REFS REF 100

* ring phase 0 at 6.25 GHz
Vinp INPS 0 pulse(0 {vring} {delay} 25p 25p 55p 160p)
Vinn INNS 0 pulse({vring} 0 {delay} 25p 25p 55p 160p)
Rinp INPS INP 200
Rinn INNS INN 200

* loop filter node held at mid range
Vout OUT 0 {vmid}

* port wire loads
Cw_REF REF 0 {wscale*0.15f}
Cw_SMP SMP 0 {wscale*0.15f}
Cw_CPEN CPEN 0 {wscale*0.15f}
Cw_INP INP 0 {wscale*0.15f}
Cw_INN INN 0 {wscale*0.15f}
Cw_VSP VSP 0 {wscale*0.15f}
Cw_VSN VSN 0 {wscale*0.15f}
Cw_IB IB_CP 0 {wscale*0.15f}

X1 VDD1 0 EN STBY REF SMP CPEN pulser
X2 VDD2 0 INP INN SMP VSP VSN sspd
X3 VDD3 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp

.control
echo case td vpa vna vpb vnb q i1 i2 i3
let k = 0
while k < 5
  let td = centre + 8p - 4p*k
  alterparam delay=$&td
  reset
  tran 1p 12.58n 0 2p
  meas tran vpa find v(VSP) at=$&tread
  meas tran vna find v(VSN) at=$&tread
  meas tran vpb find v(VSP) at=8.89n
  meas tran vnb find v(VSN) at=8.89n
  meas tran q integ i(Vout) from=8.5n to=12.58n
  meas tran i1 avg i(Vdd1) from=4.5n to=12.5n
  meas tran i2 avg i(Vdd2) from=4.5n to=12.5n
  meas tran i3 avg i(Vdd3) from=4.5n to=12.5n
  echo "case $&td $&vpa $&vna $&vpb $&vnb $&q $&i1 $&i2 $&i3"
  let k = k + 1
end
echo VIOCLK_RUN_COMPLETE
.endc
.end
