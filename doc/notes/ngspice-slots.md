# ngspice slots and the loop bench

Every ngspice run that `pllchar` starts holds one of a machine-wide set of slots, an exclusive `flock` on `slot-K` in `/tmp/kosi-strobe-ngspice-slots` (or `$KOSI_STROBE_NGSPICE_SLOTS`). On this machine there are eight. The loop bench is the longest bench of sign-off, and its settling and ten-cycle runs set the wall time of the whole run, so its runs are served before any other bench's. No rule depends on time or on the order in which signoff starts the benches.

## Policy

There are two classes of run. A `pllchar loop` process puts all of its runs in the loop class, and every other bench's runs are in the other class.

| Rule | Loop run | Other run |
|---|---|---|
| Slots it may take | any free slot, lowest index first | any free slot, lowest index first |
| While a loop run waits | takes the next slot to come free | takes none |

No slot is kept for any bench. Every run tries `slot-0` first and takes the free slot of lowest index, so a slot that comes free goes to a waiting loop run if there is one and otherwise to whichever run asks first. A loop run waits at most for the next slot to free, and the other benches use every slot that the loop runs leave. An earlier policy also kept two slots for each loop bench, which no other run could take even when free. With three loop benches running, that left the other runs two of the eight slots for most of sign-off, and kept slots stood idle while other runs waited.

A loop run that finds no slot takes a shared `flock` on `loop-waiting` until it has one. An other run looks for a slot only while it holds an exclusive `flock` on that same file, taken without waiting, so it gives way to any loop run that is waiting and cannot pass one over that starts to wait meanwhile.

## Failure behaviour

Every lock is a `flock` on an open file, so the kernel releases it when the process ends, however it ends. A crashed run leaves no slot held and a crashed waiter leaves no block on the other runs. A slot folder that cannot be made, or a slot or gate file that is not a plain file, throws, and the run fails instead of running without a slot.

Binaries built before the loop runs' priority take any free slot and ignore `loop-waiting`. They still share the same eight slots, so the machine's limit holds, but they do not give way to the loop bench. The `keep-K` files of the earlier policy can still lie in the folder, and current binaries ignore them.

## Sign-off's jobs

signoff starts its bench runs in the order of the locked rows, and each job runs one bench at one corner or sample. With one job a core (`-j 8`), the three `vco` runs and the first five `model` runs took every job, and the loop benches started about 30 minutes into the CI run of 0121dc2, so the slots' priority never came into play. `.ci/run` now gives signoff 32 jobs, more than the 19 bench runs of `signoff/pll.toml`, so every run starts at once and waits for its ngspice slots, and the loop benches take theirs first. The bench time-outs are wall time and include the wait, so the `vco` bench's is 100 minutes like the others'.

In the CI run of 74a7b27, the first with 32 jobs and still under the policy with kept slots, the three loop benches started at once and ended after 21.0, 22.0 and 25.5 minutes of wall time at ss, tt and ff. The last model sample ended about 56 minutes in, and the two faults then took 678 s more, so `signoff/pll.toml` took 4046 s. No sign-off has run yet with priority alone.
