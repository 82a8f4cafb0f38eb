v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate buffers} -20 -600 0 0 0.3 0.3 {}
T {reset switch and dummies} -20 -200 0 0 0.3 0.3 {}
T {two stages square up the logic edge,} -20 -560 0 0 0.2 0.2 {}
T {so the injected charge does not depend on it} -20 -535 0 0 0.2 0.2 {}
T {pass gate matches one inverter delay,} 1180 -560 0 0 0.2 0.2 {}
T {so both main gates switch together} 1180 -535 0 0 0.2 0.2 {}
T {R_on 2.9k worst at ss_cold} -20 -150 0 0 0.2 0.2 {}
T {over vcm +- 0.35 V} -20 -125 0 0 0.2 0.2 {}
T {0.6 of MMN, trimmed with MDP on the drawn array:} 580 -150 0 0 0.2 0.2 {}
T {nominal 5-bit offset within 1.4 mV over corners} 580 -125 0 0 0.2 0.2 {}
T {as large as MMP: it also takes back the charge} 880 -150 0 0 0.2 0.2 {}
T {of the drawn gate wiring and the comparator} 880 -125 0 0 0.2 0.2 {}
T {kick, most at ff_hot} 880 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MB1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l1 lab=buf1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=MB1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l5 lab=buf1}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=rst}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MB2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l9 lab=buf2}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l10 lab=buf1}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -330 0 0 {name=MB2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l13 lab=buf2}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l14 lab=buf1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MB3P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l17 lab=buf3}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l18 lab=buf2}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 -330 0 0 {name=MB3N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l21 lab=buf3}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l22 lab=buf2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MGNP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l25 lab=gate_n}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l26 lab=buf3}
C {devices/lab_pin.sym} 920 -480 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l28 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -330 0 0 {name=MGNN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l29 lab=gate_n}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l30 lab=buf3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MGPP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l33 lab=gate_p}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l35 lab=buf3}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -330 0 0 {name=MGPN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l37 lab=gate_p}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l39 lab=buf3}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MMN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=gate_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MMP W=2.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l45 lab=top}
C {devices/lab_pin.sym} 280 0 0 0 {name=l46 lab=gate_p}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 320 0 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MDN W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l49 lab=top}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=gate_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l51 lab=top}
C {devices/lab_pin.sym} 620 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MDP W=2.6 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l53 lab=top}
C {devices/lab_pin.sym} 880 0 0 0 {name=l54 lab=gate_n}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l55 lab=top}
C {devices/lab_pin.sym} 920 0 0 1 {name=l56 lab=vdda}
