First frame after a late enable converted at 8 bits
===================================================

When en rose just two clk_bit rises before clk_samp, sar_ctrl converted the first frame at 8 bits
whatever sel said. All eight branches and the termination tracked vin, eight trials were made,
done came 8.5 us after the sampling instant and dout carried the 8-bit code, so a 5-bit input at
code 0 read 00000011 on the ideal model. Branches 5 to 7, which the modes below 6 bits cut off,
were sampled and switched. The frame after it was right, and so was every first frame with three
or more rises between en and clk_samp. With en raised at a random phase about one enable in ten
falls in this window, at power-up and after every standby. The fault was reported from a run of
the whole converter on transistors, which is not one of the project's benches and was not rerun
here.

Cause: the mode masks ``used`` and ``tried`` sat in the sequencer, which is held in reset while run
is low. They were reset to 8'hff and loaded from sel only at ``mode_open``, which needs clk_samp
low. The sequencer still sees run low on the edge where run rises, and with a two-rise lead the
next edge already has clk_samp high, so the frame was armed with the reset masks. The logic bench
missed it because it raised en 0.1 us after a sampling instant, nine rises ahead of clk_samp,
although its own reference expects a right frame in the two-rise case.

Fix: the masks have a register of their own, with no reset, that loads sel on every clk_bit edge
while run is low as well as at ``mode_open``. The edge on which run rises is then the latch edge
of the first frame. With en low every bottom is grounded once the idle count has run, which the
old ``used & conn`` term gave only because both masks sat at 8'hff in reset.

The logic bench now raises en on the clk_bit fall 2 us before clk_samp in every mode, and 0.1 us
after and before a clk_bit rise in 5-bit mode, and checks the first two frames against its
reference (row logic_first_frame). On the old sar_ctrl it reported 42 failures of 597 checks, all
in those frames, and none with the fix. A random run of both versions side by side in Icarus
(3000 steps at random times, each moving sel and one in three also en, outputs compared every
50 ns) gave equal outputs everywhere outside the first two frames after an enable with two or
fewer rises of lead, so the transistor benches, which enable six or more rises ahead, see the same
switch controls as before.
With a lead of one rise, where no frame is converted, the unused branches are now parked in that
first clk_samp pulse instead of tracking vin.
