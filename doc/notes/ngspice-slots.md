# ngspice slots and the loop bench

Every ngspice run that `pllchar` starts holds one of a machine-wide set of slots, an exclusive `flock` on `slot-K` in `/tmp/kosi-strobe-ngspice-slots` (or `$KOSI_STROBE_NGSPICE_SLOTS`). On this machine there are eight. The loop bench is the longest bench of sign-off, and its settling and ten-cycle runs set the wall time of the whole run, so its runs are served before any other bench's. No rule depends on time or on the order in which signoff starts the benches.

## Policy

There are two classes of run. A `pllchar loop` process puts all of its runs in the loop class, and every other bench's runs are in the other class.

| Rule | Loop run | Other run |
|---|---|---|
| Slots it may take | any free slot, kept ones first | a free slot that no loop bench keeps |
| While a loop run waits | takes the next slot to come free | takes none |
| Slots kept for it | 2 for each loop bench, for its whole run | none |

A loop bench keeps two slots (its settling chain and its ten-cycle chain) as soon as it starts, by holding an exclusive `flock` on `keep-K`. Other runs leave a kept slot alone even when it is free, so a loop bench that starts while every slot is busy gets the first kept slot to come free and then holds it. The last slot of the pool is never kept, so other runs always have at least one. With the three corners of the loop bench running, six of the eight slots are kept and the other benches share two, plus whatever the loop runs leave free once a loop bench has finished.

A loop run that finds no slot takes a shared `flock` on `loop-waiting` until it has one. An other run looks for a slot only while it holds an exclusive `flock` on that same file, taken without waiting, so it gives way to any loop run that is waiting and cannot pass one over that starts to wait meanwhile.

## Failure behaviour

Every lock is a `flock` on an open file, so the kernel releases it when the process ends, however it ends. A crashed loop bench leaves no kept slot behind and a crashed waiter leaves no block on the other runs. A slot folder that cannot be made, or a slot, keep or gate file that is not a plain file, throws, and the run fails instead of running without a slot.

Binaries built before this policy take any free slot and ignore `keep-K` and `loop-waiting`. They still share the same eight slots, so the machine's limit holds, but they do not give way to the loop bench.

## Sign-off's jobs

signoff starts its bench runs in the order of the locked rows, and each job runs one bench at one corner or sample. With one job a core (`-j 8`), the three `vco` runs and the first five `model` runs took every job, and the loop benches started about 30 minutes into the CI run of 0121dc2, so the slots' priority never came into play. `.ci/run` now gives signoff 32 jobs, more than the 19 bench runs of `signoff/pll.toml`, so every run starts at once and waits for its ngspice slots, and the loop benches take theirs first. The bench time-outs are wall time and include the wait, so the `vco` bench's is 100 minutes like the others'.

In the CI run of 74a7b27, the first with 32 jobs, the three loop benches started at once and ended after 21.0, 22.0 and 25.5 minutes of wall time at ss, tt and ff. The last model sample ended about 56 minutes in, and the two faults then took 678 s more, so `signoff/pll.toml` took 4046 s.
