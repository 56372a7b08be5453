dutydet decisions, resolve time and power at one corner
* corner.sp and .spiceinit come from header.py in the run folder
.include corner.sp

* fclk is the comparator clock, REF/4 while a search runs
.param fclk=62.5meg
.param tclk={1/fclk}
.param trise=100p
.param tsample={trise+tclk/4}
.param ncyc=4
.csparam vsup={vdd} fclk_hz={fclk}
.csparam tsample={tsample} tdecide={tsample+100p}
.csparam tfrom={tclk} tstop={ncyc*tclk} tlast={trise+(ncyc-1)*tclk-50p}
.csparam tedge={trise+tclk-50p} tplateau={trise+tclk+tclk/4}
.include ../../blocks/dutydet.sp

* The output means are held by ideal sources. The operating point then starts the filter
* capacitors at those levels, so every run decides on a settled detector.
Vdd VDD 0 {vdd}
Vd VD 0 0
Vcm CM 0 {vdd/2}
Ep OUTP CM VD 0 0.5
En OUTN CM VD 0 -0.5
Vsw SWAP 0 0
Vswb SWAPB 0 {vdd}

* clock with 20 ps edges, low at the operating point
Vclk CLK 0 PULSE(0 {vdd} {trise} 20p 20p {tclk/2-20p} {tclk})

X1 VDD 0 CLK SWAP SWAPB OUTP OUTN DEC dutydet

.options method=trap rshunt=1e9

.control
altermod nmos_lvt igcmod=0
altermod pmos_lvt igcmod=0
let vh = vsup/2

* idle, clock low
op
let idle_nw = -i(Vdd)*vsup*1e9
print idle_nw
destroy all

* decisions at 0.5 and 2 mV either way, each SWAP level
* DEC is read where the logic samples it, a quarter period after the rising edge.
foreach swap 0 1
  if $swap = 1
    alter Vsw dc=$&vsup
    alter Vswb dc=0
  end
  foreach diff -2m -0.5m 0.5m 2m
    alter Vd dc=$diff
    tran 2p $&tdecide 0 2p
    meas tran sampled find v(DEC) at=$&tsample
    meas tran tclock when v(CLK)=$&vh rise=1
    let level = sampled/vsup
    let split = abs(v(X1.ON) - v(X1.OP))
    meas tran tlatch when split=$&vh rise=1
    let latch_ps = (tlatch - tclock)*1e12
    let dec_ps = 0
    if sampled > vh
      meas tran tdecided when v(DEC)=$&vh rise=1
      let dec_ps = (tdecided - tclock)*1e12
    end
    echo swap $swap diff $diff dec $&level latch_ps $&latch_ps dec_ps $&dec_ps
    destroy all
  end
end

* power over clock cycles 2 to ncyc at 0.5 mV with SWAP low
alter Vsw dc=0
alter Vswb dc=$&vsup
alter Vd dc=0.5m
tran 2p $&tstop 0 5p
meas tran idd avg i(Vdd) from=$&tfrom to=$&tstop
let supply_nw = -idd*vsup*1e9

* clock load from the charge of one rising edge, and the power its driver spends on it
meas tran qclk integ i(Vclk) from=$&tedge to=$&tplateau
let clock_ff = -qclk/vsup*1e15
let clock_nw = clock_ff*1e-15*vsup*vsup*fclk_hz*1e9
print supply_nw clock_ff clock_nw

* inputs back at the filter levels just before the last edge
let plus_lag = v(X1.PLUS) - v(X1.MP)
let minus_lag = v(X1.MINUS) - v(X1.MN)
meas tran plus_v find plus_lag at=$&tlast
meas tran minus_v find minus_lag at=$&tlast
let plus_uv = plus_v*1e6
let minus_uv = minus_v*1e6
print plus_uv minus_uv
echo VIOCLK_RUN_COMPLETE
quit
.endc
.end
