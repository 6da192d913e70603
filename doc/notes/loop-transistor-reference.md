# Transistor run at ff off lock from its first edge

The loop bench places the transistor run's reference from a short run without one: it finds the divider's first rising edge and starts the reference 50 ps plus the reference buffer's 0.18 ns ahead of it. At tt and ss that edge came 9.0 and 9.4 ns into the run, a full divider cycle after the start, and the runs started 52.2 and 6.9 ps off as intended (sign-off run of 1c30743).

At ff the first edge came at 1.39 ns. The bench moved a reference that would have started before about 2 ns a whole period later, to keep it clear of the logic's reset, so the PFD saw that divider edge alone and held dn for about 10 ns. vctrl fell from 0.66 to 0.07 V, and the run counted wrong and started 3.49 ns off (attempt 1, the same sign-off run).

A development run with the reference placed ahead of the 1.39 ns edge instead (reference at 1.16 ns, logic released at 0.6 ns) failed too (attempt 2). The divider's next edge came only 6.25 ns later, 20 oscillator cycles instead of 32, and every edge after that 10.1 ns apart. The divider starts from whatever state the operating point leaves in its flip-flops, and at ff that state is partway through a count. No periodic reference can stand 50 ps ahead of both the first and the second edge, so the run cannot start in lock that way, and the bench was left as the sign-off run had it.

The fix belongs in the divider or in the start of the run. Either div32 gets a defined state at power-up (it has no reset), or the bench starts its reference at a steady divider edge and keeps the PFD from seeing the irregular first one. Neither is built yet, and `pll:spec:lock_corners` stays pending at ff.
