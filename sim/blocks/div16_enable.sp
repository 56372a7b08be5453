div16 wake-up from EN with the ring already running
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
.param fck=6.25g vring=0.5
.param tck={1/fck}
.param ton=1n
.param tstop=40n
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

* EN through a kit inverter, high at ton
Venb enb 0 pwl(0 {vdd} {ton} {vdd} {ton+20p} 0)
Xen 0 vdd enb en kitinv
Cw_en en 0 {wscale*0.15f}

Xdut vdd 0 en ck div16 div16
Cw_div16 div16 0 {wscale*0.15f}
Xload 0 vdd div16 dl kitinv

.options method=trap
.tran 1p {tstop} 0 1p

* DIV16 held low while disabled
.meas tran vheld max v(div16) from=0 to={ton}

.control
run
* DIV16 edges after EN, in ring cycles. The last edges can fall after the end at a slow
* corner, and a failed meas keeps its old value, so tk is cleared.
* may fail: tk
let vh = vecmax(v(vdd))/2
let vs = (vecmax(v(s0)) + vecmin(v(s0)))/2
meas tran tck1 when v(s0)=$&vs rise=5
meas tran tck2 when v(s0)=$&vs rise=15
let tck = (tck2 - tck1)/10
let k = 1
let tlast = 0
while k < 12
  let tk = 0
  meas tran tk when v(div16)=$&vh rise=$&k
  if tk > 0
    let cycles = (tk - tlast)/tck
    let tns = tk*1e9
    echo rise $&k at $&tns ns, $&cycles ring cycles after the last
    let tlast = tk
  end
  let k = k + 1
end
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
