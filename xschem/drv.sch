v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top gate pair} -20 -520 0 0 0.3 0.3 {}
T {long L: static in use, and it cuts} -20 -470 0 0 0.2 0.2 {}
T {the leakage at ff_hot} -20 -445 0 0 0.2 0.2 {}
T {vref switch gate} 780 -520 0 0 0.3 0.3 {}
T {wide: it pulls up_p past the make stack} 780 -470 0 0 0.2 0.2 {}
T {until up drops below the thick threshold.} 780 -445 0 0 0.2 0.2 {}
T {L 0.25 cuts the leakage at ff_hot} 780 -420 0 0 0.2 0.2 {}
T {thick pair: the vref make waits for dn_b,} 780 400 0 0 0.2 0.2 {}
T {which turns the gnd switch off, and for up} 780 425 0 0 0.2 0.2 {}
T {to pass a high threshold} 780 450 0 0 0.2 0.2 {}
T {gnd switch gate} 1480 -520 0 0 0.3 0.3 {}
T {thick pull-down: dn_b rises early} 1480 270 0 0 0.2 0.2 {}
T {and falls late on a slow dn edge} 1480 295 0 0 0.2 0.2 {}
T {thick: the gnd make waits for up} 1780 -570 0 0 0.2 0.2 {}
T {to fall, as the vref switch opens.} 1780 -545 0 0 0.2 0.2 {}
T {No NMOS here: the logic never asks} 1780 -520 0 0 0.2 0.2 {}
T {for up and dn at once. Wide, so the} 1780 -495 0 0 0.2 0.2 {}
T {gnd make of the MSB keeps pace with} 1780 -470 0 0 0.2 0.2 {}
T {the vref make of the branch below} 1780 -445 0 0 0.2 0.2 {}
T {thick MDP against a thin MDN: the} 1780 270 0 0 0.2 0.2 {}
T {slow dn_b fall draws little crowbar} 1780 295 0 0 0.2 0.2 {}
T {sampling gates} 2380 -520 0 0 0.3 0.3 {}
T {thick, weak both ways: smp_p moves} 2380 -470 0 0 0.2 0.2 {}
T {over several ns, so the reset switch} 2380 -445 0 0 0.2 0.2 {}
T {opens first and vref and gnd have let} 2380 -420 0 0 0.2 0.2 {}
T {go before the TG closes} 2380 -395 0 0 0.2 0.2 {}
T {thick: Vtn + |Vtp| is close to the} 2680 270 0 0 0.2 0.2 {}
T {supply, so the slow smp_p draws} 2680 295 0 0 0.2 0.2 {}
T {little crowbar current} 2680 320 0 0 0.2 0.2 {}
T {up_p holds high on its own charge while up is high and dn_b is still low, and dn_n holds low while} 780 650 0 0 0.2 0.2 {}
T {dn is high and up is still high. Each lasts only until the other switch has opened.} 780 675 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -520 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -400 -490 0 0 {name=p2 lab=smp}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -430 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -370 0 0 {name=p6 lab=vss}
C {devices/opin.sym} -360 -340 0 0 {name=p7 lab=tg_n}
C {devices/opin.sym} -360 -310 0 0 {name=p8 lab=tg_p}
C {devices/opin.sym} -360 -280 0 0 {name=p9 lab=smp_n}
C {devices/opin.sym} -360 -250 0 0 {name=p10 lab=smp_p}
C {devices/opin.sym} -360 -220 0 0 {name=p11 lab=up_p}
C {devices/opin.sym} -360 -190 0 0 {name=p12 lab=dn_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MT1P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 lab=tg_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=top}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MT1N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=tg_p}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MT2P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l9 lab=tg_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 lab=tg_p}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MT2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=tg_n}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=tg_p}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MUP W=3 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l17 lab=up_p}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 150 0 0 {name=MUN W=0.84 L=0.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 1 {name=l21 lab=up_p}
C {devices/lab_pin.sym} 780 150 0 0 {name=l22 lab=up}
C {devices/lab_pin.sym} 820 180 0 1 {name=l23 lab=up_mid}
C {devices/lab_pin.sym} 820 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MUS W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l25 lab=up_mid}
C {devices/lab_pin.sym} 780 300 0 0 {name=l26 lab=dn_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MDBP W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l29 lab=dn_b}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=MDBN W=0.42 L=0.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l33 lab=dn_b}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MDS W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l37 lab=dn_mid}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l38 lab=up}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -150 0 0 {name=MDP W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l41 lab=dn_n}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l42 lab=dn_b}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l43 lab=dn_mid}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l45 lab=dn_n}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l46 lab=dn_b}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -150 0 0 {name=MSPP W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l49 lab=smp_p}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l50 lab=smp}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 150 0 0 {name=MSPN W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l53 lab=smp_p}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l54 lab=smp}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -150 0 0 {name=MSNP W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l57 lab=smp_n}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l58 lab=smp_p}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 150 0 0 {name=MSNN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l61 lab=smp_n}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l62 lab=smp_p}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l64 lab=vss}
