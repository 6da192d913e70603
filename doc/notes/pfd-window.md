# PFD lock window

The first window flip-flop gave a window that depended on which edge came first: about 90 ps with refr leading and 65 ps with divr leading (scratch sweep in 10 ps steps, not kept). The cause was the series stacks of the reset NAND and of the first-edge NAND. The input that switches the bottom device last has to discharge the middle node as well, so one order is slower than the other. Both gates now use two mirrored half-width stacks in parallel, and `benches/blocks/pfd_window.sp` finds the edges at +120.7 and -120.7 ps at tt, equal within the 2.3 ps resolution of the bisection.

The window moves steeply with the length of the four delay inverters: 85.5, 120.7 and 155.9 ps at l = 0.18, 0.20 and 0.21 um (same bisection, refr leading). That is more than the chain delay alone explains, because the slow `late` edge and the short reset pulse leave the true single-phase flip-flop partly evaluated near the edge. The window at the slow and fast corners and under mismatch has not been run yet and must be checked against the 70 to 180 ps range before this block is relied on.
