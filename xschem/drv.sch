v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top gate pair} -20 -520 0 0 0.3 0.3 {}
T {long L: static in use, and it cuts} -20 -470 0 0 0.2 0.2 {}
T {the leakage at ff_hot} -20 -445 0 0 0.2 0.2 {}
T {vref switch gate} 680 -520 0 0 0.3 0.3 {}
T {falls only once dn_off is high} 680 -470 0 0 0.2 0.2 {}
T {thick MU1N: the vref make is as slow} 680 400 0 0 0.2 0.2 {}
T {as the gnd make of the neighbouring} 680 425 0 0 0.2 0.2 {}
T {branch, so the top stays within} 680 450 0 0 0.2 0.2 {}
T {vcm +- 0.5 V while both move} 680 475 0 0 0.2 0.2 {}
T {gnd switch gate} 1180 -520 0 0 0.3 0.3 {}
T {rises only once up_on is low} 1480 -470 0 0 0.2 0.2 {}
T {wide: see MU1N} 1480 -420 0 0 0.2 0.2 {}
T {switch senses} 1980 -520 0 0 0.3 0.3 {}
T {thick, weak: dn_off rises about 1 ns} 1980 -470 0 0 0.2 0.2 {}
T {after dn_n is low} 1980 -445 0 0 0.2 0.2 {}
T {thick, weak: up_on falls about 1 ns} 2280 -420 0 0 0.2 0.2 {}
T {after up_p is high} 2280 -395 0 0 0.2 0.2 {}
T {sampling gates} 2780 -520 0 0 0.3 0.3 {}
T {thick, weak: smp_p takes 9 ns or more} 2780 -470 0 0 0.2 0.2 {}
T {to rise, so the reset switch opens first} 2780 -445 0 0 0.2 0.2 {}
T {slow make: smp_p falls after up_p} 2780 540 0 0 0.2 0.2 {}
T {has passed vref} 2780 565 0 0 0.2 0.2 {}
T {smp_n makes after smp_p and up_on,} 3080 250 0 0 0.2 0.2 {}
T {and breaks after smp_p: the thick} 3080 275 0 0 0.2 0.2 {}
T {pull-down limits the crowbar current} 3080 300 0 0 0.2 0.2 {}
T {while smp_p rises} 3080 325 0 0 0.2 0.2 {}
T {No device restores up_p, dn_n, smp_p or smp_n from a sense input: the logic never asks for two of} 680 650 0 0 0.2 0.2 {}
T {the switches at once, so each floats only for the few ns of a gap, and no gate ever reads a slow} 680 675 0 0 0.2 0.2 {}
T {edge. Devices driven by the logic sit at the rails, so a logic edge never shares charge onto an output.} 680 700 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MU1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l17 lab=up_p}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MU2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 120 0 1 {name=l21 lab=up_p}
C {devices/lab_pin.sym} 680 150 0 0 {name=l22 lab=dn_off}
C {devices/lab_pin.sym} 720 180 0 1 {name=l23 lab=up_mid}
C {devices/lab_pin.sym} 720 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MU1N W=0.42 L=0.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 lab=up_mid}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 720 330 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MD0P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l29 lab=dn_b}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MD0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l33 lab=dn_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MD1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l37 lab=dn_mid}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l38 lab=dn_b}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MD2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l41 lab=dn_n}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l42 lab=up_on}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l43 lab=dn_mid}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l45 lab=dn_n}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l46 lab=dn_b}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -150 0 0 {name=MG1P W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l49 lab=dn_off}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l50 lab=dn_n}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MG1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l53 lab=dn_off}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l54 lab=dn_n}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=MR1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l57 lab=up_on}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l58 lab=up_p}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 150 0 0 {name=MR1N W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l61 lab=up_on}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l62 lab=up_p}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -150 0 0 {name=MS1P W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l65 lab=smp_p}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l66 lab=smp}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MS3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l69 lab=smp_p}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l70 lab=dn_off}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l71 lab=smp_mid2}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l73 lab=smp_mid2}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l74 lab=up_p}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l75 lab=smp_mid1}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 450 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 420 0 1 {name=l77 lab=smp_mid1}
C {devices/lab_pin.sym} 2780 450 0 0 {name=l78 lab=smp}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MS4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l81 lab=smpn_mid}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l82 lab=up_on}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=MS5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l85 lab=smp_n}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l86 lab=smp_p}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l87 lab=smpn_mid}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 150 0 0 {name=MS4N W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 120 0 1 {name=l89 lab=smp_n}
C {devices/lab_pin.sym} 3080 150 0 0 {name=l90 lab=smp_p}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3120 150 0 1 {name=l92 lab=vss}
