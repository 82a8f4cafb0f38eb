v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top TG} -20 -200 0 0 0.3 0.3 {}
T {sampling TG} 580 -200 0 0 0.3 0.3 {}
T {vref switch} 1180 -200 0 0 0.3 0.3 {}
T {gnd switch} 1480 -200 0 0 0.3 0.3 {}
T {20.6k at vcm, ss_cold; small for top Cp} -20 -150 0 0 0.2 0.2 {}
T {PMOS only above 1 V} 280 -150 0 0 0.2 0.2 {}
T {carries vin below 0.7 V} 580 -150 0 0 0.2 0.2 {}
T {n-well on vref; TG 9.9k worst at ss_cold} 880 -150 0 0 0.2 0.2 {}
T {n-well on vref, 17.4k at ss_cold} 1180 -150 0 0 0.2 0.2 {}
T {16.8k at ss_cold, near the vref PMOS:} 1480 -150 0 0 0.2 0.2 {}
T {shorter, the others reach gnd before} 1480 -125 0 0 0.2 0.2 {}
T {the MSB holds vref at the first trial} 1480 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=topk}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=bot}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=tg_n}
C {devices/ipin.sym} -400 -130 0 0 {name=p9 lab=tg_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p10 lab=smp_n}
C {devices/ipin.sym} -400 -70 0 0 {name=p11 lab=smp_p}
C {devices/ipin.sym} -400 -40 0 0 {name=p12 lab=up_p}
C {devices/ipin.sym} -400 -10 0 0 {name=p13 lab=dn_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTN W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=topk}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tg_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MTP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=topk}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tg_p}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 lab=top}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSN W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vin}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=smp_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=bot}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MSP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=vin}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=smp_p}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=bot}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MR W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=bot}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=up_p}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vref}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MG W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=bot}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=dn_n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
