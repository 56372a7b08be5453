div16 transient from a ring-like phase at one frequency and corner
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
.param fck=6.25g vring=0.5
.param tck={1/fck}
.param ncyc=96
.param tstop={(ncyc+16)*tck}
.param toff={(ncyc+2)*tck}
.include ../../blocks/div16.sp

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
* a sine starts the chain and the coupling capacitor at mid swing
Vsine s0 0 sin({vring/2} {vring/2} {fck})
Xs1 0 vring s0 s1 ringinv
Xs2 0 vring s1 s2 ringinv
Xs3 0 vring s2 s3 ringinv
* the chain sits at its trip points at t=0, which the OP only finds from a nodeset at ff
.nodeset v(s1)={vring/2} v(s2)={vring/2} v(s3)={vring/2}
Vck s3 ck 0
Cw_ck ck 0 {wscale*0.15f}

* EN through a kit inverter, low after ncyc cycles
Venb enb 0 pwl(0 0 {toff} 0 {toff+20p} {vdd})
Xen 0 vdd enb en kitinv
Cw_en en 0 {wscale*0.15f}

Xdut vdd 0 en ck div16 div16
Cw_div16 div16 0 {wscale*0.15f}
Xload 0 vdd div16 dl kitinv

* At -40 C the nodes held only by off devices leave no operating point without rshunt
.options method=trap rshunt=1e9
.tran 1p {tstop} 0 1p

* division ratio, power and duty after the input coupling has settled
.meas tran tp2 trig v(div16) val={vdd/2} td={40*tck} rise=1 targ v(div16) val={vdd/2} td={40*tck} rise=2
.meas tran tp3 trig v(div16) val={vdd/2} td={40*tck} rise=2 targ v(div16) val={vdd/2} td={40*tck} rise=3
.meas tran vavg avg v(div16) from={48*tck} to={80*tck}
.meas tran idd avg i(vdd) from={48*tck} to={80*tck}
.meas tran ratio2 param='tp2*fck'
.meas tran ratio3 param='tp3*fck'
.meas tran duty param='vavg/vdd'
.meas tran pwr_uw param='-idd*vdd*1e6'

* disabled state
.meas tran vdis avg v(div16) from={tstop-6*tck} to={tstop}
.meas tran vdismax max v(div16) from={tstop-6*tck} to={tstop}
.meas tran idis avg i(vdd) from={tstop-6*tck} to={tstop}
.meas tran pdis_uw param='-idis*vdd*1e6'

.control
run
* input charge of one rising edge of CK, plateau to plateau. A signed integral is used
* because trap integration rings the current of a node that has only capacitors on it.
let vm = (vecmax(v(ck)) + vecmin(v(ck)))/2
meas tran tf1 when v(ck)=$&vm fall=40
meas tran tr1 when v(ck)=$&vm rise=40
meas tran tf2 when v(ck)=$&vm fall=41
meas tran tr2 when v(ck)=$&vm rise=41
if tr1 < tf1
  let t0 = (tf1 + tr2)/2
  let t1 = (tr2 + tf2)/2
else
  let t0 = (tf1 + tr1)/2
  let t1 = (tr1 + tf2)/2
end
meas tran vlo find v(ck) at=$&t0
meas tran vhi find v(ck) at=$&t1
meas tran qin integ i(vck) from=$&t0 to=$&t1
let cin_ff = qin/(vhi - vlo)*1e15
print cin_ff
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
