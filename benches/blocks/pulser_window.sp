pulser aperture and window at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.temp 25
.include ../../blocks/pulser.sp
.options method=trap

* supply and controls
Vdd VDD 0 {vdd}
Ven EN 0 pwl(0 0 1n 0 1.02n {vdd})

* reference through 100 ohm
Vref REFS 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref REFS REF 100

* port wire loads and the detector and pump gate load
Cw_REF REF 0 {wscale*0.15f}
Cw_SMP SMP 0 {wscale*0.15f}
Cw_CPEN CPEN 0 {wscale*0.15f}
Cl_SMP SMP 0 1.5f
Cl_CPEN CPEN 0 0.5f

X1 VDD 0 EN REF SMP CPEN pulser

.control
tran 1p 13n 0 2p
meas tran smp_w trig v(SMP) val=0.35 td=8.4n rise=1 targ v(SMP) val=0.35 td=8.4n fall=1
meas tran smp_tr trig v(SMP) val=0.07 td=8.4n rise=1 targ v(SMP) val=0.63 td=8.4n rise=1
meas tran cp_w trig v(CPEN) val=0.35 td=8.4n rise=1 targ v(CPEN) val=0.35 td=8.4n fall=1
meas tran gap trig v(SMP) val=0.35 td=8.4n fall=1 targ v(CPEN) val=0.35 td=8.4n rise=1
meas tran ref_to_smp trig v(REF) val=0.35 td=8.4n rise=1 targ v(SMP) val=0.35 td=8.4n rise=1
meas tran smp_early max v(SMP) from=0 to=1n
meas tran cp_early max v(CPEN) from=0 to=1n
meas tran idd avg i(Vdd) from=4.5n to=12.5n
let pw = -idd*0.7
print pw
.endc
.end
