slice_power, first attempt
==========================

Built: the second slice driver, 23 devices against the first cut's 41, with a 0.42/2.5 gnd switch
in every switch slice (xschem/drv.sch and xschem/sw_slice.sch at f04894a).

Figure: 0.0134 to 0.0663 uW a slice driver at 8 bits, 100 kS/s, against 0.012 uW; branch 7, which
drives eight switch slices, the most (power bench, tt, extracted array, CI run of f04894a).

Why it missed: the drawn array puts about 4 fF of wiring on every switch-gate net of a slice, and
the 0.42/2.5 gnd-switch gate was most of the schematic load (doc/failures/energy_over_budget.rst).
