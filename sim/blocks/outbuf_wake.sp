outbuf wake-up from its parked state with the ring running, duty settling of each output
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
.param fck=6.25g vring=0.3815
.param tck={1/fck}
.param ton=1n
.param tstop=41n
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

* sines start the chains at mid swing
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

* EN through a kit inverter, high at ton. The operating point is the disabled buffer, so the
* coupling capacitors start from the parked bias.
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

* times for the control section
Vton timeon 0 {ton}
Vtstop timestop 0 {tstop}

.options method=trap
.tran 1p {tstop} 0 1p

.control
run
let vh = vecmax(v(vdd))/2
let t_on = v(timeon)[0]
let t_stop = v(timestop)[0]

* duty of every whole cycle of each output after EN, then the last cycle that lies
* outside each band about the mean of the final 16 cycles. Each loop ends on a failed meas
* past the last whole cycle.
* may fail: fp np fn nn
let cycles = 400
let dutyp = vector(cycles)*0
let dutyn = vector(cycles)*0
let startp = vector(cycles)*0
let startn = vector(cycles)*0
let countp = 0
let countn = 0
meas tran rp when v(outp)=$&vh td=$&t_on rise=1
while countp < cycles
  let fp = 0
  let np = 0
  meas tran fp when v(outp)=$&vh td=$&rp fall=1
  meas tran np when v(outp)=$&vh td=$&fp rise=1
  if fp <= rp or np <= fp
    break
  end
  let dutyp[countp] = 100*(fp - rp)/(np - rp)
  let startp[countp] = rp
  let countp = countp + 1
  let rp = np
end
meas tran rn when v(outn)=$&vh td=$&t_on rise=1
while countn < cycles
  let fn = 0
  let nn = 0
  meas tran fn when v(outn)=$&vh td=$&rn fall=1
  meas tran nn when v(outn)=$&vh td=$&fn rise=1
  if fn <= rn or nn <= fn
    break
  end
  let dutyn[countn] = 100*(fn - rn)/(nn - rn)
  let startn[countn] = rn
  let countn = countn + 1
  let rn = nn
end

let finalp = mean(dutyp[countp-16,countp-1])
let finaln = mean(dutyn[countn-16,countn-1])
let bands = vector(2)
let bands[0] = 0.5
let bands[1] = 0.1
let b = 0
while b < 2
  let band = bands[b]
  let k = 0
  let lastp = 0
  while k < countp
    if abs(dutyp[k] - finalp) > band
      let lastp = k + 1
    end
    let k = k + 1
  end
  let k = 0
  let lastn = 0
  while k < countn
    if abs(dutyn[k] - finaln) > band
      let lastn = k + 1
    end
    let k = k + 1
  end
  let settlep_ns = (startp[lastp] - t_on)*1e9
  let settlen_ns = (startn[lastn] - t_on)*1e9
  echo band $&band % OUTP settled $&settlep_ns ns OUTN settled $&settlen_ns ns
  let b = b + 1
end
let firstp = dutyp[0]
let firstn = dutyn[0]
let marginp_ns = (t_stop - startp[countp-16])*1e9
print countp countn firstp firstn finalp finaln marginp_ns
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
