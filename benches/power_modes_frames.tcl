# power-against-resolution input sequence
#
# The power bench's cyclic list of four inputs in every mode from 8 bits down to 3. The first
# two frames of each mode settle; the next four, one whole cycle of the list, are measured.

set frames {}
foreach bits {8 7 6 5 4 3} {
    lappend frames [list $bits {volts 0.1} settle] [list $bits {volts 0.7} settle]
    foreach volts {0.1 0.7 0.3 0.5} {
        lappend frames [list $bits [list volts $volts] measure]
    }
}
