First drawn array failed DRC around the MIM units
=================================================

The first run of the array's layout script gave 1,088 capm.11 errors, met3.3d errors beside every
unit, via3 enclosure errors and metal3 notches at the pin pads.

Cause: at the first pitch of 11.2 x 4.4 um the top tracks sat 0.54 um from the capm and the plates
1.2 um apart, against the 1.34 um MIM spacing rule, and a plate wider than 3 um needs 0.4 um to
other metal3, where the nearest top track was 0.34 um away. Magic's via3 box leaves metal3 0.03 um
short of the enclosure in one direction, and wires narrower than their pads left notches.

Fix: the unit pitch is 12.7 x 4.6 um with the top tracks moved away from the plate, via3 pads on
metal3 are 0.34 x 0.40 um, and connecting wires are as wide as their pads. KLayout and Magic then
report zero errors (signoff run signoff/cdac.toml).
