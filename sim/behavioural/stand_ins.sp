* Behavioural stand-ins for every vioclk block (design aid, never part of the IP)
* Same names and ports as blocks/; used to close the loop before the transistor blocks existed.

.func sw(x) {0.5 * (1 + tanh(40 * (x - vdd / 2)))}
.param bh_ilsb=2u bh_imin=300u bh_gm=250u bh_igm0=50u bh_kf=1e12 bh_fnom=6.25e9 bh_gcp=0.33u

.subckt bias VDD VSS EN IB_DAC IB_GM IB_CP VMID VCAL
Vmid VMID VSS 0.325
Vcal VCAL VSS 0.425
Idac VDD IB_DAC 50u
Igm VDD IB_GM 10u
Icp VDD IB_CP 5u
.ends bias

.subckt dac VDD VSS EN FAST T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20
+ T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 B0 B1 B2 B3 B4 IB_DAC IDAC
Rref IB_DAC VSS 5k
Bsink IDAC VSS I = sw(v(EN)) * (bh_imin + bh_ilsb * (32 * (sw(v(T0)) + sw(v(T1))
+ + sw(v(T2)) + sw(v(T3)) + sw(v(T4)) + sw(v(T5)) + sw(v(T6))
+ + sw(v(T7)) + sw(v(T8)) + sw(v(T9)) + sw(v(T10)) + sw(v(T11))
+ + sw(v(T12)) + sw(v(T13)) + sw(v(T14)) + sw(v(T15)) + sw(v(T16))
+ + sw(v(T17)) + sw(v(T18)) + sw(v(T19)) + sw(v(T20)) + sw(v(T21))
+ + sw(v(T22)) + sw(v(T23)) + sw(v(T24)) + sw(v(T25)) + sw(v(T26))
+ + sw(v(T27)) + sw(v(T28)) + sw(v(T29)) + sw(v(T30)))
+ + 16*sw(v(B4)) + 8*sw(v(B3)) + 4*sw(v(B2)) + 2*sw(v(B1)) + sw(v(B0))))
.ends dac

.subckt gm VDD VSS EN VCTRL VMID IB_GM IFINE
Rref IB_GM VSS 20k
Bfine IFINE VSS I = sw(v(EN)) * max(0, bh_igm0 + bh_gm * (v(VCTRL) - v(VMID)))
.ends gm

.subckt mirror VDD VSS STBY IIN VRING
Vdiode VDD IIN 0.3
Fout VDD VRING Vdiode 4
.ends mirror

.subckt ring VDD VSS VRING P0 N0 P1 N1 P2 N2
Rload VRING VSS 80
Cph PH VSS 1
Rph PH VSS 1e15
Bph VSS PH I = u(time) * (bh_kf * v(VRING) / 80 - bh_fnom)
Rp0 P0I P0 1k
Bp0 P0I VSS V = v(VRING) * 0.5 * (1 + tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH)))))
Rn0 N0I N0 1k
Bn0 N0I VSS V = v(VRING) * 0.5 * (1 - tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH)))))
Rp1 P1I P1 1k
Bp1 P1I VSS V = v(VRING) * 0.5 * (1 + tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH) - 0.1667))))
Rn1 N1I N1 1k
Bn1 N1I VSS V = v(VRING) * 0.5 * (1 - tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH) - 0.1667))))
Rp2 P2I P2 1k
Bp2 P2I VSS V = v(VRING) * 0.5 * (1 + tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH) - 0.3333))))
Rn2 N2I N2 1k
Bn2 N2I VSS V = v(VRING) * 0.5 * (1 - tanh(2 * sin(6.283185307 * (bh_fnom * time + v(PH) - 0.3333))))
.ends ring

.subckt pulser VDD VSS EN STBY REF SMP CPEN
Rd1 REF D1 1k
Cd1 D1 VSS 57.7f
Rd2 REF D2 1k
Cd2 D2 VSS 144f
Bsmp SMP VSS V = vdd * sw(v(EN)) * (1-sw(v(STBY))) * sw(v(REF)) * (1-sw(v(D1)))
Bcpen CPEN VSS V = vdd * sw(v(EN)) * (1-sw(v(STBY))) * (1 - (1-sw(v(D2))) * sw(v(REF)))
.ends pulser

.subckt sspd VDD VSS INP INN SMP VSP VSN
.model bhsw sw vt=0.35 vh=0 ron=1k roff=1e12
Sp INP VSP SMP VSS bhsw
Sn INN VSN SMP VSS bhsw
Chp VSP VSS 20f
Chn VSN VSS 20f
.ends sspd

.subckt sscp VDD VSS EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT
Rref IB_CP VSS 40k
Bpump VSS OUT I = bh_gcp * (v(VSP) - v(VSN)) * sw(v(CPEN)) * sw(v(EN))
.ends sscp

.subckt lpf VDD VSS IN HOLD PRESET CAL VMID VCAL VCTRL
.model bhsw sw vt=0.35 vh=0 ron=1k roff=1e12
Rin IN VCTRL 100
R1 VCTRL X {5k*rscale}
C1 X VSS {80p*cscale}
C2 VCTRL VSS {1.5p*cscale}
Spre VCTRL VMID PRESET VSS bhsw
Scal VCTRL VCAL CAL VSS bhsw
.ends lpf

.subckt div16 VDD VSS EN CK DIV16
Cin CK VSS 0.5f
Rout DIV16 VSS 10k
.ends div16

.subckt outbuf VDD VSS EN INP INN OUTP OUTN
+ DTP0 DTP1 DTP2 DTP3 DTP4 DTPB0 DTPB1 DTPB2 DTPB3 DTPB4
+ DTN0 DTN1 DTN2 DTN3 DTN4 DTNB0 DTNB1 DTNB2 DTNB3 DTNB4
Cinp INP VSS 0.5f
Cinn INN VSS 0.5f
Rp OUTP VSS 10k
Rn OUTN VSS 10k
.ends outbuf

.subckt dutydet VDD VSS CLK SWAP SWAPB OUTP OUTN DEC
Rfp OUTP MP {200k*rscale}
Cfp MP VSS {1p*cscale}
Rfn OUTN MN {200k*rscale}
Cfn MN VSS {1p*cscale}
Vdec DEC VSS 0
.ends dutydet
