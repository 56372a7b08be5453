pulser aperture, pump window and standby
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp
.include ../../blocks/pulser.sp
.options method=trap

* supply and controls, standby from 14 to 22 ns
Vdd VDD 0 {vdd}
Ven EN 0 pwl(0 0 1n 0 1.02n {vdd})
Vstby STBY 0 pwl(0 0 14n 0 14.02n {vdd} 22n {vdd} 22.02n 0)

* reference through 100 ohm
Vref REFS 0 pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref REFS REF 100

* port wire loads and the detector and pump gate load
Cw_REF REF 0 {wscale*0.15f}
Cw_SMP SMP 0 {wscale*0.15f}
Cw_CPEN CPEN 0 {wscale*0.15f}
Cl_SMP SMP 0 3f
Cl_CPEN CPEN 0 0.5f

X1 VDD 0 EN STBY REF SMP CPEN pulser

.control
tran 1p 27n 0 2p
let vsup = vecmax(v(VDD))
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran smp_w trig v(SMP) val=$&vh td=8.4n rise=1 targ v(SMP) val=$&vh td=8.4n fall=1
meas tran smp_fall trig v(SMP) val=$&v90 td=8.4n fall=1 targ v(SMP) val=$&v10 td=8.4n fall=1
meas tran ref_to_smp trig v(REF) val=$&vh td=8.4n rise=1 targ v(SMP) val=$&vh td=8.4n fall=1
meas tran gap trig v(SMP) val=$&vh td=8.4n fall=1 targ v(CPEN) val=$&vh td=8.4n rise=1
meas tran cp_w trig v(CPEN) val=$&vh td=8.4n rise=1 targ v(CPEN) val=$&vh td=8.6n fall=1
meas tran lead trig v(CPEN) val=$&vh td=8.6n fall=1 targ v(SMP) val=$&vh td=8.6n rise=1
meas tran smp_early max v(SMP) from=0 to=1n
meas tran smp_standby max v(SMP) from=14.2n to=22n
meas tran cp_standby max v(CPEN) from=14.2n to=22n
meas tran smp_wake_w trig v(SMP) val=$&vh td=24.4n rise=1 targ v(SMP) val=$&vh td=24.4n fall=1
meas tran idd avg i(Vdd) from=4.5n to=12.5n
let pw = -idd*vsup
print pw
echo VIOCLK_RUN_COMPLETE
.endc
.end
