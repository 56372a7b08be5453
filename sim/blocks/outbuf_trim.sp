outbuf duty trim at one code, from a ring-like phase pair at one frequency and corner
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fck is the ring frequency and vring its swing, which at tt is 0.35 V at 2 GHz and
* 0.6 V at 9.5 GHz. Take both from the dco_tuning deck at the other corners.
* dtrim is the signed trim DTP - DTN, -31 to 31.
.param fck=6.25g vring=0.5 dtrim=0 cload=100f
.param tck={1/fck}
.param ncyc=56
.param tstop={(ncyc+2)*tck}
.param dtp={max(dtrim, 0)} dtn={max(-dtrim, 0)}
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

* EN through a kit inverter, high throughout
Venb enb 0 0
Xen 0 vdd enb en kitinv
Cw_en en 0 {wscale*0.15f}

* trim lines at the rails, bit k of dtp and dtn
Vdtp0 dtp0 0 {vdd*(floor(dtp/1) - 2*floor(dtp/2))}
Vdtp1 dtp1 0 {vdd*(floor(dtp/2) - 2*floor(dtp/4))}
Vdtp2 dtp2 0 {vdd*(floor(dtp/4) - 2*floor(dtp/8))}
Vdtp3 dtp3 0 {vdd*(floor(dtp/8) - 2*floor(dtp/16))}
Vdtp4 dtp4 0 {vdd*(floor(dtp/16) - 2*floor(dtp/32))}
Vdtpb0 dtpb0 0 {vdd*(1 - floor(dtp/1) + 2*floor(dtp/2))}
Vdtpb1 dtpb1 0 {vdd*(1 - floor(dtp/2) + 2*floor(dtp/4))}
Vdtpb2 dtpb2 0 {vdd*(1 - floor(dtp/4) + 2*floor(dtp/8))}
Vdtpb3 dtpb3 0 {vdd*(1 - floor(dtp/8) + 2*floor(dtp/16))}
Vdtpb4 dtpb4 0 {vdd*(1 - floor(dtp/16) + 2*floor(dtp/32))}
Vdtn0 dtn0 0 {vdd*(floor(dtn/1) - 2*floor(dtn/2))}
Vdtn1 dtn1 0 {vdd*(floor(dtn/2) - 2*floor(dtn/4))}
Vdtn2 dtn2 0 {vdd*(floor(dtn/4) - 2*floor(dtn/8))}
Vdtn3 dtn3 0 {vdd*(floor(dtn/8) - 2*floor(dtn/16))}
Vdtn4 dtn4 0 {vdd*(floor(dtn/16) - 2*floor(dtn/32))}
Vdtnb0 dtnb0 0 {vdd*(1 - floor(dtn/1) + 2*floor(dtn/2))}
Vdtnb1 dtnb1 0 {vdd*(1 - floor(dtn/2) + 2*floor(dtn/4))}
Vdtnb2 dtnb2 0 {vdd*(1 - floor(dtn/4) + 2*floor(dtn/8))}
Vdtnb3 dtnb3 0 {vdd*(1 - floor(dtn/8) + 2*floor(dtn/16))}
Vdtnb4 dtnb4 0 {vdd*(1 - floor(dtn/16) + 2*floor(dtn/32))}

Xdut vdd 0 en inp inn outp outn
+ dtp0 dtp1 dtp2 dtp3 dtp4 dtpb0 dtpb1 dtpb2 dtpb3 dtpb4
+ dtn0 dtn1 dtn2 dtn3 dtn4 dtnb0 dtnb1 dtnb2 dtnb3 dtnb4 outbuf
* clock tree, wire included
Cloadp outp 0 {cload*cscale}
Cloadn outn 0 {cload*cscale}
Bdiff outd 0 V = v(outp) - v(outn)
* start of the judged cycles, as a node for the control section
Vbegin begin 0 {40*tck}

.options method=trap
.tran 1p {tstop} 0 1p

* power over the 16 judged cycles
.meas tran idd avg i(vdd) from={40*tck} to={56*tck}
.meas tran pwr_uw param='-idd*vdd*1e6'

.control
run
let vh = vecmax(v(vdd))/2
let tbegin = v(begin)[0]
let v20 = 0.4*vh
let v80 = 1.6*vh

* duty over the 16 cycles from 40 periods on: the high times summed over one span of
* whole periods. Edges are counted from there, because at ss the outputs start late.
let first = 1
let last = 17
let k = first
let hp = 0
let hn = 0
let hd = 0
while k < last
  meas tran ra when v(outp)=$&vh td=$&tbegin rise=$&k
  meas tran fa when v(outp)=$&vh td=$&ra fall=1
  let hp = hp + fa - ra
  meas tran rb when v(outn)=$&vh td=$&tbegin rise=$&k
  meas tran fb when v(outn)=$&vh td=$&rb fall=1
  let hn = hn + fb - rb
  meas tran rc when v(outd)=0 td=$&tbegin rise=$&k
  meas tran fc when v(outd)=0 td=$&rc fall=1
  let hd = hd + fc - rc
  let k = k + 1
end
meas tran pa when v(outp)=$&vh td=$&tbegin rise=$&first
meas tran pb when v(outp)=$&vh td=$&tbegin rise=$&last
meas tran na when v(outn)=$&vh td=$&tbegin rise=$&first
meas tran nb when v(outn)=$&vh td=$&tbegin rise=$&last
meas tran da when v(outd)=0 td=$&tbegin rise=$&first
meas tran db when v(outd)=0 td=$&tbegin rise=$&last
let dutyp_pct = 100*hp/(pb - pa)
let dutyn_pct = 100*hn/(nb - na)
let dutyd_pct = 100*hd/(db - da)
let dmode_pct = (dutyp_pct - dutyn_pct)/2
let cmode_pct = (dutyp_pct + dutyn_pct)/2 - 50
let freq_ghz = 1e-9*(last - first)/(pb - pa)

* P2 and N2 edges and the output swing, one cycle
meas tran t2a when v(xdut.p2)=$&v20 td=$&pa rise=1
meas tran t2b when v(xdut.p2)=$&v80 td=$&t2a rise=1
meas tran t2c when v(xdut.p2)=$&v80 td=$&pa fall=1
meas tran t2d when v(xdut.p2)=$&v20 td=$&t2c fall=1
let p2_rise_ps = (t2b - t2a)*1e12
let p2_fall_ps = (t2d - t2c)*1e12
meas tran vmax max v(outp) from=$&pa to=$&pb
meas tran vmin min v(outp) from=$&pa to=$&pb
let swing_v = vmax - vmin

print freq_ghz dutyp_pct dutyn_pct dutyd_pct dmode_pct cmode_pct swing_v p2_rise_ps p2_fall_ps
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
