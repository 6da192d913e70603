# Randomizer: pulse width drifts along the line

The first cut of the line does not carry the pulse pair to the far taps at tt. The stage is two inverters sharing one starved nmos foot, so each edge sees one starved fall and one fast rise. Any difference between the two falls adds to or takes from the pulse width at every stage, and nothing restores it over 160 stages.

`benches/blocks/randomizer_stage.sp` (20 stages, 35 uA into the line diode, 150 ps pulses 360 ps apart) gives a stage delay of 84.7 ps and, at stage 20, pulses of 217 ps and a gap of 141 ps with no divider lead. With a 50 ps lead or more the pair has already merged into one pulse. Widening the second nmos from 0.42 to 0.5 um turns the drift round: the pulses vanish before stage 20 and only the merged 150 ps lead case survives. In `benches/blocks/randomizer_line.sp` (mid code 32, whole block) the encoder makes a 216 ps pulse and a gap near 320 ps, but the pair leaves the line end as one pulse about 1.4 ns wide.

An earlier stage with both rails starved through kit devices sized for 60 ps lost a 125 ps pulse inside 20 stages, because its starved ramps are about twice its delay.

The fix is not in yet. A width that drifts by 1 ps a stage moves 160 ps over the line, so the width has to be restored rather than matched. We will try re-forming the pulses from their rising edges at every tap (a pulse generator of W stages per tap), which also bounds the gap, and rerun the stage bench at a 60 ps stage delay.
