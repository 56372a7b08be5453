outbuf wake-up from EN with the ring already running
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
.param fck=6.25g vring=0.5
.param tck={1/fck}
.param ton=1n
.param tstop=12n
.include ../../blocks/outbuf.sp

* copy of INVx1_ASAP7_75t_L with OSDI device names
.subckt kitinv VSS VDD A Y
Nn Y A VSS VSS nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
Np Y A VDD VDD pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.3e-07 pdej=2.3e-07
.ends kitinv

* ring-like source on its own VRING supply
.subckt ringinv VSS VRING A Y
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
Np Y A VRING VRING pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07
.ends ringinv

Vdd vdd 0 {vdd}
Vring vring 0 {vring}

* sines start the chains and the coupling capacitors at mid swing
Vsinp sp0 0 sin({vring/2} {vring/2} {fck})
Vsinn sn0 0 sin({vring/2} {-vring/2} {fck})
Xp1 0 vring sp0 sp1 ringinv
Xp2 0 vring sp1 sp2 ringinv
Xp3 0 vring sp2 sp3 ringinv
Xn1 0 vring sn0 sn1 ringinv
Xn2 0 vring sn1 sn2 ringinv
Xn3 0 vring sn2 sn3 ringinv
* the chains sit at their trip points at t=0, which the OP only finds from a nodeset at ff
.nodeset v(sp1)={vring/2} v(sp2)={vring/2} v(sp3)={vring/2}
.nodeset v(sn1)={vring/2} v(sn2)={vring/2} v(sn3)={vring/2}
Vinp sp3 inp 0
Vinn sn3 inn 0
Cw_inp inp 0 {wscale*0.15f}
Cw_inn inn 0 {wscale*0.15f}

* EN through a kit inverter, high at ton
Venb enb 0 pwl(0 {vdd} {ton} {vdd} {ton+20p} 0)
Xen 0 vdd enb en kitinv
Cw_en en 0 {wscale*0.15f}

* duty trim at 0, every bank off
Vtrimlow trimlow 0 0
Vtrimhigh trimhigh 0 {vdd}

Xdut vdd 0 en inp inn outp outn
+ trimlow trimlow trimlow trimlow trimlow trimhigh trimhigh trimhigh trimhigh trimhigh
+ trimlow trimlow trimlow trimlow trimlow trimhigh trimhigh trimhigh trimhigh trimhigh outbuf
* clock tree, wire included
Cloadp outp 0 {100f*cscale}
Cloadn outn 0 {100f*cscale}

.options method=trap
.tran 1p {tstop} 0 1p

* outputs parked while disabled
.meas tran vpheld max v(outp) from=0 to={ton}
.meas tran vnheld min v(outn) from=0 to={ton}
.meas tran idis avg i(vdd) from={ton/2} to={ton}

.control
run
* OUTP high time of each cycle after EN, as a duty cycle. The loop runs past the last
* full cycle, and a failed meas keeps its old value, so the times are cleared first.
* may fail: tr tf tn
let vh = vecmax(v(vdd))/2
let k = 1
while k < 80
  let tr = 0
  let tf = 0
  let tn = 0
  meas tran tr when v(outp)=$&vh rise=$&k
  meas tran tf when v(outp)=$&vh td=$&tr fall=1
  meas tran tn when v(outp)=$&vh td=$&tf rise=1
  if tr > 0 and tf > tr and tn > tf
    let duty = (tf - tr)/(tn - tr)
    let tns = tr*1e9
    echo cycle $&k at $&tns ns duty $&duty
  end
  let k = k + 1
end
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
