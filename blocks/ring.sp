* Three-stage pseudo-differential ring DCO core
.subckt ring VDD VSS VRING P0 N0 P1 N1 P2 N2

* Each stage is two inverters joined by a cross-coupled latch, as in "A Low-Area,
* Low-Power, Wide Tuning Range Digitally Controlled Oscillator for Power Management
* Systems in 28 nm CMOS Technology", Section 2.1.

* sizes
* The widths are set by the phase-noise power, about 4.5 mA at 6.25 GHz, and not by
* the small output loads. Every device is l=40n against flicker noise. Inverters are
* 768/960 fins for equal edges, and latches half of that, which still tunes 2 to 9 GHz.

* stage 0, fed back crossed
Nna0p P0 P2 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa0p P0 P2 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nna0n N0 N2 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa0n N0 N2 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nnl0p P0 N0 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl0p P0 N0 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05
Nnl0n N0 P0 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl0n N0 P0 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05

* stage 1
Nna1p P1 N0 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa1p P1 N0 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nna1n N1 P0 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa1n N1 P0 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nnl1p P1 N1 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl1p P1 N1 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05
Nnl1n N1 P1 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl1n N1 P1 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05

* stage 2
Nna2p P2 N1 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa2p P2 N1 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nna2n N2 P1 VSS VSS nmos_lvt l=40n nfin=768 asej=7.05e-13 adej=7.05e-13 psej=4.154e-05 pdej=4.154e-05
Npa2n N2 P1 VRING VRING pmos_lvt l=40n nfin=960 asej=8.813e-13 adej=8.813e-13 psej=5.191e-05 pdej=5.191e-05
Nnl2p P2 N2 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl2p P2 N2 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05
Nnl2n N2 P2 VSS VSS nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.08e-05 pdej=2.08e-05
Npl2n N2 P2 VRING VRING pmos_lvt l=40n nfin=480 asej=4.406e-13 adej=4.406e-13 psej=2.599e-05 pdej=2.599e-05

.ends
