outbuf transient from a ring-like phase pair at one frequency and corner
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
.param fck=6.25g vring=0.5
.param tck={1/fck}
.param ncyc=48
.param tstop={(ncyc+12)*tck}
.param toff={(ncyc+2)*tck}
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

* EN through a kit inverter, low after ncyc cycles
Venb enb 0 pwl(0 0 {toff} 0 {toff+20p} {vdd})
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

* power over 16 cycles once settled
.meas tran idd avg i(vdd) from={24*tck} to={40*tck}
.meas tran pwr_uw param='-idd*vdd*1e6'

* disabled state
.meas tran vpdis max v(outp) from={tstop-6*tck} to={tstop}
.meas tran vndis min v(outn) from={tstop-6*tck} to={tstop}
.meas tran idis avg i(vdd) from={tstop-6*tck} to={tstop}
.meas tran pdis_uw param='-idis*vdd*1e6'

.control
run
let vsup = vecmax(v(vdd))
let vh = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup

* output edges and duty from cycle 30 on
meas tran tpr1 when v(outp)=$&vh rise=30
meas tran tpr2 when v(outp)=$&vh rise=31
meas tran tpf1 when v(outp)=$&vh fall=30
meas tran tpf2 when v(outp)=$&vh fall=31
meas tran tnr1 when v(outn)=$&vh rise=30
meas tran tnr2 when v(outn)=$&vh rise=31
meas tran tnf1 when v(outn)=$&vh fall=30
meas tran tnf2 when v(outn)=$&vh fall=31
let per = tpr2 - tpr1
if tpf1 > tpr1
  let thp = tpf1 - tpr1
else
  let thp = tpf2 - tpr1
end
if tnf1 > tnr1
  let thn = tnf1 - tnr1
else
  let thn = tnf2 - tnr1
end
let dutyp = thp/per
let dutyn = thn/per
* OUTP rising against OUTN falling, taken within half a period
let sk = tpr1 - tnf1
if sk > per/2
  let sk = sk - per
end
if sk < -per/2
  let sk = sk + per
end
let skew_ps = sk*1e12
meas tran tp20r when v(outp)=$&v20 td=$&tpr1 rise=1
meas tran tp80r when v(outp)=$&v80 td=$&tp20r rise=1
meas tran tp80f when v(outp)=$&v80 td=$&tpr1 fall=1
meas tran tp20f when v(outp)=$&v20 td=$&tp80f fall=1
let tr_ps = (tp80r - tp20r)*1e12
let tf_ps = (tp20f - tp80f)*1e12
meas tran vmax max v(outp) from=$&tpr1 to=$&tpr2
meas tran vmin min v(outp) from=$&tpr1 to=$&tpr2
let swing = vmax - vmin
let freq_ghz = 1e-9/per

* input charge of one rising edge of INP, plateau to plateau. A signed integral is used
* because trap integration rings the current of a node that has only capacitors on it.
let vm = (vecmax(v(inp)) + vecmin(v(inp)))/2
meas tran tf1 when v(inp)=$&vm fall=30
meas tran tr1 when v(inp)=$&vm rise=30
meas tran tf2 when v(inp)=$&vm fall=31
meas tran tr2 when v(inp)=$&vm rise=31
if tr1 < tf1
  let t0 = (tf1 + tr2)/2
  let t1 = (tr2 + tf2)/2
else
  let t0 = (tf1 + tr1)/2
  let t1 = (tr1 + tf2)/2
end
meas tran vlo find v(inp) at=$&t0
meas tran vhi find v(inp) at=$&t1
meas tran qin integ i(vinp) from=$&t0 to=$&t1
let cin_ff = qin/(vhi - vlo)*1e15

print freq_ghz swing tr_ps tf_ps dutyp dutyn skew_ps cin_ff
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
