v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -1360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -1280 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=vss}
T {M3 cuts the tail as soon as either flag rises, so the pair never reaches strong inversion.} -40 -1590 0 0 0.3 0.3 {}
T {The flags are never left floating. M40/M41 clear them in reset, M20/M22 hold them low through their limiters until one rises, and M42/M43 then hold the other one low.} -40 -1440 0 0 0.3 0.3 {}
T {In the SR latch the flag-gated PMOS sits next to the output, because a stack node left floating at vdda is kicked above the rail by the flag's edge.} -40 -1410 0 0 0.3 0.3 {}
T {The SR latch uses NOR gates because the flags are active high.} -40 -1560 0 0 0.3 0.3 {}
T {M13 puts back on the floating top the charge that its pair draws on the clock edge. inn needs none, because it is driven through 1 kohm.} -40 -1530 0 0 0.3 0.3 {}
T {M5 takes its gate from inn (vcm), so the tail current follows the corner without a bias circuit.} -40 -1500 0 0 0.3 0.3 {}
T {M37 holds the tail at vcm in reset, so every compare starts from the same tail voltage however long the comparator idled.} -40 -1470 0 0 0.3 0.3 {}
T {input pair} -40 -710 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M1 W=12 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=drain_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {WL 12 um2 for the offset sigma} -60 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -600 0 0 {name=M2 W=12 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -630 0 1 {name=l5 lab=drain_n}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 380 -570 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l8 lab=vss}
T {weak inversion at 0.4 uA} 300 -550 0 0 0.2 0.2 {}
T {tail} -40 -410 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=undecided}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=tail_mid}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=vss}
T {opens once decided} -60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l13 lab=tail_mid}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l14 lab=clk_buf}
C {devices/lab_pin.sym} 380 -270 0 1 {name=l15 lab=tail_limit}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l16 lab=vss}
T {clocked foot} 300 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M5 W=0.42 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l17 lab=tail_limit}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l20 lab=vss}
T {0.6 to 1.6 uA from vcm over corners} 660 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l145 lab=tail}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l146 lab=clk_b}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l147 lab=inn}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l148 lab=vss}
T {tail to vcm in reset} 1020 -250 0 0 0.2 0.2 {}
T {latch} -40 -1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1150 0 0 {name=M8 W=3 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=l22 lab=out_n}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=l23 lab=out_p}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l24 lab=vdda}
T {lvt, shallow dip; W 3 holds the winner in reset} -60 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -1150 0 0 {name=M9 W=3 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -1180 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 340 -1150 0 0 {name=l26 lab=out_p}
C {devices/lab_pin.sym} 380 -1120 0 1 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 380 -1150 0 1 {name=l28 lab=vdda}
T {matches M8} 300 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l29 lab=out_p}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l30 lab=out_n}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l31 lab=drain_p}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l32 lab=vss}
T {WL 1 um2 floor} -60 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -900 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -930 0 1 {name=l33 lab=out_n}
C {devices/lab_pin.sym} 340 -900 0 0 {name=l34 lab=out_p}
C {devices/lab_pin.sym} 380 -870 0 1 {name=l35 lab=drain_n}
C {devices/lab_pin.sym} 380 -900 0 1 {name=l36 lab=vss}
T {WL 1 um2 floor} 300 -850 0 0 0.2 0.2 {}
T {precharge} 860 -1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1150 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -1180 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 880 -1150 0 0 {name=l38 lab=clk_buf}
C {devices/lab_pin.sym} 920 -1120 0 1 {name=l39 lab=out_p}
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l40 lab=vdda}
T {minimum, 1 MHz} 840 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1150 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -1180 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1240 -1150 0 0 {name=l42 lab=clk_buf}
C {devices/lab_pin.sym} 1280 -1120 0 1 {name=l43 lab=out_n}
C {devices/lab_pin.sym} 1280 -1150 0 1 {name=l44 lab=vdda}
T {minimum, 1 MHz} 1200 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l45 lab=drain_n}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l46 lab=clk_buf}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l47 lab=drain_p}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l48 lab=vdda}
T {equalises pair drains} 840 -850 0 0 0.2 0.2 {}
T {neutralisation} 860 -710 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M13 W=6.4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l49 lab=inp}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l50 lab=clk_buf}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l51 lab=inp}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l52 lab=vss}
T {sized on the 5-bit trip in the core} 840 -550 0 0 0.2 0.2 {}
T {clock buffer} 1760 -1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1150 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -1180 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 1780 -1150 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1820 -1120 0 1 {name=l59 lab=clk_b}
C {devices/lab_pin.sym} 1820 -1150 0 1 {name=l60 lab=vdda}
T {long: slow input edges} 1740 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=l61 lab=clk_b}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l64 lab=vss}
T {long: slow input edges} 1740 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -1150 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -1180 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 2140 -1150 0 0 {name=l66 lab=clk_b}
C {devices/lab_pin.sym} 2180 -1120 0 1 {name=l67 lab=clk_buf}
C {devices/lab_pin.sym} 2180 -1150 0 1 {name=l68 lab=vdda}
T {minimum} 2100 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -900 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -930 0 1 {name=l69 lab=clk_buf}
C {devices/lab_pin.sym} 2140 -900 0 0 {name=l70 lab=clk_b}
C {devices/lab_pin.sym} 2180 -870 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2180 -900 0 1 {name=l72 lab=vss}
T {minimum} 2100 -850 0 0 0.2 0.2 {}
T {decision flags} 1760 -710 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l73 lab=out_n}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l74 lab=out_p}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l75 lab=decided_p}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l76 lab=vdda}
T {fires at 0.7 V split} 1740 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -600 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -630 0 1 {name=l77 lab=out_p}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l78 lab=out_n}
C {devices/lab_pin.sym} 2180 -570 0 1 {name=l79 lab=decided_n}
C {devices/lab_pin.sym} 2180 -600 0 1 {name=l80 lab=vdda}
T {off in common-mode dip} 2100 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -350 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l81 lab=decided_p}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l82 lab=undecided}
C {devices/lab_pin.sym} 1820 -320 0 1 {name=l83 lab=keep_p}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l84 lab=vss}
T {holds low until either flag rises} 1740 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -350 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -380 0 1 {name=l85 lab=decided_n}
C {devices/lab_pin.sym} 2140 -350 0 0 {name=l86 lab=undecided}
C {devices/lab_pin.sym} 2180 -320 0 1 {name=l87 lab=keep_n}
C {devices/lab_pin.sym} 2180 -350 0 1 {name=l88 lab=vss}
T {holds low until either flag rises} 2100 -300 0 0 0.2 0.2 {}
T {tail cut} 1760 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 50 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l90 lab=decided_p}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l91 lab=nor_cut_mid}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l92 lab=vdda}
T {minimum} 1740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l93 lab=nor_cut_mid}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l94 lab=decided_n}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l95 lab=undecided}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l96 lab=vdda}
T {minimum} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 270 0 1 {name=l97 lab=undecided}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l98 lab=decided_p}
C {devices/lab_pin.sym} 2180 330 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l100 lab=vss}
T {minimum} 2100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 270 0 1 {name=l101 lab=undecided}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l102 lab=decided_n}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l104 lab=vss}
T {minimum} 2460 350 0 0 0.2 0.2 {}
T {SR latch} 2660 -1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1150 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -1180 0 1 {name=l105 lab=vdda}
C {devices/lab_pin.sym} 2680 -1150 0 0 {name=l106 lab=latch_qb}
C {devices/lab_pin.sym} 2720 -1120 0 1 {name=l107 lab=nor_q_mid}
C {devices/lab_pin.sym} 2720 -1150 0 1 {name=l108 lab=vdda}
T {minimum} 2640 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=l109 lab=nor_q_mid}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l110 lab=decided_n}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=l111 lab=latch_q}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=l112 lab=vdda}
T {minimum} 2640 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -650 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l113 lab=latch_q}
C {devices/lab_pin.sym} 2680 -650 0 0 {name=l114 lab=decided_n}
C {devices/lab_pin.sym} 2720 -620 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l116 lab=vss}
T {minimum} 2640 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l117 lab=latch_q}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l118 lab=latch_qb}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l120 lab=vss}
T {minimum} 2640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -1150 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -1180 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 3040 -1150 0 0 {name=l122 lab=latch_q}
C {devices/lab_pin.sym} 3080 -1120 0 1 {name=l123 lab=nor_qb_mid}
C {devices/lab_pin.sym} 3080 -1150 0 1 {name=l124 lab=vdda}
T {minimum} 3000 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -900 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -930 0 1 {name=l125 lab=nor_qb_mid}
C {devices/lab_pin.sym} 3040 -900 0 0 {name=l126 lab=decided_p}
C {devices/lab_pin.sym} 3080 -870 0 1 {name=l127 lab=latch_qb}
C {devices/lab_pin.sym} 3080 -900 0 1 {name=l128 lab=vdda}
T {minimum} 3000 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -650 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -680 0 1 {name=l129 lab=latch_qb}
C {devices/lab_pin.sym} 3040 -650 0 0 {name=l130 lab=decided_p}
C {devices/lab_pin.sym} 3080 -620 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3080 -650 0 1 {name=l132 lab=vss}
T {minimum} 3000 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -400 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -430 0 1 {name=l133 lab=latch_qb}
C {devices/lab_pin.sym} 3040 -400 0 0 {name=l134 lab=latch_q}
C {devices/lab_pin.sym} 3080 -370 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3080 -400 0 1 {name=l136 lab=vss}
T {minimum} 3000 -350 0 0 0.2 0.2 {}
T {output buffer} 3560 -1260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1150 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -1180 0 1 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 3580 -1150 0 0 {name=l138 lab=latch_qb}
C {devices/lab_pin.sym} 3620 -1120 0 1 {name=l139 lab=q}
C {devices/lab_pin.sym} 3620 -1150 0 1 {name=l140 lab=vdda}
T {few fF load} 3540 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -900 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l141 lab=q}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l142 lab=latch_qb}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l144 lab=vss}
T {few fF load} 3540 -850 0 0 0.2 0.2 {}
T {flag hold and clear} 1760 440 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=M38 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l149 lab=keep_p}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l150 lab=inn}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l152 lab=vss}
T {long, from vcm: weaker than M19 once it turns on} 1740 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 550 0 0 {name=M39 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 520 0 1 {name=l153 lab=keep_n}
C {devices/lab_pin.sym} 2140 550 0 0 {name=l154 lab=inn}
C {devices/lab_pin.sym} 2180 580 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2180 550 0 1 {name=l156 lab=vss}
T {long, from vcm: weaker than M21 once it turns on} 2100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 550 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 520 0 1 {name=l157 lab=decided_p}
C {devices/lab_pin.sym} 2500 550 0 0 {name=l158 lab=clk_buf}
C {devices/lab_pin.sym} 2540 580 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2540 550 0 1 {name=l160 lab=vdda}
T {minimum: fast clear, gate rises in eval} 2460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 550 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l161 lab=decided_n}
C {devices/lab_pin.sym} 2860 550 0 0 {name=l162 lab=clk_buf}
C {devices/lab_pin.sym} 2900 580 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2900 550 0 1 {name=l164 lab=vdda}
T {minimum: fast clear, gate rises in eval} 2820 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l165 lab=decided_p}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l166 lab=decided_n}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l168 lab=vss}
T {holds the loser at the decision kick} 1740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 770 0 1 {name=l169 lab=decided_n}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l170 lab=decided_p}
C {devices/lab_pin.sym} 2180 830 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2180 800 0 1 {name=l172 lab=vss}
T {holds the loser at the decision kick} 2100 850 0 0 0.2 0.2 {}
