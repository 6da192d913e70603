# Randomizer: decoder and select timing at tap 0 and tap 7

The decoder is cleared a little after every reference edge, and the select moves the mux when the decoder's first pulse, delayed by Ts', comes out (`switch_ck`). Both events sit too close to the pulses they must stay clear of, at the two ends of the line.

At tap 0 the reference pulse reaches the decoder about 0.67 ns after the reference edge, and the clear (`dec_rst`) falls through half supply at about 0.62 ns. The first flip-flop sometimes misses the reference pulse and takes the divider pulse as its first edge. refr then comes from the divider pulse, about 1.1 ns late, and divr is missing for that cycle.

Before a tap-0 edge refr is low for only about 0.2 ns. `first` stays high until the clear of the next cycle, and refr is `first` delayed by Ts', so the low time of refr is the time from the clear to the next tap-0 pulse. With 0.17 ns of low time at `refr_dec` the refr output never falls below half supply and the tap-0 edge is lost. With 0.21 ns it is there but late, which is why tap 0 reads about 36 ps of skew where taps 1 to 6 read about 19 ps.

At tap 7 the pair reaches the decoder only after the next reference edge, so `switch_ck` comes about 0.4 ns after that edge. By then the next cycle's reference pulse has already left tap 0 (0.34 to 0.68 ns after the edge), so a change from 7 to 0 lets only the divider pulse through. The select flip-flops have also taken the next select value by then, so the value meant for the cycle after a tap-7 cycle is skipped and the one after it is used.

`benches/blocks/randomizer_select.sp` at tt (trim code 46) shows the effect on the outputs. At 100 MHz, in bypass and after turn-off every cycle gives one refr and one divr edge with a skew of -26.2 to -27.6 ps. The first randomized cycle (tap 0) gives -13.5 ps. Of the seven randomized cycles that follow, only one (tap 7 after tap 0, 17.5 ps) gives its edges in place. The others lose an edge, gain one, or take refr from the divider pulse. At 102.5 MHz, with the same code and so a span 2.5% long, none of the seven does. With the tap held at 0 in `randomizer_order.sp`, refr gives no edge in cycles 1 to 3, and in `randomizer_pairs.sp` the second of two tap-0 cycles loses its refr edge at every divider lead. With the tap held at 7 the order bench gives one refr and one divr edge a cycle at 17.0 to 17.8 ps.

The node times above come from a development run of the select deck with waveforms written, which is not kept.

## Fix

Three changes went in together. The clear is now a NAND of the reference clock and five inverters, which puts it at about 0.35 to 0.6 ns after the reference edge: after the tap-7 pair of the previous cycle has been taken (its second pulse reaches the decoder about 0.1 ns after the edge) and before the tap-0 reference pulse (about 0.7 ns). Ts' is driven by a W-wide pulse made from the first flip-flop's rising edge instead of by its level, so refr no longer depends on how long ago the clear came. The select is decoded to one-hot and registered on a reference clock of its own, so the tap gates change about 0.25 ns after the reference edge, in the short time when neither the tap-7 pair of the previous cycle nor the tap-0 pair of this one is on a tap; the logic's select and enable are taken on the falling reference edge, away from the logic's own update.

A development run of the randomizer alone at tt with a select sequence that repeats 7 to 0, 0 to 7 and 7 to 7 (24 cycles, trim code 48, divider 30 ps late at the pins, not kept) then gave one refr and one divr edge in every randomized cycle, with skews of -20 to -39 ps (mean -27.6 ps, 5.8 ps rms). The worst is tap 0 after tap 7, where the tap-0 pulse still starts 20 ps late at the decoder. The window for the select at the taps is about 0.23 ns wide, which leaves little for the slow corner; the select cases of the line benches must be rerun there.
