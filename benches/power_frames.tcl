# power bench input sequence
#
# The same cyclic list of four inputs in 8-bit and then 3-bit mode. The first two frames of
# each mode settle; the next four, one whole cycle of the list, are measured.

set frames {
    {8 {volts 0.1} settle}
    {8 {volts 0.7} settle}
    {8 {volts 0.1} measure}
    {8 {volts 0.7} measure}
    {8 {volts 0.3} measure}
    {8 {volts 0.5} measure}
    {3 {volts 0.1} settle}
    {3 {volts 0.7} settle}
    {3 {volts 0.1} measure}
    {3 {volts 0.7} measure}
    {3 {volts 0.3} measure}
    {3 {volts 0.5} measure}
}
