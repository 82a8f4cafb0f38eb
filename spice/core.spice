* Torbit analog core: switched capacitor array, its nine slice drivers and the comparator

.subckt core vin vref vcm vdda vss rst cmp_clk
+ top7 top6 top5 top4 top3 top2 top1 top0
+ up7 up6 up5 up4 up3 up2 up1 up0
+ smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 smp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ q

* array
xcdac top vin vref vcm vdda vss rst
+ tg_n0 tg_n1 tg_n2 tg_n3 tg_n4 tg_n5 tg_n6 tg_n7 tg_n8
+ tg_p0 tg_p1 tg_p2 tg_p3 tg_p4 tg_p5 tg_p6 tg_p7 tg_p8
+ smp_n0 smp_n1 smp_n2 smp_n3 smp_n4 smp_n5 smp_n6 smp_n7 smp_n8
+ smp_p0 smp_p1 smp_p2 smp_p3 smp_p4 smp_p5 smp_p6 smp_p7 smp_p8
+ up_p0 up_p1 up_p2 up_p3 up_p4 up_p5 up_p6 up_p7 up_p8
+ dn_n0 dn_n1 dn_n2 dn_n3 dn_n4 dn_n5 dn_n6 dn_n7 dn_n8
+ cdac

* slice drivers
xdrv0 top0 smp0 up0 dn0 vdda vss tg_n0 tg_p0 smp_n0 smp_p0 up_p0 dn_n0 drv
xdrv1 top1 smp1 up1 dn1 vdda vss tg_n1 tg_p1 smp_n1 smp_p1 up_p1 dn_n1 drv
xdrv2 top2 smp2 up2 dn2 vdda vss tg_n2 tg_p2 smp_n2 smp_p2 up_p2 dn_n2 drv
xdrv3 top3 smp3 up3 dn3 vdda vss tg_n3 tg_p3 smp_n3 smp_p3 up_p3 dn_n3 drv
xdrv4 top4 smp4 up4 dn4 vdda vss tg_n4 tg_p4 smp_n4 smp_p4 up_p4 dn_n4 drv
xdrv5 top5 smp5 up5 dn5 vdda vss tg_n5 tg_p5 smp_n5 smp_p5 up_p5 dn_n5 drv
xdrv6 top6 smp6 up6 dn6 vdda vss tg_n6 tg_p6 smp_n6 smp_p6 up_p6 dn_n6 drv
xdrv7 top7 smp7 up7 dn7 vdda vss tg_n7 tg_p7 smp_n7 smp_p7 up_p7 dn_n7 drv

* The termination never leaves the array and never goes to vref.
xdrv8 vdda smp8 vss dn8 vdda vss tg_n8 tg_p8 smp_n8 smp_p8 up_p8 dn_n8 drv

* comparator, referred to vcm
xcmp top vcm cmp_clk q vdda vss cmp

.ends core
