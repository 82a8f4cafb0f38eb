* cdac estimated wire loads, hand-written; dropped once the array is drawn
*
* Assumed floorplan: 16 x 16 common-centroid grid at 5.5 um pitch inside the dummy ring (about
* 100 um square), slices and reset switch in one row along the edge next to the comparator.
* Routing is taken at 0.08 fF/um to substrate and neighbours (met4 0.3 um: 8.4 aF/um2 area,
* 2 x 37 aF/um fringe, plus sidewall). A bottom plate (met3, 3.6 um square) adds 0.7 fF a unit.

.subckt cdac_wires top topk0 topk1 topk2 topk3 topk4 topk5 topk6 topk7 topk8
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vin vref vss

* top: 90 um met4 spine along the slice row to the comparator, 21 via stacks
Ctop top vss 7f

* topk: unit stubs (6 um each) plus a trunk from the unit's place in the grid to its slices
* topk0: one unit at the grid centre, 50 um to the slice row
Ctopk0 topk0 vss 4f
* topk1: two units beside the centre, 60 um
Ctopk1 topk1 vss 4.8f
* topk2: four units around the centre, 80 um
Ctopk2 topk2 vss 6.4f
* topk3: 8 stubs and a 100 um trunk, 150 um
Ctopk3 topk3 vss 12f
* topk4: 16 stubs and a 120 um trunk, 220 um
Ctopk4 topk4 vss 17.6f
* topk5: 32 stubs and a 150 um trunk, 340 um
Ctopk5 topk5 vss 27f
* topk6: 64 stubs and a 200 um trunk, 580 um
Ctopk6 topk6 vss 46f
* topk7: 128 stubs and a 250 um trunk, 1020 um
Ctopk7 topk7 vss 82f
* topk8: termination unit at the grid centre, 50 um
Ctopk8 topk8 vss 4f

* bot: 0.7 fF a unit for the plate plus a met3 route as long as the branch's top route
Cbot0 bot0 vss 4.7f
Cbot1 bot1 vss 6.2f
Cbot2 bot2 vss 9.2f
Cbot3 bot3 vss 17.6f
Cbot4 bot4 vss 28.8f
Cbot5 bot5 vss 49.4f
Cbot6 bot6 vss 90.8f
Cbot7 bot7 vss 171.6f
Cbot8 bot8 vss 4.7f

* vin and vref: 100 um along the slice row plus 50 um feed each
Cvin vin vss 12f
Cvref vref vss 12f
.ends cdac_wires
