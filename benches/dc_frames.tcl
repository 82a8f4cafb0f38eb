# dc bench input sequence
#
# One frame a line: resolution in bits, input, kind, then events.
# Input: {code C} is the centre of code C in that mode, {volts V} a level in volts.
# Kind: centre frames make max_err_lsb, drop frames (after a fall in resolution) make
# drop_err_lsb, other frames only exercise the rails.
# Events: {step T V} moves vin to V volts at k0 + T us; {en_low T} drops en at k0 + T us for good.
# k0 is the frame's clk_bit rise while clk_samp is high, 0.5 us before the sampling instant.

set frames {
    {3 {code 1}     centre}
    {3 {code 6}     centre}
    {3 {code 3}     centre}
    {3 {code 4}     centre}
    {5 {code 2}     centre}
    {5 {code 29}    centre}
    {5 {code 11}    centre}
    {5 {code 20}    centre}
    {8 {code 8}     centre}
    {8 {code 247}   centre}
    {8 {code 40}    centre}
    {8 {code 215}   centre}
    {8 {code 72}    centre}
    {8 {code 183}   centre}
    {8 {code 104}   centre}
    {8 {code 151}   centre}
    {7 {code 4}     drop}
    {7 {code 123}   drop}
    {7 {code 60}    drop}
    {8 {volts 0}    other}
    {8 {volts 0.9}  other}
    {8 {volts 0}    other {step 0.75 0.9}}
    {8 {volts 0.9}  other {step 0.75 0}}
    {8 {volts 0.9}  other {en_low 4.25}}
}
