v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top gate pair} -20 -600 0 0 0.3 0.3 {}
T {long L: static in use, and it cuts} -20 -470 0 0 0.2 0.2 {}
T {the leakage at ff_hot. MT1N and MT2P} -20 -445 0 0 0.2 0.2 {}
T {0.84: they hold tg_p and tg_n against} -20 -420 0 0 0.2 0.2 {}
T {smp_n and the top (8 fF each, branch 7)} -20 -395 0 0 0.2 0.2 {}
T {vref switch gate (NAND of up and dn_b)} 780 -600 0 0 0.3 0.3 {}
T {MUP pulls up_p past the make stack until up} 780 -470 0 0 0.2 0.2 {}
T {drops below the thick threshold. L 0.25 cuts} 780 -445 0 0 0.2 0.2 {}
T {the leakage at ff_hot; 1.5 wide, so its rise} 780 -420 0 0 0.2 0.2 {}
T {kicks smp_p and dn_n less} 780 -395 0 0 0.2 0.2 {}
T {MUD holds up_p high while dn is high,} 1080 -300 0 0 0.2 0.2 {}
T {so the vref switch stays open for up = dn = 1} 1080 -275 0 0 0.2 0.2 {}
T {thick pair: the vref make waits for dn_b, which} 780 400 0 0 0.2 0.2 {}
T {turns the gnd switch off, and for up to pass a} 780 425 0 0 0.2 0.2 {}
T {high threshold. MUS sits at up_p, so a fast up} 780 450 0 0 0.2 0.2 {}
T {edge couples into up_mid rather than up_p} 780 475 0 0 0.2 0.2 {}
T {gnd switch gate (NOR of up and dn_b)} 1480 -600 0 0 0.3 0.3 {}
T {thick 0.42/0.5 pull-down: dn_b rises early} 1480 270 0 0 0.2 0.2 {}
T {and falls late, and stays inside the rails} 1480 295 0 0 0.2 0.2 {}
T {on 0.5 ns dn edges} 1480 320 0 0 0.2 0.2 {}
T {thick: the gnd make waits for up} 1780 -570 0 0 0.2 0.2 {}
T {to fall, as the vref switch opens. Wide,} 1780 -545 0 0 0.2 0.2 {}
T {so the gnd make of the MSB keeps pace} 1780 -520 0 0 0.2 0.2 {}
T {with the vref make of the branch below} 1780 -495 0 0 0.2 0.2 {}
T {thick MDP against a thin MDN: the} 1780 270 0 0 0.2 0.2 {}
T {slow dn_b fall draws little crowbar} 1780 295 0 0 0.2 0.2 {}
T {MDU holds dn_n low while up is high, so the} 2080 350 0 0 0.2 0.2 {}
T {gnd switch stays open for up = dn = 1} 2080 375 0 0 0.2 0.2 {}
T {sampling gates} 2380 -600 0 0 0.3 0.3 {}
T {long thick input stage: smp_delay reaches the} 2380 -470 0 0 0.2 0.2 {}
T {next threshold about 6 ns after smp at ff_hot,} 2380 -445 0 0 0.2 0.2 {}
T {so the sampling gates hold still until rst's} 2380 -420 0 0 0.2 0.2 {}
T {gates have crossed. A thin stage needs about} 2380 -395 0 0 0.2 0.2 {}
T {four times the gate area for the same delay} 2380 -370 0 0 0.2 0.2 {}
T {short NMOS L 3: the TGs still close after} 2380 270 0 0 0.2 0.2 {}
T {vref and gnd have let go at the start of tracking} 2380 295 0 0 0.2 0.2 {}
T {thick: Vtn + |Vtp| is close to the supply,} 2680 350 0 0 0.2 0.2 {}
T {so the slow smp_delay draws little crowbar} 2680 375 0 0 0.2 0.2 {}
T {MSPP 1 um: holds smp_p against up_p's} 2980 -300 0 0 0.2 0.2 {}
T {rise, which couples 8 fF on branch 7} 2980 -275 0 0 0.2 0.2 {}
T {up_p is low only for up = 1 and dn = 0, and dn_n is high only for dn = 1 and up = 0: for up = dn = 1 both switches are open.} 780 650 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MT1N W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=tg_p}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=top}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MT2P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MUP W=1.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l17 lab=up_p}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -150 0 0 {name=MUD W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l21 lab=up_p}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l22 lab=dn_b}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 150 0 0 {name=MUS W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 120 0 1 {name=l25 lab=up_p}
C {devices/lab_pin.sym} 780 150 0 0 {name=l26 lab=dn_b}
C {devices/lab_pin.sym} 820 180 0 1 {name=l27 lab=up_mid}
C {devices/lab_pin.sym} 820 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MUN W=0.84 L=0.7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l29 lab=up_mid}
C {devices/lab_pin.sym} 780 300 0 0 {name=l30 lab=up}
C {devices/lab_pin.sym} 820 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MDBP W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l33 lab=dn_b}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l34 lab=dn}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=MDBN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l37 lab=dn_b}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MDS W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l41 lab=dn_mid}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -150 0 0 {name=MDP W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l45 lab=dn_n}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l46 lab=dn_b}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l47 lab=dn_mid}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l49 lab=dn_n}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l50 lab=dn_b}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 150 0 0 {name=MDU W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l53 lab=dn_n}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l54 lab=up}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -150 0 0 {name=MSDP W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l57 lab=smp_delay}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l58 lab=smp}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 150 0 0 {name=MSDN W=0.42 L=3 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l61 lab=smp_delay}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l62 lab=smp}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -150 0 0 {name=MSNP W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l65 lab=smp_n}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l66 lab=smp_delay}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 150 0 0 {name=MSNN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l69 lab=smp_n}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l70 lab=smp_delay}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -150 0 0 {name=MSPP W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l73 lab=smp_p}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l74 lab=smp_n}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 150 0 0 {name=MSPN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l77 lab=smp_p}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l78 lab=smp_n}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l80 lab=vss}
