v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top gate pair} -20 -520 0 0 0.3 0.3 {}
T {sampling gates, delayed about 5 ns} 680 -520 0 0 0.3 0.3 {}
T {vref switch gate} 2280 -520 0 0 0.3 0.3 {}
T {gnd switch gate} 3280 -520 0 0 0.3 0.3 {}
T {break-before-make delays} 4580 -520 0 0 0.3 0.3 {}
T {Thick-oxide starving devices: for the same current} 680 -470 0 0 0.2 0.2 {}
T {they store far less channel charge than thin-oxide ones.} 680 -445 0 0 0.2 0.2 {}
T {smp_n switches last, so smp_off} 1280 -470 0 0 0.2 0.2 {}
T {proves both sampling devices open} 1280 -445 0 0 0.2 0.2 {}
T {up_p low only with dn off for a while} 2280 -470 0 0 0.2 0.2 {}
T {and both sampling devices open} 2280 -445 0 0 0.2 0.2 {}
T {dn_n high only with up off for a while} 3280 -470 0 0 0.2 0.2 {}
T {and both sampling devices open} 3280 -445 0 0 0.2 0.2 {}
T {Slow rises from the actual gate nodes:} 4580 -470 0 0 0.2 0.2 {}
T {dead time 1.3 ns at ff_hot, 2 ns at tt} 4580 -445 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MT1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 lab=tg_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=top}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=tg_p}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MT2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l9 lab=tg_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 lab=tg_p}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=tg_n}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=tg_p}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MS1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l17 lab=s1_pu}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l18 lab=smp}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -150 0 0 {name=MS1L W=0.42 L=2.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l21 lab=s1}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l23 lab=s1_pu}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=MS1M W=0.42 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 120 0 1 {name=l25 lab=s1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} 720 180 0 1 {name=l27 lab=s1_pd}
C {devices/lab_pin.sym} 720 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MS1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 270 0 1 {name=l29 lab=s1_pd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l30 lab=smp}
C {devices/lab_pin.sym} 720 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MS2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l33 lab=s2_pu}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -150 0 0 {name=MS2L W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l37 lab=s2}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l39 lab=s2_pu}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=MS2M W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l41 lab=s2}
C {devices/lab_pin.sym} 980 150 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l43 lab=s2_pd}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MS2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l45 lab=s2_pd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 lab=s1}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=MS3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l49 lab=smp_p}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l50 lab=s2}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=MS3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l53 lab=smp_p}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l54 lab=s2}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MS4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l57 lab=smp_n}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l58 lab=smp_p}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MS4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l61 lab=smp_n}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l62 lab=smp_p}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MS5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l65 lab=smp_off}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l66 lab=smp_n}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MS5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l69 lab=smp_off}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l70 lab=smp_n}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=MU1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l73 lab=up_p}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l74 lab=up}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MU2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l77 lab=up_p}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l78 lab=dn_off}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l79 lab=vdda}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -150 0 0 {name=MU3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l81 lab=up_p}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=l82 lab=smp_off}
C {devices/lab_pin.sym} 2920 -180 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} 2920 -150 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=MU1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l85 lab=up_p}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l86 lab=up}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l87 lab=up_s1}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MU2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l89 lab=up_s1}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l90 lab=dn_off}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l91 lab=up_s2}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 450 0 0 {name=MU3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l93 lab=up_s2}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l94 lab=smp_off}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -150 0 0 {name=MD1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 -120 0 1 {name=l97 lab=dn_x}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} 3320 -180 0 1 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 3320 -150 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -150 0 0 {name=MD2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l101 lab=dn_x}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l102 lab=up_off}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l103 lab=vdda}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -150 0 0 {name=MD3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 -120 0 1 {name=l105 lab=dn_x}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=l106 lab=smp_off}
C {devices/lab_pin.sym} 3920 -180 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 3920 -150 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l109 lab=dn_x}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l110 lab=dn}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l111 lab=dn_s1}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=MD2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l113 lab=dn_s1}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l114 lab=up_off}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l115 lab=dn_s2}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 450 0 0 {name=MD3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 420 0 1 {name=l117 lab=dn_s2}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l118 lab=smp_off}
C {devices/lab_pin.sym} 3320 480 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3320 450 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -150 0 0 {name=MD4P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 -120 0 1 {name=l121 lab=dn_n}
C {devices/lab_pin.sym} 4180 -150 0 0 {name=l122 lab=dn_x}
C {devices/lab_pin.sym} 4220 -180 0 1 {name=l123 lab=vdda}
C {devices/lab_pin.sym} 4220 -150 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4200 150 0 0 {name=MD4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l125 lab=dn_n}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l126 lab=dn_x}
C {devices/lab_pin.sym} 4220 180 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -300 0 0 {name=MF1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -270 0 1 {name=l129 lab=f1_pu}
C {devices/lab_pin.sym} 4580 -300 0 0 {name=l130 lab=dn_n}
C {devices/lab_pin.sym} 4620 -330 0 1 {name=l131 lab=vdda}
C {devices/lab_pin.sym} 4620 -300 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 -150 0 0 {name=MF1L W=0.42 L=3.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 -120 0 1 {name=l133 lab=dn_off}
C {devices/lab_pin.sym} 4580 -150 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 4620 -180 0 1 {name=l135 lab=f1_pu}
C {devices/lab_pin.sym} 4620 -150 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 4600 150 0 0 {name=MF1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4620 120 0 1 {name=l137 lab=dn_off}
C {devices/lab_pin.sym} 4580 150 0 0 {name=l138 lab=dn_n}
C {devices/lab_pin.sym} 4620 180 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 4620 150 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -150 0 0 {name=MF2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4920 -120 0 1 {name=l141 lab=up_on}
C {devices/lab_pin.sym} 4880 -150 0 0 {name=l142 lab=up_p}
C {devices/lab_pin.sym} 4920 -180 0 1 {name=l143 lab=vdda}
C {devices/lab_pin.sym} 4920 -150 0 1 {name=l144 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 150 0 0 {name=MF2M W=0.42 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4920 120 0 1 {name=l145 lab=f2_pd}
C {devices/lab_pin.sym} 4880 150 0 0 {name=l146 lab=vdda}
C {devices/lab_pin.sym} 4920 180 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 4920 150 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=MF2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l149 lab=up_on}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l150 lab=up_p}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l151 lab=f2_pd}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -300 0 0 {name=MF3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -270 0 1 {name=l153 lab=f3_pu}
C {devices/lab_pin.sym} 5180 -300 0 0 {name=l154 lab=up_on}
C {devices/lab_pin.sym} 5220 -330 0 1 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 5220 -300 0 1 {name=l156 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5200 -150 0 0 {name=MF3L W=0.42 L=3.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l157 lab=up_off}
C {devices/lab_pin.sym} 5180 -150 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 5220 -180 0 1 {name=l159 lab=f3_pu}
C {devices/lab_pin.sym} 5220 -150 0 1 {name=l160 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 5200 150 0 0 {name=MF3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5220 120 0 1 {name=l161 lab=up_off}
C {devices/lab_pin.sym} 5180 150 0 0 {name=l162 lab=up_on}
C {devices/lab_pin.sym} 5220 180 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 5220 150 0 1 {name=l164 lab=vss}
